#!/usr/bin/env python3
"""Plot the trip resistances of a `signoff sim ... trip` run against temperature, one line per process corner."""

import argparse
import csv
import math
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROWS = {"trip_normal": "normal", "trip_margin_low": "margin-low", "trip_margin_high": "margin-high"}
NORMAL_LIMITS = (1500.0, 2500.0)
MARGIN_LIMITS = {"trip_margin_low": (750.0, 1250.0), "trip_margin_high": (2625.0, 4375.0)}
COLOURS = {"tt": "black", "ss": "tab:blue", "ff": "tab:red"}
POLY = {"high": ", high R and C", "low": ", low R and C"}
BLOCK_NAMES = {"fuse_sense": "sense stage", "fuse_ladder": "ladder", "fuse_schmitt": "Schmitt"}


class PlotError(Exception):
    pass


def read_corners(path):
    """Process and temperature of every corner in a corners file, by corner name."""
    try:
        corners = tomllib.loads(Path(path).read_text()).get("corner", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise PlotError(f"can't read corners from {path}: {error}") from None
    if not corners:
        raise PlotError(f"{path} holds no corner")
    table = {}
    for corner in corners:
        try:
            table[corner["name"]] = (corner["process"], float(corner["temp"]), float(corner["vdd"]),
                                     POLY.get(corner.get("res"), ""))
        except (KeyError, TypeError, ValueError):
            raise PlotError(f"{path}: corner {corner!r} lacks a name, process, vdd or temp") from None
    return table


def read_trips(values_path, corners):
    """Trip of each row at each corner, as {row: {corner: ohm}}; every row must be there at every corner."""
    path = Path(values_path)
    if not path.is_file():
        raise PlotError(f"no {path}; the trip run did not finish")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise PlotError(f"{path}: header is not row,where,value,unit,netlist")
        records = list(reader)

    trips = {row: {} for row in ROWS}
    for number, record in enumerate(records, start=2):
        if record["row"] not in ROWS or record["where"] not in corners:
            continue
        try:
            value = float(record["value"])
        except (TypeError, ValueError):
            raise PlotError(f"{path}:{number}: unparsed value {record['value']!r}") from None
        if not math.isfinite(value) or record["unit"] != "Ohm":
            raise PlotError(f"{path}:{number}: {record['value']} {record['unit']} is not a resistance")
        if record["where"] in trips[record["row"]]:
            raise PlotError(f"{path}:{number}: {record['row']} at {record['where']} appears twice")
        trips[record["row"]][record["where"]] = value

    for row, found in trips.items():
        missing = sorted(set(corners) - set(found))
        if missing:
            raise PlotError(f"{path}: no {row} at {', '.join(missing)}")
    return trips


def netlist_words(folder):
    """Which blocks the run simulated extracted, read from the names in its netlists folder."""
    names = sorted(path.name for path in Path(folder).glob("*.spice"))
    if not names:
        raise PlotError(f"{folder} holds no netlists")
    extracted = [name[:-len(".spice")] for name in names if not name.endswith(".schematic.spice")]
    if not extracted:
        return "all blocks schematic"
    extracted.sort(key=lambda name: list(BLOCK_NAMES).index(name) if name in BLOCK_NAMES else len(BLOCK_NAMES))
    words = [BLOCK_NAMES.get(name, name) for name in extracted]
    listed = words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]
    return f"{listed} extracted, other blocks schematic"


def plot(trips, corners, caption, out_path):
    order = list(COLOURS)
    processes = sorted({entry[0] for entry in corners.values()},
                       key=lambda process: (order.index(process) if process in order else len(order), process))
    figure, (normal_axis, margin_axis) = plt.subplots(2, 1, figsize=(6.4, 6.2), sharex=True,
                                                      gridspec_kw={"height_ratios": [1, 1.3]})

    # NORMAL TRIP
    for limit in NORMAL_LIMITS:
        normal_axis.axhline(limit, color="tab:orange", linewidth=1.2, linestyle="--")
        normal_axis.text(-38, limit + (15 if limit > 2000 else -15), f"{limit:.0f} Ohm limit",
                         va="bottom" if limit > 2000 else "top", fontsize=8, color="tab:orange")
    for process in processes:
        names = sorted((name for name in corners if corners[name][0] == process), key=lambda n: corners[n][1])
        temps = [corners[name][1] for name in names]
        vdd, poly = corners[names[0]][2:]
        normal_axis.plot(temps, [trips["trip_normal"][name] for name in names], marker="o",
                         color=COLOURS.get(process, "grey"))
        for row, style in (("trip_margin_low", "s"), ("trip_margin_high", "^")):
            margin_axis.plot(temps, [trips[row][name] for name in names], marker=style,
                             color=COLOURS.get(process, "grey"),
                             label=f"{process}, {vdd:g} V{poly}" if row == "trip_margin_high" else None)
    normal_axis.set_ylim(1400, 2600)
    normal_axis.set_ylabel("Normal trip (Ohm)")
    normal_axis.grid(alpha=0.3)

    # MARGIN TRIPS
    for row, (low, high) in MARGIN_LIMITS.items():
        for limit in (low, high):
            margin_axis.axhline(limit, color="grey", linewidth=0.8, linestyle=":")
        margin_axis.text(130, (low + high) / 2, ROWS[row], rotation=90, va="center", fontsize=8)
    margin_axis.set_ylabel("Margin trips (Ohm)")
    margin_axis.set_xlabel("Temperature (C)")
    margin_axis.set_xlim(-45, 137)
    margin_axis.legend(loc="lower left", bbox_to_anchor=(0.0, 0.2), fontsize=8)
    margin_axis.grid(alpha=0.3)
    margin_axis.text(-38, 4375, " margin limits (dotted)", va="top", fontsize=8, color="grey")

    normal_axis.set_title("Trip resistance on rising fuse resistance", fontsize=10)
    figure.text(0.01, 0.01, caption, fontsize=7, color="dimgrey")
    figure.tight_layout(rect=(0, 0.045, 1, 1))
    figure.savefig(out_path, dpi=100)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="output folder of the signoff sim run (its --out)")
    parser.add_argument("corners", help="corners file of the run")
    parser.add_argument("png", help="picture to write")
    parser.add_argument("--config", default="signoff/datasheet/trip.toml", help="configuration named in the caption")
    args = parser.parse_args(argv)

    try:
        corners = read_corners(args.corners)
        trips = read_trips(Path(args.run) / "spec" / "values.csv", corners)
        caption = (f"signoff sim {args.config} trip at the {len(corners)} corners of {args.corners}\n"
                   f"{netlist_words(Path(args.run) / 'netlists')}")
    except PlotError as error:
        sys.exit(f"plot_trip_temperature: {error}")

    print("corner,process,vdd,temp," + ",".join(ROWS))
    for name in sorted(corners, key=lambda n: (corners[n][0], corners[n][1])):
        process, temp, vdd, _ = corners[name]
        print(f"{name},{process},{vdd:g},{temp:g}," + ",".join(f"{trips[row][name]:.1f}" for row in ROWS))
    plot(trips, corners, caption, args.png)


if __name__ == "__main__":
    main()
