import glob
import math
import os
import re
import sys

import numpy as np

CORNER_POINT = {"tt": (27, 1.8), "ss_cold": (-40, 1.62), "ss_hot": (125, 1.62),
                "ff_cold": (-40, 1.98), "ff_hot": (125, 1.98)}
SAMPLES = 30
LARGE_SAMPLES = 300
LARGE_BOUNDS = {"ss_hot": "upper", "ff_cold": "lower"}   # the corners that set the trip's extremes


METHOD = """\
The normal trip and the Schmitt hysteresis are judged at their own worst-case parameter sets,
after Schwencker et al., Analog Circuit Sizing using Adaptive Worst-Case Parameter Sets, sections 2
and 3. The package ``sector_fuse`` holds the search, and the command benches ``trip_wc``
(``signoff/fuse_macro.toml``) and ``hysteresis_wc`` (``signoff/fuse_schmitt.toml``) run it once a
corner from the sign-off header and netlist.

Search
------

For each figure and bound we linearise over temperature (-40 to 125 C) and supply (1.62 to
1.98 V) at the corner's process, with forward steps of 10 C and 30 mV, and take each operating
parameter to the end that the sign of its gradient gives. We then linearise over the mismatch
parameters at that point, one forward step of one sigma each, and place the set at
s = -+beta h / sqrt(h' h) with beta = 3. The paper's equation 14 prints beta squared in that place,
which lies off the ellipsoid, so we use beta. The variables are unit normal, so the covariance is
the identity. Both steps are repeated from the new set until it turns less than 5 degrees and the
operating ends stay, and the figure is then simulated at the final set. One simulation is one
figure evaluation at one parameter set, and each bench prints its count.

Mismatch variables
------------------

The devices are found in the sign-off netlist by model and connectivity, so the search runs
unchanged on the xschem netlists and on the flattened extracted ones.

- One threshold variable for each transistor: ``delvto`` moves by
  sw_mm_vth0 / sqrt(W L mult) per sigma, with the kit's geometry factor for nfet_01v8. Fingers of
  one transistor (same model, length and nets, either orientation) share one variable whose
  sigma is that of their total area.
- A body and a head variable for each res_high_po unit, by ``alter`` of ``rbody`` and ``rhead``
  around their nominal values: body 2.06% / sqrt(w l mult), head 6.3% / sqrt(w mult), as in the
  kit's Monte Carlo. The resistance that ngspice reads and alters is the one at 30 C, and the
  body's temperature coefficient still applies after an alter.
- Units in series that carry one current, with no other device on their inner nodes, reach the
  trip only through their summed resistance. One finite difference moves the whole chain along the
  sigmas of its units, and the gradient is split among the units in proportion to their sigmas,
  which is exact to first order.
- Left out, each with its reason printed by the bench: dummies (drain, gate and source on one net,
  or a unit with both ends on one net); devices of fuse_sense, fuse_switch and fuse_ladder that carry
  under 0.1% of the fuse current at the nominal trip (the off select and tap switches, the reset
  and power-down devices, the units above the normal tap); fuse_bias, whose clamp voltage is shared
  by both legs, so the trip follows it only through second-order terms; fuse_buf and fuse_latch,
  whose outputs sit at the rails in DC.

Figures
-------

The trip is the fuse resistance at which the sense node reaches the Schmitt's rising threshold,
which is how a read starting from reset resolves. The sense node draws no DC current from the
Schmitt, so its voltage is single-valued and an operating point at each fuse resistance gives it
exactly. A bracketed secant finds the crossing to 0.02 Ohm. The rising threshold comes from a copy
of fuse_schmitt in the same ngspice process, fed by a ramp through about 47 kOhm of res_high_po and
loaded with 3 fF for the latch input, with every Schmitt variable applied to it. A ramp over the
whole supply finds the threshold roughly, and a second ramp at 30 mV/us over 120 mV around it
gives a value that moves smoothly with the parameters.

The hysteresis is the rising less the falling threshold of the same ramps, up and down. A DC sweep
can't give either threshold here: in the compatibility mode that the sign-off runs use
(``ngbehavior=hsa``), ngspice solves every point of a DC sweep afresh, so the Schmitt keeps no state
from one point to the next and a sweep up and a sweep down flip at the same input.
"""


