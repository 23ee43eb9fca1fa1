import os
import sys

import numpy as np

from . import rig
from .trip_wc import environment


def main():
    env = environment()
    log = open(os.path.join(env["dir"], "ngspice.log"), "w")
    bench = rig.Rig(env["header"], env["netlist"], env["dir"], log=log, schmitt_only=True,
                    require_nominal=False)
    try:
        bench.variables = []
        operating = np.array([float(env["temp"]), float(env["vdd"])])
        edges = bench.thresholds(operating, np.zeros(0), ("rising", "falling"))
    finally:
        bench.close()
        log.close()
    print(f"rising = {edges['rising']:.6g}")
    print(f"falling = {edges['falling']:.6g}")
    print(f"hysteresis = {1e3 * (edges['rising'] - edges['falling']):.6g}")


if __name__ == "__main__":
    try:
        main()
    except (rig.BenchError, rig.NgspiceError, ValueError, KeyError) as error:
        print(f"hysteresis: {error}", file=sys.stderr)
        sys.exit(1)
