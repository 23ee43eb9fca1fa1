import heapq
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from sector_fuse.straps import METALS as KIT_METALS, contact, cuts, solve, wire  # noqa: E402

# The ladder's straps stack metal 1 to metal 4
METALS = KIT_METALS[:4]

# Head local interconnect of a res_high_po_2p85 unit as the device generator draws it; the mcon array
# over it joins the head to its metal 1
HEAD_WIDTH = 2.85
HEAD_HEIGHT = 2.16

# Body of one unit in the shortest-path search; any value far above the straps keeps the path on the chain
UNIT_WEIGHT = 1e6

CONSTANTS = ("pitch", "pad_half", "pad_inner", "pad_outer", "ring_outer", "band_outer", "track_width", "track_space",
             "via_inset")


def parse(text):
    """Constants, metal connections and ports of the ladder core from the script's text."""
    constants = {}
    for name, value in re.findall(r"^set (\w+) ([-0-9.]+)", text, re.M):
        constants[name] = float(value)
    missing = [name for name in CONSTANTS if name not in constants]
    if missing:
        raise ValueError(f"the script sets no {', '.join(missing)}")

    match = re.search(r"^# LADDER CORE$(.*?)^# SHUNTS$", text, re.M | re.S)
    if not match:
        raise ValueError("the script has no LADDER CORE section")
    links = []
    for line in match.group(1).splitlines():
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        strap = re.fullmatch(r"strap (\d+) (\d+) ([tb]) (\d+) \{([a-z0-9 ]+)\}", line.strip())
        if strap:
            layers = tuple(strap.group(5).split())
            if any(layer not in METALS for layer in layers) or list(layers) != sorted(layers):
                raise ValueError(f"unknown or unordered metals in the LADDER CORE section: {line.strip()}")
            if int(strap.group(4)) == 0 and "metal1" in layers:
                raise ValueError(f"a level 0 track on metal 1 shorts the heads it passes: {line.strip()}")
            links.append(("strap", int(strap.group(1)), int(strap.group(2)), strap.group(3), int(strap.group(4)),
                          layers))
        elif words[0] == "bridge" and len(words) == 3:
            links.append(("bridge", int(words[1]), int(words[1]) + 1, words[2], 0, ()))
        elif words[0] == "to_ring" and len(words) == 3:
            links.append(("ring", int(words[1]), int(words[1]), words[2], 0, ()))
        else:
            raise ValueError(f"unread line in the LADDER CORE section: {line.strip()}")

    match = re.search(r"^foreach \{name i side\} \{([^}]*)\}", text, re.M)
    if not match:
        raise ValueError("the script has no port list")
    words = match.group(1).split()
    if len(words) % 3:
        raise ValueError("the port list is not in threes")
    ports = {words[k]: (int(words[k + 1]), words[k + 2]) for k in range(0, len(words), 3)}

    match = re.search(r"^set row \{([^}]*)\}", text, re.M)
    if not match:
        raise ValueError("the script has no row")
    row = match.group(1).split()

    for side in "bt":
        match = re.search(r"^set %s_edge \[expr \{\[track_y %s (\d)\]" % ("bottom" if side == "b" else "top", side), text, re.M)
        if not match:
            raise ValueError(f"the script sets no {side} port edge")
        constants[f"edge_{side}"] = int(match.group(1))
    return constants, links, ports, row


def track_centre(constants, level):
    return constants["ring_outer"] + level * (constants["track_space"] + constants["track_width"]) \
        - constants["track_width"] / 2.0


def head_centre(constants):
    return (constants["pad_inner"] + constants["pad_outer"]) / 2.0


def strap_ohm(constants, span, level, layers):
    """Head metal to head metal of a strap `span` units long, with its track on `layers`.

    Every landing stacks the metals up to the highest one of the track, with a via array between each pair
    that is inset by one more via_inset per cut layer, as the script draws it. The metals of a track meet
    only there. A level 0 track lands on the head metal, a higher one at the end of a metal 1 stub.
    """
    pad = 2 * constants["pad_half"]
    if level == 0:
        height = constants["band_outer"] - constants["pad_inner"]
        stub = 0.0
    else:
        height = constants["track_width"]
        stub = wire("metal1", track_centre(constants, level) - head_centre(constants), pad)

    resistors = []
    for end in ("i", "j"):
        if stub:
            resistors.append((("head", end), ("metal1", end), stub))
        for k in range(METALS.index(layers[-1])):
            inset = (k + 1) * constants["via_inset"]
            cut = contact(f"via{k + 1}", pad - 2 * inset, height - 2 * inset)
            resistors.append(((METALS[k], end), (METALS[k + 1], end), cut))
    for layer in layers:
        resistors.append(((layer, "i"), (layer, "j"), wire(layer, span * constants["pitch"], height)))
    start, stop = [("head" if stub else "metal1", end) for end in ("i", "j")]
    return solve(resistors, start, stop)