class TableError(RuntimeError):
    pass


def figures(path, name):
    if not os.path.exists(path):
        raise TableError(f"missing run log {path}")
    pattern = re.compile(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$")
    values = []
    for line in open(path):
        match = pattern.match(line.strip())
        if match:
            try:
                values.append(float(match.group(1)))
            except ValueError:
                raise TableError(f"garbled {name} in {path}: {line.strip()}")
    return values


def one(path, name):
    values = figures(path, name)
    if len(values) != 1:
        raise TableError(f"{path} gives {len(values)} values of {name}, not one")
    return values[0]


def netlist_kind(run):
    """Schematic or extracted, from the cell listing that signoff handed the bench."""
    listings = sorted(glob.glob(os.path.join(run, "spec", "*", "*", "cells.spice")))
    if not listings:
        raise TableError(f"{run} holds no cell listing")
    text = open(listings[0]).read()
    cells = re.findall(r"^\.subckt\s+(\S+)", text, re.MULTILINE | re.IGNORECASE)
    extracted = re.findall(r"^\*\s*(\S+), extracted", text, re.MULTILINE)
    if not extracted:
        return "schematic"
    if set(cells) <= set(extracted):
        return "extracted"
    return "schematic, " + " ".join(sorted(extracted)) + " extracted"


def search(run, bench, corner, figure, bounds):
    log = os.path.join(run, "spec", bench, corner, "command.log")
    values = figures(log, figure)
    if len(values) != len(bounds):
        raise TableError(f"{log} gives {len(values)} values of {figure}, expected {len(bounds)}")
    result = {"nominal": one(log, f"{figure}_nominal"), "run": run, "kind": netlist_kind(run)}
    for bound, value in zip(bounds, values):
        result[bound] = {"value": value,
                         "temp": one(log, f"temp_{bound}"), "vdd": one(log, f"vdd_{bound}"),
                         "simulations": one(log, f"simulations_{bound}")}
    return result


def samples(run, bench, corner, figure, logname, count=SAMPLES):
    """The samples' figures, in the order of their seeds."""
    paths = glob.glob(os.path.join(run, "spec", bench, f"{corner}_sample_*", logname))
    if len(paths) != count:
        raise TableError(f"{run} holds {len(paths)} samples of {bench} at {corner}, not {count}")
    paths.sort(key=lambda path: int(re.search(r"_sample_(\d+)", path).group(1)))
    values = np.array([one(path, figure) for path in paths])
    nominal_log = os.path.join(run, "spec", bench, corner, logname)
    nominal = one(nominal_log, figure) if os.path.exists(nominal_log) else math.nan
    return {"values": values, "nominal": nominal, "run": run, "kind": netlist_kind(run)}


def spread(values):
    """Mean and sigma, and the sampling uncertainty of mean -+ 3 sigma from 30 samples."""
    n = len(values)
    mean, sigma = float(np.mean(values)), float(np.std(values, ddof=1))
    uncertainty = sigma * math.sqrt(1 / n + 9 / (2 * (n - 1)))
    return mean, sigma, uncertainty


def compare(worst, bound, mc, offset):
    """Worst-case value against mean -+ 3 sigma of the samples, moved by the offset of the methods."""
    mean, sigma, uncertainty = spread(mc["values"])
    edge = mean + offset + (-3 if bound == "lower" else 3) * sigma
    difference = worst - edge
    verdict = "agrees" if abs(difference) <= 2 * uncertainty else "differs"
    return edge, difference, 2 * uncertainty, verdict


def rst_table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(c).ljust(w) for c, w in zip(header, widths)), rule]
    lines += ["  ".join(str(c).ljust(w) for c, w in zip(row, widths)) for row in rows]
    lines.append(rule)
    return "\n".join(lines)


