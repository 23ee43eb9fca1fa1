import re
from pathlib import Path

import pytest

from sector_fuse import logic, logic32

CASES = Path(__file__).parent / 'cases'
KNOWN = (CASES / 'logic32_tb.log').read_text()
NAMES = ('failures', 'requests_checked')


# PARSING

def test_known_output_gives_its_counts():
    assert logic.figures(KNOWN, NAMES) == {'failures': 17, 'requests_checked': 19}


def test_missing_request_count_fails():
    text = KNOWN.replace('requests_checked = 19\n', '')
    with pytest.raises(ValueError, match='requests_checked printed 0 times'):
        logic.figures(text, NAMES)


# BENCH LIST

def test_every_figure_is_printed_by_its_testbench():
    for _, testbench, names in logic32.BENCHES:
        source = testbench.read_text()
        for name in names:
            assert re.search(rf'\$display\("{name} = %0d"', source), f'{testbench.name} does not print {name}'


def test_every_figure_comes_from_one_testbench():
    printed = [name for _, _, names in logic32.BENCHES for name in names]
    assert sorted(printed) == sorted(logic32.FIGURES)


# RUNS IN ICARUS

def run_with(monkeypatch, tmp_path, testbench, names):
    monkeypatch.setattr(logic32, 'BENCHES', [(testbench.stem, testbench, names)])
    logic32.main(['logic32', str(tmp_path)])


def test_reset_test_without_a_pulse_fails_and_prints_nothing(monkeypatch, tmp_path, capsys):
    with pytest.raises(ValueError, match='pgm_in_reset printed 0 times'):
        run_with(monkeypatch, tmp_path, CASES / 'logic32_no_pulse_tb.sv', ('unknown_outputs', 'pgm_in_reset'))
    assert capsys.readouterr().out == ''


def test_watchdog_fails_and_prints_nothing(monkeypatch, tmp_path, capsys):
    with pytest.raises((RuntimeError, ValueError)):
        run_with(monkeypatch, tmp_path, CASES / 'logic32_watchdog_tb.sv', NAMES)
    assert capsys.readouterr().out == ''


def test_compile_error_fails(monkeypatch, tmp_path):
    with pytest.raises(RuntimeError, match='iverilog exited'):
        run_with(monkeypatch, tmp_path, CASES / 'logic_broken_tb.sv', NAMES)
