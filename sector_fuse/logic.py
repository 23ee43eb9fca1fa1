import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / 'rtl' / 'fuse_seq.sv'

# Testbench, its source and the figures that it prints
BENCHES = [
    ('fuse_seq_tb', ROOT / 'tb' / 'fuse_seq_tb.sv', ('failures', 'reads_checked')),
    ('fuse_seq_reset_tb', ROOT / 'tb' / 'fuse_seq_reset_tb.sv', ('unknown_outputs',)),
]
FIGURES = ('failures', 'reads_checked', 'unknown_outputs')


def figures(text, names):
    """Each named figure printed exactly once as 'name = integer'."""
    found = {}
    for name in names:
        values = re.findall(rf'^{name}\s*=\s*(\S+)\s*$', text, re.MULTILINE)
        if len(values) != 1:
            raise ValueError(f'{name} printed {len(values)} times, expected once')
        if not re.fullmatch(r'\d+', values[0]):
            raise ValueError(f'{name} = {values[0]} is not a count')
        found[name] = int(values[0])
    if re.search(r'^(FATAL|ERROR|VVP error)', text, re.MULTILINE):
        raise ValueError('the simulation reported an error')
    if not re.search(r'\$finish called', text):
        raise ValueError('the simulation did not reach $finish')
    return found


def run(command, log, work):
    with open(log, 'w') as stream:
        result = subprocess.run(command, cwd=work, stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise RuntimeError(f'{command[0]} exited with {result.returncode}, see {log}')
    return log.read_text()


def simulate(name, testbench, names, work):
    program = work / f'{name}.vvp'
    program.unlink(missing_ok=True)
    run(['iverilog', '-g2012', '-Wall', '-o', str(program), str(RTL), str(testbench)],
        work / f'{name}.compile.log', work)
    text = run(['vvp', '-n', str(program)], work / f'{name}.log', work)
    try:
        return figures(text, names)
    except ValueError as error:
        raise ValueError(f'{name}: {error}, see {work / (name + ".log")}') from None


def work_folder(argv):
    if len(argv) > 1:
        return Path(argv[1])
    if 'SIGNOFF_DIR' in os.environ:
        return Path(os.environ['SIGNOFF_DIR'])
    raise RuntimeError('give a work folder, or run under signoff, which sets SIGNOFF_DIR')


def run_benches(benches, order, argv):
    """Every testbench first, then its figures in the given order, so a failed one prints nothing."""
    work = work_folder(argv).resolve()
    work.mkdir(parents=True, exist_ok=True)
    results = {}
    for name, testbench, names in benches:
        results.update(simulate(name, testbench, names, work))
    for name in order:
        print(f'{name} = {results[name]}')


def main(argv):
    run_benches(BENCHES, FIGURES, argv)


if __name__ == '__main__':
    try:
        main(sys.argv)
    except (OSError, ValueError, RuntimeError) as error:
        print(f'logic: {error}', file=sys.stderr)
        sys.exit(1)
