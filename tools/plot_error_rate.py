#!/usr/bin/env python3
import re
import sys
from pathlib import Path

MODES = ("margin_low", "normal", "margin_high")
TITLES = {"margin_low": "Margin-low", "normal": "Normal", "margin_high": "Margin-high"}
RATE = re.compile(r"^\* rate (\w+) (\S+) (\S+)\s*$")
FIGURE = re.compile(r"^(r_model|sigma_r)_(\w+) = (\S+)\s*$")
CORNER = re.compile(r"^\* (\w+): \d+ s\s*$")
POINTS = 33
USAGE = "usage: python3 tools/plot_error_rate.py DIR/spec/model/CORNER/command.log [PNG]"


def parse(lines):
    """Error-rate points, model trip and resistance noise of each mode, and the corner of the run."""
    points = {mode: [] for mode in MODES}
    figures, corner = {}, None
    for line in lines:
        line = line.rstrip("\n")
        if match := RATE.match(line):
            mode, resistance, rate = match.groups()
            if mode not in points:
                raise ValueError(f"unknown mode in '{line}'")
            points[mode].append((float(resistance), float(rate)))
        elif match := FIGURE.match(line):
            figures[match[1], match[2]] = float(match[3])
        elif match := CORNER.match(line):
            corner = match[1]
    for mode in MODES:
        if len(points[mode]) != POINTS:
            raise ValueError(f"{mode}: {len(points[mode])} error-rate points, expected {POINTS}")
        for name in ("r_model", "sigma_r"):
            if (name, mode) not in figures:
                raise ValueError(f"no {name}_{mode} line")
        if not all(0 < rate <= 0.5 for _, rate in points[mode]):
            raise ValueError(f"{mode}: an error rate outside (0, 0.5]")
    if corner is None:
        raise ValueError("no line naming the corner; the run did not finish")
    return points, figures, corner


def plot(points, figures, corner, source, target):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, 3, figsize=(8, 3.2), dpi=100, sharey=True)
    for axis, mode in zip(axes, MODES):
        resistance, rate = zip(*points[mode])
        trip, sigma = figures["r_model", mode], figures["sigma_r", mode]
        axis.semilogy([value - trip for value in resistance], rate, color="tab:blue")
        axis.set_title(f"{TITLES[mode]}, trip {trip:.1f} Ohm", fontsize=9)
        axis.set_xlabel("Fuse resistance - trip (Ohm)", fontsize=8)
        axis.text(0.5, 0.03, f"sigma {sigma:.3g} Ohm", transform=axis.transAxes, ha="center", fontsize=8)
        axis.grid(True, which="major", linewidth=0.4)
        axis.tick_params(labelsize=7)
    axes[0].set_ylabel("Read-error rate per read", fontsize=8)
    axes[0].set_ylim(1e-16, 1)
    figure.text(0.01, 0.01, f"From the model, {corner}, run {source}. Noise is estimated from .noise, "
                "since ngspice has no periodic noise analysis.", fontsize=7)
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    figure.savefig(target)
    plt.close(figure)


def main(arguments):
    if len(arguments) not in (1, 2):
        raise SystemExit(USAGE)
    source = Path(arguments[0])
    target = Path(arguments[1]) if len(arguments) == 2 else Path("doc/error_rate.png")
    try:
        points, figures, corner = parse(source.read_text().splitlines())
    except (OSError, ValueError) as error:
        raise SystemExit(f"plot_error_rate: {source}: {error}")
    plot(points, figures, corner, source, target)


if __name__ == "__main__":
    main(sys.argv[1:])
