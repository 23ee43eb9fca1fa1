#!/usr/bin/env python3
"""Plot the waveforms of a `signoff sim ... read_wave` run: the sequencer's pins, the sense node, DOUT and the fuses."""

import argparse
import math
import re
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from plot_trip_temperature import PlotError, netlist_words  # noqa: E402

COLUMNS = ["time", "v(clk)", "v(SRST)", "v(STROBE)", "v(xdut.out)", "v(xdut.out_n)", "v(DOUT)", "v(FUSE1)", "v(FUSE2)"]
FIGURES = ["t_strobe_blown", "t_strobe_intact", "strobe_to_dout_blown", "strobe_to_dout_intact"]
NO_CROSSING = 1000  # the deck's value for a DOUT that never settles


def read_waves(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames, by name."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"no {path}; the read_wave run did not finish")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != COLUMNS:
        raise PlotError(f"{path}: first line is not the columns {' '.join(COLUMNS)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(COLUMNS):
            raise PlotError(f"{path}:{number}: {len(fields)} fields, expected {len(COLUMNS)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise PlotError(f"{path}:{number}: unparsed number in {line.strip()!r}") from None
    if len(rows) < 10:
        raise PlotError(f"{path}: {len(rows)} time points, too few for a waveform")
    data = np.array(rows)
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise PlotError(f"{path}: time does not rise steadily or a value is not finite")
    return {name: data[:, index] for index, name in enumerate(COLUMNS)}


def read_figures(path):
    """The deck's printed figures, taken from its run.log as 'name = number'."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"no {path}")
    found = {}
    for line in path.read_text().splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if match and match.group(1) in FIGURES:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise PlotError(f"{path}: unparsed {match.group(1)} = {match.group(2)}") from None
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise PlotError(f"{path}: no {', '.join(missing)}")
    for name in ("strobe_to_dout_blown", "strobe_to_dout_intact"):
        if not math.isfinite(found[name]) or found[name] < 0 or found[name] >= NO_CROSSING:
            raise PlotError(f"{path}: DOUT never settled ({name} = {found[name]})")
    return found


def plot(waves, figures, caption, out_path):
    time = waves["time"] * 1e6
    figure, axes = plt.subplots(5, 1, figsize=(6.4, 7.0), sharex=True,
                                gridspec_kw={"height_ratios": [0.6, 1, 1.2, 0.8, 1]})

    # SEQUENCER PINS
    axes[0].plot(time, waves["v(clk)"], color="grey", linewidth=0.8)
    axes[0].set_ylabel("clk (V)", fontsize=8)
    axes[1].plot(time, waves["v(SRST)"], label="SRST")
    axes[1].plot(time, waves["v(STROBE)"], label="STROBE")
    axes[1].set_ylabel("Pins (V)", fontsize=8)

    # SENSE NODE AND SCHMITT
    axes[2].plot(time, waves["v(xdut.out)"], label="OUT (sense node)")
    axes[2].plot(time, waves["v(xdut.out_n)"], label="Schmitt output")
    axes[2].set_ylabel("Core (V)", fontsize=8)

    # OUTPUT
    axes[3].plot(time, waves["v(DOUT)"], color="black", label="DOUT")
    axes[3].set_ylabel("DOUT (V)", fontsize=8)
    for start, delay in ((figures["t_strobe_blown"], figures["strobe_to_dout_blown"]),
                         (figures["t_strobe_intact"], figures["strobe_to_dout_intact"])):
        axes[3].axvline(start * 1e6, color="tab:orange", linewidth=0.8, linestyle="--")
        axes[3].annotate(f"valid {delay:.2f} ns\nafter STROBE", (start * 1e6, 0.5), xytext=(4, 0),
                         textcoords="offset points", fontsize=7, va="center")

    # FUSES
    axes[4].plot(time, 1e3 * waves["v(FUSE1)"], label="FUSE1, 5 kOhm")
    axes[4].plot(time, 1e3 * waves["v(FUSE2)"], label="FUSE2, 500 Ohm")
    axes[4].set_ylabel("Fuse (mV)", fontsize=8)
    axes[4].set_xlabel("Time (us)")
    axes[4].set_xlim(time[0], time[-1])

    for axis in axes:
        axis.grid(alpha=0.3)
        axis.tick_params(labelsize=8)
        if axis.get_legend_handles_labels()[0]:
            axis.legend(loc="center right", fontsize=7)
    axes[4].legend(loc="upper right", fontsize=7)
    axes[0].set_title("First read after reset, bits 1 (5 kOhm) and 2 (500 Ohm), mode 00, 20 MHz clock", fontsize=10)
    figure.text(0.01, 0.01, caption, fontsize=7, color="dimgrey")
    figure.tight_layout(rect=(0, 0.045, 1, 1))
    figure.savefig(out_path, dpi=100)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="output folder of the signoff sim run (its --out)")
    parser.add_argument("png", help="picture to write")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--config", default="signoff/datasheet/trip.toml", help="configuration named in the caption")
    args = parser.parse_args(argv)

    folder = Path(args.run) / "spec" / "read_wave" / args.corner
    try:
        waves = read_waves(folder / "read_wave.txt")
        figures = read_figures(folder / "run.log")
        blocks = netlist_words(Path(args.run) / "netlists")
    except PlotError as error:
        sys.exit(f"plot_read_waveform: {error}")

    caption = f"signoff sim {args.config} read_wave --corner {args.corner}\n{blocks}"
    print(f"strobe_to_dout_blown = {figures['strobe_to_dout_blown']:.3f} ns")
    print(f"strobe_to_dout_intact = {figures['strobe_to_dout_intact']:.3f} ns")
    plot(waves, figures, caption, args.png)


if __name__ == "__main__":
    main()
