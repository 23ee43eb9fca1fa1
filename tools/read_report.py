#!/usr/bin/env python3
"""Print the words that read_pattern read in each mode, and its verdict against the typical row."""

import re
import sys
import tomllib
from pathlib import Path

MODES = ("00 normal", "01 margin-low", "10 margin-high", "11 normal")
BIT = re.compile(r"^bit read=(\d+) index=(\d+) expected=(\d+) dout_v=(\S+) trim_v=(\S+) tap_ok=(\d+) ok=(\d+)\s*$")
COUNT = re.compile(r"^correct_reads\s*=\s*(\S+)\s*$")


def parse(lines):
    """Bits as {(read, index): (expected, dout volts, trim volts, tap ok, ok)} and the bench's own count."""
    bits, count = {}, None
    for line in lines:
        if match := BIT.match(line.strip()):
            read, index, expected, dout, trim, tap, ok = match.groups()
            bits[int(read), int(index)] = (int(expected), float(dout), float(trim), int(tap), int(ok))
        elif match := COUNT.match(line.strip()):
            count = int(float(match[1]))
    if len(bits) != 32 or count is None:
        raise ValueError(f"expected 32 bit lines and a correct_reads line, found {len(bits)} bits and count {count}")
    if count != sum(bit[4] for bit in bits.values()):
        raise ValueError(f"correct_reads = {count} disagrees with the bit lines")
    return bits, count


def word(bits, read, column, vdd_half):
    return "".join("1" if bits[read, index][column] > vdd_half else "0" for index in reversed(range(8)))


def main():
    limits = tomllib.loads(Path("signoff/fuse_macro.limits.toml").read_text())
    needed = next(row["min"] for row in limits["spec"] if row["name"] == "read_typical")
    try:
        bits, count = parse(sys.stdin.read().split("\n"))
    except ValueError as error:
        print(f"read_pattern: {error}")
        return 1
    half = max(max(bit[1], bit[2]) for bit in bits.values()) / 2
    print("mode             expected  DOUT      trim      taps")
    for read, mode in enumerate(MODES):
        expected = "".join(str(bits[read, index][0]) for index in reversed(range(8)))
        taps = "ok" if all(bits[read, index][3] for index in range(8)) else "wrong"
        print(f"{mode:16} {expected}  {word(bits, read, 1, half)}  {word(bits, read, 2, half)}  {taps}")
    verdict = "PASS" if count >= needed else "FAIL"
    print(f"read_pattern at tt: {count} of {needed} reads correct: {verdict}")
    return 0 if verdict == "PASS" else 1


if __name__ == "__main__":
    sys.exit(main())
