import os
import re
import sys
from pathlib import Path

from .straps import METALS, VIAS, contact, solve, wire

STRAPS = Path("build/gds/fuse_read.straps")
CELL = "fuse_read"
JOIN_OHM = 1e-6            # a port or junction lying on a wire's width, off its centre line
# The sense stage's own inverted SRST is extracted under the leaf's prefix.
CONTROL = re.compile(r"(sel\d|tap_|pd|srst|strobe|xbuf_|xsense_srst)", re.I)
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "a": 1e-18, "": 1.0}


class WiringError(ValueError):
    pass


# STRAPS
# The assembly script records every strap of the nets that it measures: wire NET LAYER WIDTH x0 y0 x1 y1 ...,
# via NET X Y W H FROM TO, and port NET NAME LAYER X Y.

def read_straps(text):
    wires, vias, ports = [], [], []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            if words[0] == "wire" and len(words) >= 8 and len(words) % 2 == 0:
                points = [float(value) for value in words[4:]]
                wires.append((words[1], words[2], float(words[3]), list(zip(points[::2], points[1::2]))))
            elif words[0] == "via" and len(words) == 8:
                vias.append((words[1], float(words[2]), float(words[3]), float(words[4]), float(words[5]),
                             words[6], words[7]))
            elif words[0] == "port" and len(words) == 6:
                ports.append((words[1], words[2], words[3], float(words[4]), float(words[5])))
            else:
                raise ValueError
        except ValueError:
            raise WiringError(f"unread strap record, line {number}: {line.strip()}") from None
    for layer in [wire_[1] for wire_ in wires] + [port[2] for port in ports] + [v[5] for v in vias] + [v[6] for v in vias]:
        if layer not in METALS:
            raise WiringError(f"unknown metal {layer} in the strap records")
    return wires, vias, ports


def _segments(wires, net):
    for name, layer, width, points in wires:
        if name == net:
            for (xa, ya), (xb, yb) in zip(points, points[1:]):
                if xa != xb and ya != yb:
                    raise WiringError(f"{net}: a {layer} segment from ({xa}, {ya}) to ({xb}, {yb}) is not straight")
                yield layer, width, (xa, ya), (xb, yb)


def _on(segment, layer, x, y):
    """The point of the segment's centre line next to (x, y), if (x, y) lies on the drawn wire."""
    metal, width, (xa, ya), (xb, yb) = segment
    half = width / 2.0 + 1e-6
    if metal != layer or not (min(xa, xb) - half <= x <= max(xa, xb) + half and min(ya, yb) - half <= y <= max(ya, yb) + half):
        return None
    return (min(max(x, min(xa, xb)), max(xa, xb)), min(max(y, min(ya, yb)), max(ya, yb)))


def network(records, net):
    """Resistors of one net's straps, with its ports as nodes ('port', NAME)."""
    wires, vias, ports = records
    segments = list(_segments(wires, net))
    if not segments:
        raise WiringError(f"no strap of {net} is recorded")
    stacks = [via for via in vias if via[0] == net]
    points = [(layer, x, y) for layer, _, a, b in segments for x, y in (a, b)]
    resistors = []
    for _, x, y, w, h, low, high in stacks:
        for level in range(METALS.index(low), METALS.index(high)):
            via = f"via{level + 1}"
            lower, upper = VIAS[via]
            size = max(w, 1.2) if via == "via4" else w, max(h, 1.2) if via == "via4" else h
            resistors.append(((lower, x, y), (upper, x, y), contact(via, *size)))
            points += [(lower, x, y), (upper, x, y)]
    for name, port, layer, x, y in [port for port in ports if port[0] == net]:
        resistors.append((("port", port), (layer, x, y), JOIN_OHM))
        points.append((layer, x, y))

    for segment in segments:
        layer, width, a, b = segment
        along = {}
        for point_layer, x, y in points:
            centre = _on(segment, point_layer, x, y)
            if centre:
                along.setdefault(centre, []).append((point_layer, x, y))
        stops = sorted(along, key=lambda point: (point[0] - a[0]) ** 2 + (point[1] - a[1]) ** 2)
        for centre, others in along.items():
            for other in others:
                if (other[1], other[2]) != centre:
                    resistors.append(((layer,) + centre, other, JOIN_OHM))
        for first, second in zip(stops, stops[1:]):
            length = abs(second[0] - first[0]) + abs(second[1] - first[1])
            if length > 0:
                resistors.append(((layer,) + first, (layer,) + second, wire(layer, length, width)))
    return resistors


