import os
import sys
import time
from contextlib import contextmanager

import numpy as np

from . import mismatch, rig, worstcase

OPERATING_STEP = (10.0, 0.03)    # C and V of the operating finite differences


def environment():
    try:
        return {key: os.environ["SIGNOFF_" + key.upper()] for key in
                ("header", "netlist", "dir", "corner", "temp", "vdd")}
    except KeyError as error:
        raise SystemExit(f"this bench runs under signoff, which sets {error.args[0]}")


@contextmanager
def open_rig(rig_class=rig.Rig, **options):
    """The bench's environment and its rig in one ngspice process, logged in the run folder."""
    env = environment()
    with open(os.path.join(env["dir"], "ngspice.log"), "w") as log:
        bench = rig_class(env["header"], env["netlist"], env["dir"], log=log, **options)
        try:
            yield env, bench
        finally:
            bench.close()


def report_variables(bench, variables):
    print(f"* {len(variables)} mismatch variables, excluded:")
    for item in bench.excluded:
        print(f"*   {item.block} {item.name} ({item.description}): {item.reason}")


def report(name, result):
    temperature, supply = result.operating
    print(f"* {result.bound} bound: {result.iterations} linearisations, "
          f"turns {', '.join(f'{a:.1f}' for a in result.angles[1:]) or '-'} degrees, "
          f"beta {worstcase.beta_of(result.statistical):.3f}")
    print(f"{name} = {result.value:.6g}")
    print(f"temp_{result.bound} = {temperature:g}")
    print(f"vdd_{result.bound} = {supply:g}")


def largest(variables, point, count=6):
    order = np.argsort(-np.abs(point))[:count]
    return ", ".join(f"{variables[i].name} {point[i]:+.2f}" for i in order)


def run_search(variables, evaluate, name, bounds=("lower", "upper")):
    env = environment()
    start = np.array([float(env["temp"]), float(env["vdd"])])
    lower = np.array([rig.TEMPERATURE_RANGE[0], rig.SUPPLY_RANGE[0]])
    upper = np.array([rig.TEMPERATURE_RANGE[1], rig.SUPPLY_RANGE[1]])
    figure = worstcase.Figure(evaluate, len(variables), mismatch.fd_groups(variables),
                              operating_step=OPERATING_STEP, upper=upper)
    nominal = figure(start, np.zeros(len(variables)))
    print(f"{name}_nominal = {nominal:.6g}")
    for bound in bounds:
        before = figure.simulations
        result = worstcase.search(figure, lower, upper, start, bound)
        report(name, result)
        print(f"* largest at the {bound} set: {largest(variables, result.statistical)}")
        print(f"simulations_{bound} = {figure.simulations - before}")
    print(f"simulations = {figure.simulations}")
    return figure


def run_bench(name, figure_of, bounds=("lower", "upper"), schmitt_only=False, core=rig.READ):
    """One worst-case bench: the rig in one ngspice process, its variables, the search and its report.

    figure_of(bench) gives the figure as a function of the operating and statistical parameters.
    """
    began = time.time()
    with open_rig(schmitt_only=schmitt_only, core=core) as (env, bench):
        variables = bench.build_variables(include_core=not schmitt_only)
        report_variables(bench, variables)
        run_search(variables, figure_of(bench), name, bounds=bounds)
    print(f"* {env['corner']}: {time.time() - began:.0f} s")


def command(bench_name, name, figure_of, **options):
    """Entry point of a command bench, which must exit non-zero when a simulation fails."""
    try:
        run_bench(name, figure_of, **options)
    except (rig.BenchError, worstcase.SearchError, rig.NgspiceError, OSError, ValueError, KeyError) as error:
        print(f"{bench_name}: {error}", file=sys.stderr)
        sys.exit(1)


def core_of(arguments):
    """The 8-bit core by default, the 32-bit bank with --bank."""
    unknown = [argument for argument in arguments if argument != "--bank"]
    if unknown:
        raise SystemExit(f"unknown arguments: {' '.join(unknown)}")
    return rig.BANK32 if arguments else rig.READ


if __name__ == "__main__":
    command("trip_wc", "r_normal", lambda bench: bench.trip, core=core_of(sys.argv[1:]))
