import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import read_report  # noqa: E402


def bench_output(wrong=()):
    """Lines as read_pattern prints them, with the named (read, index) bits read wrong."""
    lines, total = ["t_strobe = 1e-6"], 0
    for read in range(4):
        for index in range(8):
            expected = index % 2
            dout = 1.8 * expected
            ok = int((read, index) not in wrong)
            if not ok:
                dout = 1.8 - dout
            total += ok
            lines.append(f"bit read={read} index={index} expected={expected} dout_v={dout:g} trim_v={1.8 * expected:g} tap_ok=1 ok={ok}")
    return lines + [f"correct_reads = {total:.6e}"]


def test_pattern_read_gives_words_and_count():
    bits, count = read_report.parse(bench_output())
    assert count == 32
    assert read_report.word(bits, 2, 1, 0.9) == "10101010"


def test_one_wrong_bit_lowers_the_count():
    bits, count = read_report.parse(bench_output(wrong={(1, 1)}))
    assert count == 31
    assert read_report.word(bits, 1, 1, 0.9) == "10101000"


@pytest.mark.parametrize("kept", [0, 10, 32])
def test_truncated_output_fails(kept):
    with pytest.raises(ValueError):
        read_report.parse(bench_output()[:kept])


def test_count_that_disagrees_with_bits_fails():
    lines = bench_output()
    lines[-1] = "correct_reads = 3.100000e+01"
    with pytest.raises(ValueError):
        read_report.parse(lines)


def test_command_fails_on_garbled_input():
    done = subprocess.run([sys.executable, str(ROOT / "tools" / "read_report.py")], input="correct_reads = x\n",
                          text=True, capture_output=True, cwd=ROOT)
    assert done.returncode == 1
