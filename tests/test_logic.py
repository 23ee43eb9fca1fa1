from pathlib import Path

import pytest

from sector_fuse import logic

CASES = Path(__file__).parent / 'cases'
KNOWN = (CASES / 'logic_tb.log').read_text()
NAMES = ('failures', 'reads_checked')


# PARSING

def test_known_output_gives_its_counts():
    assert logic.figures(KNOWN, NAMES) == {'failures': 2, 'reads_checked': 168}


def test_missing_figure_fails():
    text = KNOWN.replace('reads_checked = 168\n', '')
    with pytest.raises(ValueError, match='reads_checked printed 0 times'):
        logic.figures(text, NAMES)


@pytest.mark.parametrize('garbled', ['failures = 2x', 'failures = -2', 'failures = 2.0', 'failures = nan'])
def test_garbled_figure_fails(garbled):
    with pytest.raises(ValueError):
        logic.figures(KNOWN.replace('failures = 2', garbled), NAMES)


def test_figure_printed_twice_fails():
    with pytest.raises(ValueError, match='2 times'):
        logic.figures(KNOWN + 'failures = 0\n', NAMES)


def test_run_without_finish_fails():
    text = '\n'.join(line for line in KNOWN.splitlines() if '$finish' not in line)
    with pytest.raises(ValueError, match='finish'):
        logic.figures(text, NAMES)


def test_fatal_fails():
    text = 'FATAL: tb/fuse_seq_tb.sv:370: watchdog: the sequence did not finish\n' + KNOWN
    with pytest.raises(ValueError, match='error'):
        logic.figures(text, NAMES)


# RUNS IN ICARUS

def run_with(monkeypatch, tmp_path, testbench, names):
    monkeypatch.setattr(logic, 'BENCHES', [(testbench.stem, testbench, names)])
    logic.main(['logic', str(tmp_path)])


def test_compile_error_fails_and_prints_nothing(monkeypatch, tmp_path, capsys):
    with pytest.raises(RuntimeError, match='iverilog exited'):
        run_with(monkeypatch, tmp_path, CASES / 'logic_broken_tb.sv', NAMES)
    assert capsys.readouterr().out == ''


def test_testbench_without_a_figure_fails_and_prints_nothing(monkeypatch, tmp_path, capsys):
    with pytest.raises(ValueError, match='reads_checked'):
        run_with(monkeypatch, tmp_path, CASES / 'logic_missing_figure_tb.sv', NAMES)
    assert capsys.readouterr().out == ''