def main(argv):
    if len(argv) < 2:
        raise SystemExit("usage: python3 -m sector_fuse.table RUNS CORNER...")
    out, corners = argv[0], argv[1:]
    trip, hysteresis, trip_mc, hysteresis_mc = {}, {}, {}, {}
    for corner in corners:
        trip[corner] = search(os.path.join(out, f"trip_wc-{corner}"), "trip_wc", corner,
                              "r_normal", ("lower", "upper"))
        hysteresis[corner] = search(os.path.join(out, f"hysteresis_wc-{corner}"), "hysteresis_wc",
                                    corner, "hysteresis", ("lower",))
        trip_mc[corner] = samples(os.path.join(out, f"trip-{corner}"), "trip", corner, "r_normal", "run.log")
        hysteresis_mc[corner] = samples(os.path.join(out, f"hysteresis-{corner}"), "hysteresis", corner,
                                        "hysteresis", "command.log")
    large = {corner: samples(os.path.join(out, f"trip{LARGE_SAMPLES}-{corner}"), "trip", corner, "r_normal",
                             "run.log", LARGE_SAMPLES) for corner in LARGE_BOUNDS if corner in corners}

    print(render(corners, trip, hysteresis, trip_mc, hysteresis_mc))
    for corner, data in large.items():
        print(render_large(corner, LARGE_BOUNDS[corner], trip[corner], trip_mc[corner], data))


