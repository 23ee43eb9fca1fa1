import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from sector_fuse import netlist

THIN_OXIDE = netlist.MOS_MODELS
GROUND = ("0", "vss", "gnd")


class ExcursionError(ValueError):
    pass


@dataclass
class Excursion:
    volts: float       # beyond the rail, positive outward
    device: str
    net: str
    rail: str          # above vdd or below vss
    time: float
    source: str        # file that holds it


@dataclass
class Stress:
    volts: float
    device: str
    high: str          # terminal on the positive side
    low: str
    time: float
    source: str


TERMINALS = ("drain", "gate", "source", "body")
PAIRS = ((1, 2), (1, 0), (1, 3), (0, 2), (0, 3), (2, 3))


# WAVEFORMS

def column_name(word):
    word = word.strip().lower()
    match = re.fullmatch(r"v\((.+)\)", word)
    return match.group(1) if match else word


def read_waveforms(path):
    """Columns of one wrdata file by node name, the first column being time."""
    path = Path(path)
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise ExcursionError(f"{path.name}: no samples")
    names = [column_name(word) for word in lines[0].split()]
    if len(names) < 2 or len(set(names)) != len(names):
        raise ExcursionError(f"{path.name}: the first line must name a scale and distinct nodes")
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(names):
            raise ExcursionError(f"{path.name}:{number}: {len(words)} values for {len(names)} columns")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise ExcursionError(f"{path.name}:{number}: a value is not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise ExcursionError(f"{path.name}:{number}: a value is not finite")
        for name, value in zip(names, values):
            columns[name].append(value)
    scale = columns.pop(names[0])
    return scale, columns


# DEVICES

def thin_devices(text):
    subckts, top = netlist.parse(text)
    devices = netlist.flatten(subckts, top)
    return [device for device in devices if device.kind == "mos" and device.model in THIN_OXIDE]


# MEASUREMENT

def rail(columns, name, length):
    if name in GROUND:
        return [0.0] * length
    if name not in columns:
        raise ExcursionError(f"no column for the rail {name}")
    return columns[name]


def require(devices, waveforms):
    if not devices:
        raise ExcursionError("no thin-oxide device in the netlist")
    if not waveforms:
        raise ExcursionError("no waveform file")


def worst(devices, waveforms, vdd="vdd", vss="0"):
    """The largest excursion over every device, terminal, file and time point."""
    require(devices, waveforms)
    found = None
    for source, (scale, columns) in waveforms.items():
        high = rail(columns, vdd, len(scale))
        low = rail(columns, vss, len(scale))
        for device in devices:
            for net in device.nets:
                if net in GROUND and vss in GROUND:
                    continue
                if net == vdd:
                    continue
                if net not in columns:
                    raise ExcursionError(f"{source}: no column for {net} of {device.path}")
                for index, volts in enumerate(columns[net]):
                    for beyond, side in ((volts - high[index], "above vdd"), (low[index] - volts, "below vss")):
                        if found is None or beyond > found.volts:
                            found = Excursion(beyond, device.path, net, side, scale[index], source)
    return found


def net_volts(columns, cache, net, length, where):
    if net in GROUND:
        return np.zeros(length)
    if net not in columns:
        raise ExcursionError(f"{where}: no column for {net}")
    if net not in cache:
        cache[net] = np.asarray(columns[net], dtype=float)
    return cache[net]


def stress(devices, waveforms):
    """The largest voltage between two terminals of one device, over every file and time point."""
    require(devices, waveforms)
    found = None
    for source, (scale, columns) in waveforms.items():
        cache, measured = {}, {}
        for device in devices:
            # Devices on the same four nets give the same answer, so each set is measured once.
            if device.nets not in measured:
                terminals = [net_volts(columns, cache, net, len(scale), f"{source}: {device.path}")
                             for net in device.nets]
                best = None
                for first, second in PAIRS:
                    difference = terminals[first] - terminals[second]
                    index = int(np.argmax(np.abs(difference)))
                    if best is None or abs(difference[index]) > abs(best[0]):
                        best = (float(difference[index]), first, second, index)
                measured[device.nets] = best
            value, first, second, index = measured[device.nets]
            if found is None or abs(value) > found.volts:
                high, low = (first, second) if value >= 0 else (second, first)
                found = Stress(abs(value), device.path, TERMINALS[high], TERMINALS[low], scale[index], source)
    return found


# A deck that runs this after itself writes its transients with wrdata into excursion*.txt in its run
# folder (set wr_singlescale, set wr_vecnames). Every net of every thin-oxide device in run.sp must
# be a column there or a rail, so a node left out of the deck stops the run.
def main(argv):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    if len(argv) > 1:
        folder = Path(argv[1])
    vdd = os.environ.get("EXCURSION_VDD", "vdd").lower()
    deck = folder / "run.sp"
    if not deck.is_file():
        raise ExcursionError(f"no run.sp in {folder}")
    files = sorted(folder.glob("excursion*.txt"))
    if not files:
        raise ExcursionError(f"no excursion*.txt in {folder}")
    devices = thin_devices(netlist.read_text(deck, local=True))
    waveforms = {path.name: read_waveforms(path) for path in files}
    found = worst(devices, waveforms, vdd=vdd)
    stressed = stress(devices, waveforms)
    print(f"excursion: {len(devices)} thin-oxide devices, worst {found.device} net {found.net} "
          f"{found.volts:.4f} V {found.rail} at {found.time:.4g} s in {found.source}")
    print(f"stress: worst {stressed.device} {stressed.high} {stressed.volts:.4f} V above {stressed.low} "
          f"at {stressed.time:.4g} s in {stressed.source}")
    print(f"thin_oxide_devices = {len(devices)}")
    # Inside both rails everywhere, the figure is zero rather than the negative distance to the nearer rail.
    print(f"thin_oxide_excursion = {max(found.volts, 0.0):.4f}")
    print(f"thin_oxide_stress = {stressed.volts:.4f}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (OSError, ExcursionError, netlist.NetlistError) as error:
        print(f"excursion: {error}", file=sys.stderr)
        sys.exit(1)
