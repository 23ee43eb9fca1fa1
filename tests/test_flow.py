import importlib.util
import json
import re
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / 'cases'

spec = importlib.util.spec_from_file_location('run_flow', ROOT / 'flow' / 'run_flow.py')
run_flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run_flow)


def flow_tree(tmp_path, drc_report=None, design='fuse_seq'):
    """A work folder laid out as the flow leaves it, from the report cases."""
    logs = tmp_path / 'logs' / run_flow.stage(design)
    reports = tmp_path / 'reports' / run_flow.stage(design)
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    shutil.copy(CASES / 'flow_route.json', logs / '5_2_route.json')
    shutil.copy(CASES / 'flow_report.json', logs / '6_report.json')
    shutil.copy(CASES / 'flow_corner_slack.rpt', reports / '6_corner_slack.rpt')
    if drc_report is None:
        (reports / '5_route_drc.rpt').write_text('')
    else:
        shutil.copy(drc_report, reports / '5_route_drc.rpt')
    return tmp_path, logs, reports


def edit_json(path, **changes):
    data = json.loads(path.read_text())
    data.update(changes)
    path.write_text(json.dumps(data))


# KNOWN ANSWER

def test_clean_run_gives_its_figures(tmp_path):
    work, _, _ = flow_tree(tmp_path)
    assert run_flow.results(work) == {'route_violations': 0, 'setup_slack': 37.3415, 'hold_slack': 0.0815}


@pytest.mark.parametrize('slow_hold, fast_hold, worst', [(0.8647, 0.0815, 0.0815), (-0.0420, 0.0815, -0.0420)])
def test_hold_is_the_worst_of_either_corner(tmp_path, slow_hold, fast_hold, worst):
    work, logs, reports = flow_tree(tmp_path)
    (reports / '6_corner_slack.rpt').write_text(
        f'slow setup 37.3415\nslow hold {slow_hold}\nfast setup 39.0549\nfast hold {fast_hold}\n')
    edit_json(logs / '6_report.json', finish__timing__hold__ws=max(slow_hold, fast_hold))
    assert run_flow.results(work)['hold_slack'] == pytest.approx(worst)


@pytest.mark.parametrize('slow_setup, fast_setup, worst', [(37.3415, 39.0549, 37.3415), (39.0549, -1.25, -1.25)])
def test_setup_is_the_worst_of_either_corner(tmp_path, slow_setup, fast_setup, worst):
    work, logs, reports = flow_tree(tmp_path)
    (reports / '6_corner_slack.rpt').write_text(
        f'slow setup {slow_setup}\nslow hold 0.8647\nfast setup {fast_setup}\nfast hold 0.0815\n')
    edit_json(logs / '6_report.json', finish__timing__setup__ws=max(slow_setup, fast_setup))
    assert run_flow.results(work)['setup_slack'] == pytest.approx(worst)


def test_drc_entries_and_antenna_nets_are_counted(tmp_path):
    work, logs, _ = flow_tree(tmp_path, CASES / 'flow_route_drc.rpt')
    assert run_flow.results(work)['route_violations'] == 2
    edit_json(logs / '5_2_route.json', detailedroute__antenna__violating__nets=3)
    assert run_flow.results(work)['route_violations'] == 5


# MISSING OR GARBLED

@pytest.mark.parametrize('report', ['logs/{stage}/5_2_route.json', 'logs/{stage}/6_report.json',
                                    'reports/{stage}/6_corner_slack.rpt', 'reports/{stage}/5_route_drc.rpt'])
def test_missing_report_fails(tmp_path, report):
    work, _, _ = flow_tree(tmp_path)
    (work / report.format(stage=run_flow.STAGE)).unlink()
    with pytest.raises(ValueError, match='missing'):
        run_flow.results(work)


def test_missing_corner_fails(tmp_path):
    work, _, reports = flow_tree(tmp_path)
    (reports / '6_corner_slack.rpt').write_text('slow setup 37.3415\nslow hold 0.8647\nfast setup 39.0549\n')
    with pytest.raises(ValueError, match='fast hold'):
        run_flow.results(work)


@pytest.mark.parametrize('line', ['fast hold nan', 'fast hold', 'fast hold 0.08 ns', 'fast hold -'])
def test_garbled_slack_fails(tmp_path, line):
    work, _, reports = flow_tree(tmp_path)
    text = (CASES / 'flow_corner_slack.rpt').read_text().replace('fast hold 0.0815', line)
    (reports / '6_corner_slack.rpt').write_text(text)
    with pytest.raises(ValueError):
        run_flow.results(work)


def test_metric_without_a_number_fails(tmp_path):
    work, logs, _ = flow_tree(tmp_path)
    edit_json(logs / '5_2_route.json', detailedroute__route__drc_errors='ERR')
    with pytest.raises(ValueError, match='drc_errors'):
        run_flow.results(work)


def test_truncated_json_fails(tmp_path):
    work, logs, _ = flow_tree(tmp_path)
    path = logs / '6_report.json'
    path.write_text(path.read_text()[:40])
    with pytest.raises(ValueError, match='not JSON'):
        run_flow.results(work)


def test_flow_without_its_home_fails(tmp_path, monkeypatch):
    monkeypatch.setenv('FLOW_HOME', str(tmp_path / 'nowhere'))
    with pytest.raises(RuntimeError, match='FLOW_HOME'):
        run_flow.main(['run_flow', str(tmp_path)])


# DESIGNS

def test_bank_sequencer_reads_its_own_stage(tmp_path):
    work, _, _ = flow_tree(tmp_path, design='fuse_seq32')
    assert run_flow.results(work, 'fuse_seq32') == {'route_violations': 0, 'setup_slack': 37.3415,
                                                    'hold_slack': 0.0815}
    with pytest.raises(ValueError, match='missing'):
        run_flow.results(work)


@pytest.mark.parametrize('argv, design, rest', [
    (['run_flow', 'work'], 'fuse_seq', ['run_flow', 'work']),
    (['run_flow', '--design', 'fuse_seq32'], 'fuse_seq32', ['run_flow']),
    (['run_flow', '--design', 'fuse_seq32', 'work'], 'fuse_seq32', ['run_flow', 'work']),
])
def test_design_option(argv, design, rest):
    assert run_flow.design_option(argv) == (design, rest)


@pytest.mark.parametrize('argv', [['run_flow', '--design'], ['run_flow', '--design', 'fuse_seq64', 'work']])
def test_unknown_design_fails(argv):
    with pytest.raises(ValueError, match='--design'):
        run_flow.design_option(argv)


@pytest.mark.parametrize('design', sorted(run_flow.CONFIGS))
def test_every_design_has_its_configuration(design):
    text = (ROOT / 'flow' / run_flow.CONFIGS[design]).read_text()
    assert re.search(rf'^export DESIGN_NAME = {design}$', text, re.MULTILINE)