def strap_ohm(records, net, start, stop):
    return solve(network(records, net), ("port", start), ("port", stop))


# CAPACITANCE

def read_capacitors(text, cell=CELL):
    match = re.search(rf"(?ims)^\.subckt\s+{cell}\s.*?^\.ends", text)
    if not match:
        raise WiringError(f"the netlist defines no {cell}")
    capacitors = []
    for line in match.group(0).splitlines():
        if line[:1] in "cC":
            words = line.split()
            value = re.fullmatch(r"([-+0-9.eE]+)([fpna]?)F?", words[3] if len(words) > 3 else "", re.I)
            if not value:
                raise WiringError(f"unread capacitor: {line.strip()}")
            capacitors.append((words[1], words[2], float(value.group(1)) * SCALE[value.group(2).lower()]))
    if not capacitors:
        raise WiringError(f"{cell} holds no capacitor: is it extracted?")
    return capacitors


def net_capacitance(capacitors, net):
    return sum(value for a, b, value in capacitors if (a.lower() == net) != (b.lower() == net))


def coupling(capacitors, net, pattern=CONTROL):
    """Capacitance from net to each net whose name matches pattern."""
    found = {}
    for a, b, value in capacitors:
        for one, other in ((a, b), (b, a)):
            if one.lower() == net and other.lower() != net and pattern.match(other):
                found[other] = found.get(other, 0.0) + value
    return found


# BENCH

def figures(records, capacitors):
    lines = []
    sl = {port: strap_ohm(records, "sl", "SENSE", port) for port in [f"SEL{i}" for i in range(8)] + ["SHUNT"]}
    rl = {port: strap_ohm(records, "rl", "SENSE", port) for port in ("TAP_LO", "TAP_NOM", "TAP_HI", "SHUNT")}
    for net, table in (("sl", sl), ("rl", rl)):
        lines += [f"{net}_ohm_{port.lower()} = {ohm:.4f}" for port, ohm in table.items()]
    legs = [abs(sl[select] - rl[tap]) for select in sl if select != "SHUNT" for tap in rl if tap != "SHUNT"]
    lines.append(f"strap_difference = {max(legs):.4f}")
    lines.append(f"shunt_strap_difference = {abs(sl['SHUNT'] - rl['SHUNT']):.4f}")

    lines.append(f"sl_capacitance = {1e15 * net_capacitance(capacitors, 'sl'):.4g}")
    lines.append(f"rl_capacitance = {1e15 * net_capacitance(capacitors, 'rl'):.4g}")
    if not net_capacitance(capacitors, "out"):
        raise WiringError("the netlist holds no capacitance on out")
    couplings = coupling(capacitors, "out")
    for net, value in sorted(couplings.items()):
        lines.append(f"# out to {net}: {1e15 * value:.4g} fF")
    lines.append(f"out_control_coupling = {1e15 * max(couplings.values(), default=0.0):.4g}")
    return lines


def main():
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist:
        raise WiringError("SIGNOFF_NETLIST is not set")
    records = read_straps(STRAPS.read_text())
    capacitors = read_capacitors(Path(netlist).read_text())
    print("\n".join(figures(records, capacitors)))


if __name__ == "__main__":
    try:
        main()
    except (WiringError, ValueError, OSError) as error:
        sys.stderr.write(f"wiring: {error}\n")
        sys.exit(1)
