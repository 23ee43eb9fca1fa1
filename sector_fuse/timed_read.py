import os
import sys
import time

import numpy as np

from . import rig
from .ngspice import NgspiceError
from .trip_wc import open_rig

RIG = os.path.join(rig.ROOT, "tb", "core_rig.spice")
PINS = os.path.join(rig.ROOT, "tb", "timed_read.spice")

OFFSETS = (-0.02, -0.01, -0.005, -0.002, 0.0, 0.002, 0.005, 0.01, 0.02, 0.05)   # of the DC trip
FURTHEST = 0.4             # of the DC trip, above which a read that never returns 1 fails the bench
RESOLUTION = 0.05          # Ohm, of the bisection
CAPTURE = 299e-9           # s, just before the sequencer's capture edge at 300 ns
STROBE_FALL = 250e-9


def timed_deck(header, cells):
    return "\n".join([
        "* timed read: bit 0 of a normal read with the sequencer's timing",
        f".include {header}", f".include {cells}", rig.core_includes(cells), f".include {RIG}", f".include {PINS}",
        ".end", ""])


def first_one(reads):
    """Highest resistance read as 0 and lowest read as 1, from (resistance, bit) pairs.

    Every read below the first 1 must be 0 and every read above it 1.
    """
    ordered = sorted(reads)
    bits = [bit for _, bit in ordered]
    if 1 not in bits:
        return ordered[-1][0], None
    edge = bits.index(1)
    if not all(bits[edge:]):
        raise rig.BenchError("timed reads are not monotonic in the fuse resistance: "
                             + ", ".join(f"{resistance:.2f} Ohm {bit}" for resistance, bit in ordered))
    return (ordered[edge - 1][0] if edge else None), ordered[edge][0]


class TimedRig(rig.Rig):
    """The trip rig, with the core behind the logic's drivers and read at the sequencer's timing."""

    def __init__(self, header, cells, workdir, log=None):
        super().__init__(header, cells, workdir, log=log)
        self.add_circuit("timed", timed_deck(header, cells), "timed_read.sp")
        self.supply = float(os.environ.get("SIGNOFF_VDD", 1.8))

    def read(self, resistance):
        self.select("timed")
        values = self.session.values(
            ["destroy all", f"alter vres dc = {resistance:.9g}", "tran 0.1n 300n 0 0.2n",
             f"meas tran bit_level find v(dout_l) at={CAPTURE:g}",
             f"meas tran sense_level find v(xdut.out) at={STROBE_FALL:g}"], ["bit_level", "sense_level"])
        level = values["bit_level"] / self.supply
        if 0.2 < level < 0.8:
            raise rig.BenchError(f"DOUT sits at {values['bit_level']:.3f} V at the capture edge for {resistance:.2f} Ohm")
        return int(level > 0.5), values["sense_level"]


def run_bench():
    began = time.time()
    with open_rig(TimedRig) as (env, bench):
        operating = (float(env["temp"]), float(env["vdd"]))
        bench.build_variables(include_core=False)
        dc_trip = bench.trip(operating, np.zeros(len(bench.variables)))
        print("* DC trip from the operating points of the core; timed reads with the sequencer's timing")
        print(f"r_dc_trip = {dc_trip:.6g}")

        reads = []
        for offset in OFFSETS:
            resistance = dc_trip * (1 + offset)
            bit, sense = bench.read(resistance)
            reads.append((resistance, bit))
            print(f"* read {resistance:.2f} Ohm ({100 * offset:+.1f}%): bit {bit}, OUT {sense:.3f} V as STROBE falls")
        low, high = first_one(reads)
        while high is None:
            resistance = 2 * low - dc_trip
            if resistance > dc_trip * (1 + FURTHEST):
                raise rig.BenchError(f"no timed read up to {low:.1f} Ohm returns 1")
            bit, sense = bench.read(resistance)
            reads.append((resistance, bit))
            print(f"* read {resistance:.2f} Ohm: bit {bit}, OUT {sense:.3f} V as STROBE falls")
            low, high = first_one(reads)
        if low is None:
            raise rig.BenchError(f"the lowest timed read, {high:.1f} Ohm, already returns 1")

        while high - low > RESOLUTION:
            middle = 0.5 * (low + high)
            bit, _ = bench.read(middle)
            low, high = (low, middle) if bit else (middle, high)
        timed = 0.5 * (low + high)
    print(f"r_timed_trip = {timed:.6g}")
    print(f"timed_offset = {timed - dc_trip:.4g}")
    print(f"timed_offset_pct = {100 * (timed - dc_trip) / dc_trip:.4g}")
    print(f"* {env['corner']}: {time.time() - began:.0f} s")


def main():
    try:
        run_bench()
    except (rig.BenchError, NgspiceError, OSError, KeyError, ValueError) as error:
        print(f"timed_read: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