def bridge_ohm(constants):
    """Head metal to the neighbour's head metal, centre to centre in metal 1."""
    return wire("metal1", constants["pitch"], constants["pad_outer"] - constants["pad_inner"])


def port_ohm(constants, side):
    """Head metal out to the edge of the outermost track on its side, where the level above connects."""
    edge = track_centre(constants, constants[f"edge_{side}"]) + constants["track_width"] / 2.0
    return wire("metal1", edge - head_centre(constants), 2 * constants["pad_half"])


def head_ohm():
    return contact("mcon", HEAD_WIDTH, HEAD_HEIGHT)


def graph(constants, links, ports, row):
    """Nodes: ('li', unit, side) a device terminal, ('m1', unit, side) its head metal, and port names."""
    edges = {}

    def add(a, b, ohm):
        edges.setdefault(a, []).append((b, ohm))
        edges.setdefault(b, []).append((a, ohm))

    for unit, name in enumerate(row):
        if name.startswith("R"):
            add(("li", unit, "b"), ("li", unit, "t"), UNIT_WEIGHT)
            for side in "bt":
                add(("li", unit, side), ("m1", unit, side), head_ohm())
    for kind, i, j, side, level, layers in links:
        if kind == "strap":
            add(("m1", i, side), ("m1", j, side), strap_ohm(constants, abs(j - i), level, layers))
        elif kind == "bridge":
            add(("m1", i, side), ("m1", j, side), bridge_ohm(constants))
    for name, (unit, side) in ports.items():
        add(name, ("m1", unit, side), port_ohm(constants, side))
    return edges


def path(edges, start, stop):
    """Least-resistance path; returns (units passed, strap and contact Ohm, junction list)."""
    best = {start: 0.0}
    before = {}
    queue = [(0.0, 0, start)]
    order = 1
    while queue:
        cost, _, node = heapq.heappop(queue)
        if node == stop:
            break
        if cost > best.get(node, math.inf):
            continue
        for other, ohm in edges.get(node, []):
            if cost + ohm < best.get(other, math.inf):
                best[other] = cost + ohm
                before[other] = node
                heapq.heappush(queue, (cost + ohm, order, other))
                order += 1
    if stop not in best:
        raise ValueError(f"no metal path from {start} to {stop}")
    units = math.floor(best[stop] / UNIT_WEIGHT + 1e-9)
    return units, best[stop] - units * UNIT_WEIGHT


def junctions(constants, links):
    """Strap and contact resistance of every unit-to-unit junction of the core."""
    table = []
    for kind, i, j, side, level, layers in links:
        if kind == "strap":
            metals = "+".join(layer[-1] for layer in layers)
            table.append((f"{kind} {i}-{j} {side}{level} m{metals}",
                          strap_ohm(constants, abs(j - i), level, layers) + 2 * head_ohm()))
        elif kind == "bridge":
            table.append((f"{kind} {i}-{j} {side}", bridge_ohm(constants) + 2 * head_ohm()))
    return table


def worst(table):
    return max(table, key=lambda item: item[1])


def report(text, unit_ohm):
    constants, links, ports, row = parse(text)
    edges = graph(constants, links, ports, row)
    lines = ["| Junction | Ohm |", "|---|---|"]
    table = junctions(constants, links)
    lines += [f"| {name} | {ohm:.3f} |" for name, ohm in table]
    name, ohm = worst(table)
    lines += ["", f"worst_junction_ohm = {ohm:.4f}  ({name})", ""]
    lines += ["| Tap | Units | Strap and contact Ohm | Share of the tap |", "|---|---|---|---|"]
    shares = {}
    for tap in ("TLO", "TNOM", "THI"):
        units, ohm = path(edges, tap, "VSS")
        shares[tap] = ohm / (units * unit_ohm)
        lines.append(f"| {tap} | {units} | {ohm:.3f} | {100 * shares[tap]:.3f}% |")
    lines += ["", f"tnom_strap_percent = {100 * shares['TNOM']:.4f}",
              f"ratio_error_tnom_percent = {100 * ((1 + shares['TNOM']) / (1 + shares['TLO']) - 1):.4f}",
              f"ratio_error_thi_percent = {100 * ((1 + shares['THI']) / (1 + shares['TLO']) - 1):.4f}"]
    return "\n".join(lines)


def main(argv):
    if len(argv) != 3:
        sys.stderr.write("usage: ladder_straps.py mag/fuse_ladder.tcl UNIT_OHM\n")
        return 2
    text = Path(argv[1]).read_text()
    print(report(text, float(argv[2])))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