def render(corners, trip, hysteresis, trip_mc, hysteresis_mc):
    lines = []
    add = lines.append

    def point(entry):
        return f"{entry['temp']:g} C, {entry['vdd']:g} V"

    add("Worst-case parameter sets")
    add("=========================")
    add("")
    add("Generated by ``make worst-case-table`` (``python3 -m sector_fuse.table``) from the runs named")
    add("below. Edit the generator, not this file.")
    add("")
    add(METHOD)
    add("")
    add("Worst-case sets")
    add("---------------")
    add("")
    add("Each value is the figure at its own worst-case parameter set: temperature and supply at the ends")
    add("that the operating gradient picks over -40 to 125 C and 1.62 to 1.98 V, and the kit's mismatch on")
    add("the beta = 3 ellipsoid, at the process of the corner. The corner's own temperature and supply")
    add("only start the search, so both corners of one process reach the same sets.")
    add("")
    rows = []
    for corner in corners:
        entry = trip[corner]
        rows.append([corner, f"{entry['nominal']:.1f}",
                     f"{entry['lower']['value']:.1f} ({point(entry['lower'])}, {entry['lower']['simulations']:.0f})",
                     f"{entry['upper']['value']:.1f} ({point(entry['upper'])}, {entry['upper']['simulations']:.0f})",
                     entry["kind"]])
    add(rst_table(["Corner", "Nominal (Ohm)", "Lower set (Ohm, point, simulations)",
                   "Upper set (Ohm, point, simulations)", "Netlist"], rows))
    add("")
    add("The trip runs are ``signoff sim signoff/fuse_macro.toml trip_wc --corner CORNER`` in")
    add("``" + os.path.dirname(trip[corners[0]]["run"]) + "/trip_wc-CORNER``.")
    add("")
    rows = []
    for corner in corners:
        entry = hysteresis[corner]
        rows.append([corner, f"{entry['nominal']:.1f}",
                     f"{entry['lower']['value']:.1f} ({point(entry['lower'])}, {entry['lower']['simulations']:.0f})",
                     entry["kind"]])
    add(rst_table(["Corner", "Nominal (mV)", "Lower set (mV, point, simulations)", "Netlist"], rows))
    add("")
    add("The hysteresis runs are ``signoff sim signoff/fuse_schmitt.toml hysteresis_wc --corner CORNER`` in")
    add("``" + os.path.dirname(hysteresis[corners[0]]["run"]) + "/hysteresis_wc-CORNER``.")
    add("")

    add("Monte Carlo")
    add("-----------")
    add("")
    add(f"{SAMPLES} fixed-seed samples of the kit's mismatch at each corner's own temperature and supply,")
    add("from ``signoff sim signoff/fuse_macro.toml trip --corner CORNER --samples 30`` and")
    add("``signoff sim signoff/fuse_schmitt.toml hysteresis --corner CORNER --samples 30``.")
    add("")
    rows = []
    for corner in corners:
        for name, data, unit in (("trip (Ohm)", trip_mc[corner], 1), ("hysteresis (mV)", hysteresis_mc[corner], 1)):
            mean, sigma, _ = spread(data["values"])
            rows.append([corner, name, f"{data['values'].min():.1f}", f"{data['values'].max():.1f}",
                         f"{mean:.1f}", f"{sigma:.2f}", data["kind"]])
    add(rst_table(["Corner", "Figure", "Min", "Max", "Mean", "Sigma", "Netlist"], rows))
    add("")

    add("Comparison")
    add("----------")
    add("")
    add("A worst-case value is compared with mean -+ 3 sigma of the samples only where the search ended")
    add("at the corner's own temperature and supply. The allowance is twice the sampling uncertainty of")
    add(f"mean -+ 3 sigma from {SAMPLES} samples, sigma sqrt(1/n + 9/(2(n-1))).")
    add("The ``trip`` bench reads the trip in a transient with a slowly rising fuse, and the search takes")
    add("the sense node's crossing of the Schmitt's rising threshold from operating points. The two")
    add("methods differ slightly at the nominal point of the corner, and that offset, given in the table,")
    add("is added to the samples before they are compared.")
    add("")
    rows = []
    for corner in corners:
        for figure, worst, mc, bounds in (("trip", trip[corner], trip_mc[corner], ("lower", "upper")),
                                          ("hysteresis", hysteresis[corner], hysteresis_mc[corner], ("lower",))):
            offset = worst["nominal"] - mc["nominal"]
            if math.isnan(offset):
                offset = 0.0
            for bound in bounds:
                entry = worst[bound]
                if (entry["temp"], entry["vdd"]) != CORNER_POINT.get(corner):
                    continue
                edge, difference, allowance, verdict = compare(entry["value"], bound, mc, offset)
                rows.append([corner, f"{figure} {bound}", f"{entry['value']:.1f}", f"{offset:+.1f}",
                             f"{edge:.1f}", f"{difference:+.1f}", f"{allowance:.1f}", verdict])
    if rows:
        add(rst_table(["Corner", "Figure", "Worst case", "Offset", "Mean -+ 3 sigma", "Difference",
                       "Allowance", "Result"], rows))
    else:
        add("No search ended at a corner's own temperature and supply.")
    add("")
    differing = [row for row in rows if row[-1] == "differs"]
    if differing:
        add("These rows differ by more than their allowance: " +
            ", ".join(f"{row[1]} at {row[0]}" for row in differing) + ".")
        outward = [row for row in differing if (float(row[5]) > 0) == row[1].endswith("upper")]
        if outward:
            add("Where the worst case lies beyond mean -+ 3 sigma, the set is the more pessimistic of the")
            add("two. The samples use the same seeds at every corner, so their sampling errors are shared")
            add("between corners. No larger Monte Carlo was run to settle which one is nearer.")
    else:
        add("Every compared value agrees with its samples within the allowance.")
    add("")

    add("Margins")
    add("-------")
    add("")
    low = min(trip[corner]["lower"]["value"] for corner in corners)
    high = max(trip[corner]["upper"]["value"] for corner in corners)
    smallest = min(hysteresis[corner]["lower"]["value"] for corner in corners)
    add(f"The normal trip at its worst-case sets spans {low:.1f} to {high:.1f} Ohm over these corners,")
    add(f"which leaves {100 * (low / 1500 - 1):.1f}% above the specification's 1500 Ohm and")
    add(f"{100 * (1 - high / 2500):.1f}% below its 2500 Ohm. The hysteresis at its worst-case set is at")
    add(f"least {smallest:.1f} mV, against the project's own limit of 100 mV.")
    add("")
    return "\n".join(lines)


