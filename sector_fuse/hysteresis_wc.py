import os
import sys
import time

from . import rig, worstcase
from .trip_wc import environment, report_variables, run_search


def main():
    env = environment()
    began = time.time()
    log = open(os.path.join(env["dir"], "ngspice.log"), "w")
    bench = rig.Rig(env["header"], env["netlist"], env["dir"], log=log, schmitt_only=True)
    try:
        variables = bench.build_variables(include_core=False)
        report_variables(bench, variables)

        def hysteresis(operating, statistical):
            edges = bench.thresholds(operating, statistical, ("rising", "falling"))
            return 1e3 * (edges["rising"] - edges["falling"])

        run_search(variables, hysteresis, "hysteresis", bounds=("lower",))
    finally:
        bench.close()
        log.close()
    print(f"* {env['corner']}: {time.time() - began:.0f} s")


if __name__ == "__main__":
    try:
        main()
    except (rig.BenchError, worstcase.SearchError, rig.NgspiceError, ValueError, KeyError) as error:
        print(f"hysteresis_wc: {error}", file=sys.stderr)
        sys.exit(1)
