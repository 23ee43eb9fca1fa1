#!/usr/bin/env python3
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))
from sector_fuse.logic import work_folder  # noqa: E402

# Each top in rtl/fuse_seq.sv and the flow configuration that builds it
CONFIGS = {'fuse_seq': 'config.mk', 'fuse_seq32': 'config32.mk'}
CORNERS = ('slow', 'fast')
FLOW_FOLDERS = ('logs', 'objects', 'reports', 'results')


def stage(design):
    return Path('sky130hd') / design / 'base'


STAGE = stage('fuse_seq')


# REPORTS

def read_json(path):
    if not path.is_file():
        raise ValueError(f'{path} is missing')
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ValueError(f'{path} is not JSON: {error}') from None


def metric(metrics, key, path):
    value = metrics.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f'{path} has no number for {key}')
    return value


def corner_slack(path):
    """Worst setup and hold slack at each corner, from the report that corner_slack.tcl writes."""
    if not path.is_file():
        raise ValueError(f'{path} is missing')
    slack = {}
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(r'(\w+) (setup|hold) (-?\d+(?:\.\d+)?)', line.strip())
        if not match:
            raise ValueError(f'{path}: cannot read "{line}"')
        key = (match[1], match[2])
        if key in slack:
            raise ValueError(f'{path}: {match[1]} {match[2]} given twice')
        slack[key] = float(match[3])
    missing = [f'{corner} {check}' for corner in CORNERS for check in ('setup', 'hold') if (corner, check) not in slack]
    if missing:
        raise ValueError(f'{path} has no {", ".join(missing)}')
    return slack


def drc_entries(path):
    if not path.is_file():
        raise ValueError(f'{path} is missing')
    return sum(1 for line in path.read_text().splitlines() if re.match(r'\s*violation type:', line))


def results(work, design='fuse_seq'):
    """route_violations, setup_slack and hold_slack (ns), the worst over both corners."""
    logs = work / 'logs' / stage(design)
    reports = work / 'reports' / stage(design)

    route = read_json(logs / '5_2_route.json')
    drc = metric(route, 'detailedroute__route__drc_errors', logs / '5_2_route.json')
    antenna = metric(route, 'detailedroute__antenna__violating__nets', logs / '5_2_route.json')
    drc = max(drc, drc_entries(reports / '5_route_drc.rpt'))

    slack = corner_slack(reports / '6_corner_slack.rpt')
    finish = read_json(logs / '6_report.json')
    setup = min([slack[corner, 'setup'] for corner in CORNERS]
                + [metric(finish, 'finish__timing__setup__ws', logs / '6_report.json')])
    hold = min([slack[corner, 'hold'] for corner in CORNERS]
               + [metric(finish, 'finish__timing__hold__ws', logs / '6_report.json')])
    return {'route_violations': int(drc + antenna), 'setup_slack': setup, 'hold_slack': hold}


# FLOW

def run_flow(work, design='fuse_seq'):
    flow_home = os.environ.get('FLOW_HOME')
    if not flow_home or not (Path(flow_home) / 'Makefile').is_file():
        raise RuntimeError('FLOW_HOME does not point at the OpenROAD flow')
    if not os.environ.get('PDK_ROOT'):
        raise RuntimeError('PDK_ROOT is not set')

    # A previous run's results would pass for this one's, so they go first.
    for folder in FLOW_FOLDERS:
        shutil.rmtree(work / folder, ignore_errors=True)

    # Yosys's abc hangs under a long TMPDIR.
    environment = dict(os.environ, TMPDIR='/tmp')
    command = ['make', '-C', flow_home, f'DESIGN_CONFIG={HERE / CONFIGS[design]}', f'WORK_HOME={work}',
               'NUM_CORES=2', 'finish']
    log = work / 'flow.log'
    with open(log, 'w') as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, env=environment)
    if result.returncode != 0:
        tail = ''.join(log.read_text().splitlines(keepends=True)[-15:])
        raise RuntimeError(f'the flow exited with {result.returncode}, see {log}\n{tail}')


def design_option(argv):
    """The design named by --design (fuse_seq if none), and the arguments left."""
    rest = list(argv)
    if '--design' not in rest:
        return 'fuse_seq', rest
    at = rest.index('--design')
    if at + 1 >= len(rest) or rest[at + 1] not in CONFIGS:
        raise ValueError(f'--design takes one of {", ".join(CONFIGS)}')
    design = rest[at + 1]
    del rest[at:at + 2]
    return design, rest


def main(argv):
    design, rest = design_option(argv)
    work = work_folder(rest).resolve()
    work.mkdir(parents=True, exist_ok=True)
    run_flow(work, design)
    figures = results(work, design)
    print(f'route_violations = {figures["route_violations"]}')
    print(f'setup_slack = {figures["setup_slack"]:.4f}')
    print(f'hold_slack = {figures["hold_slack"]:.4f}')


if __name__ == '__main__':
    try:
        main(sys.argv)
    except (OSError, ValueError, RuntimeError) as error:
        print(f'run_flow: {error}', file=sys.stderr)
        sys.exit(1)