def skewness(values):
    centred = values - np.mean(values)
    return float(np.mean(centred ** 3) / np.mean(centred ** 2) ** 1.5)


def render_large(corner, bound, worst, small, large):
    """A trip set against a larger sample at its corner, whose first seeds are the small sample's."""
    lines = []
    add = lines.append
    if len(large["values"]) < len(small["values"]) or \
            not np.allclose(large["values"][:len(small["values"])], small["values"], rtol=0, atol=0.05):
        raise TableError(f"the first samples of the large run at {corner} are not the seeds of the 30-sample run")
    entry = worst[bound]
    offset = worst["nominal"] - large["nominal"]
    if math.isnan(offset):
        offset = 0.0
    sign = "-" if bound == "lower" else "+"
    rows, verdicts = [], []
    for name, data in ((f"{len(small['values'])} samples", small), (f"{len(large['values'])} samples", large)):
        mean, sigma, _ = spread(data["values"])
        edge, difference, allowance, verdict = compare(entry["value"], bound, data, offset)
        verdicts.append((verdict, sigma))
        rows.append([name, f"{mean:.1f}", f"{sigma:.2f}", f"{edge:.1f}", f"{difference:+.1f}",
                     f"{allowance:.1f}", verdict])

    add(f"Large sample at {corner}")
    add("-" * len(lines[-1]))
    add("")
    add(f"{len(large['values'])} fixed-seed samples of the normal trip at {corner}, from")
    add(f"``signoff sim signoff/fuse_macro.toml trip --corner {corner} --samples {len(large['values'])}``"
        f" ({large['kind']}). Its first {len(small['values'])}")
    add(f"seeds are those of the Monte Carlo above. The {bound} worst-case set, {entry['value']:.1f} Ohm, is")
    add(f"compared with mean {sign} 3 sigma of each, with the same offset of {offset:+.1f} Ohm.")
    add("")
    add(rst_table(["Sample", "Mean", "Sigma", f"Mean {sign} 3 sigma", "Difference", "Allowance", "Result"], rows))
    add("")
    values = large["values"]
    add(f"The {len(values)} samples span {values.min():.1f} to {values.max():.1f} Ohm with a skewness of "
        f"{skewness(values):+.2f}.")
    if abs(skewness(values)) < 0.5:
        add("The trip is close to normal in the kit's mismatch, so its linearised worst case should sit at")
        add(f"mean {sign} 3 sigma.")
    else:
        add("The trip is skewed in the kit's mismatch, so a linearised worst case can sit away from")
        add(f"mean {sign} 3 sigma.")
    (small_verdict, small_sigma), (large_verdict, large_sigma) = verdicts
    if small_verdict == "differs" and large_verdict == "agrees":
        add(f"The larger sample agrees with the worst-case set, and its sigma is {large_sigma:.2f} Ohm against")
        add(f"{small_sigma:.2f} Ohm from the first {len(small['values'])} seeds. The difference in the 30-sample"
            " comparison")
        add("therefore came from the spread of those seeds, and not from the search.")
    elif large_verdict == "agrees":
        add("Both samples agree with the worst-case set within their allowances.")
    else:
        add("The larger sample differs from the worst-case set too, so sampling error does not explain the")
        add("difference. Its cause was not found.")
    add("")
    return "\n".join(lines)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except TableError as error:
        print(f"table: {error}", file=sys.stderr)
        sys.exit(1)
