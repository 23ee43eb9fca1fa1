#!/usr/bin/env python3
"""Types out the schematics and symbols of fuse_schmitt, fuse_latch and fuse_buf beside this file."""
import sys, os

OUT = sys.argv[1] if len(sys.argv) > 1 else os.path.dirname(os.path.abspath(__file__))
HEAD = "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
MODEL = {"n": "nfet_01v8", "p": "pfet_01v8", "nl": "nfet_01v8_lvt", "pl": "pfet_01v8_lvt"}
# terminal offsets from the device origin
PINS = {"n": {"D": (20, -30), "S": (20, 30)}, "p": {"D": (20, 30), "S": (20, -30)}}


def mos(kind, name, w, l, nf, d, g, s, b, note):
    return dict(kind=kind, name=name, w=w, l=l, nf=nf, d=d, g=g, s=s, b=b, note=note)


def cap(name, net, value, note):
    return dict(kind="c", name=name, net=net, value=value, note=note)


COUNT = [0]


def label(x, y, net, ports, placed, right):
    if net in ports and net not in placed:
        placed.add(net)
        sym = {"in": "ipin.sym", "out": "opin.sym", "inout": "iopin.sym"}[ports[net]]
        return f"C {{{sym}}} {x} {y} 0 {1 if right and sym != 'opin.sym' else 0} {{name=p_{net} lab={net}}}\n"
    COUNT[0] += 1
    return f"C {{lab_pin.sym}} {x} {y} 0 {1 if right else 0} {{name=l{COUNT[0]} lab={net}}}\n"


def schematic(devices, ports, columns=4):
    COUNT[0] = 0
    text = HEAD + "T {Typed out by gen_resolve_cells.py} -400 -480 0 0 0.25 0.25 {}\n"
    placed = set()
    body = ""
    for i, dev in enumerate(devices):
        x = 300 * (i % columns)
        y = 260 * (i // columns)
        if dev["kind"] == "c":
            body += f"C {{capa.sym}} {x} {y} 0 0 {{name={dev['name']}\nm=1\nvalue={dev['value']}\nfootprint=1206\ndevice=\"estimated wire\"}}\n"
            body += label(x, y - 30, dev["net"], ports, placed, False)
            body += label(x, y + 30, "VSS", ports, placed, False)
            body += f"T {{{dev['note']}}} {x + 30} {y + 40} 0 0 0.2 0.2 {{}}\n"
            continue
        pol = "n" if dev["kind"].startswith("n") else "p"
        model = MODEL[dev["kind"]]
        body += (f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={dev['name']}\nL={dev['l']}\nW={dev['w']}\n"
                 f"nf={dev['nf']}\nmult=1\n"
                 "ad=\"'int((nf+1)/2) * W/nf * 0.29'\"\n"
                 "pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\"\n"
                 "as=\"'int((nf+2)/2) * W/nf * 0.29'\"\n"
                 "ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\"\n"
                 "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\"\nsa=0 sb=0 sd=0\n"
                 f"model={model}\nspiceprefix=X\n}}\n")
        dx, dy = PINS[pol]["D"]
        sx, sy = PINS[pol]["S"]
        body += label(x + dx, y + dy, dev["d"], ports, placed, True)
        body += label(x - 20, y, dev["g"], ports, placed, False)
        body += label(x + sx, y + sy, dev["s"], ports, placed, True)
        body += label(x + 20, y, dev["b"], ports, placed, True)
        body += f"T {{{dev['note']}}} {x - 40} {y + 60} 0 0 0.2 0.2 {{}}\n"
    # ports first, in port order, so the .subckt line follows it
    pins = ""
    for k, (net, direction) in enumerate(ports.items()):
        if net not in placed:
            raise SystemExit(f"port {net} unused")
    order = [line for line in body.splitlines(True) if line.startswith("C {ipin") or line.startswith("C {opin") or line.startswith("C {iopin")]
    order.sort(key=lambda line: list(ports).index(line.split("lab=")[1].split("}")[0]))
    rest = [line for line in body.splitlines(True) if line not in order]
    return text + "".join(rest) + "".join(order)


def symbol(ports, left, right, width=80):
    height = 20 * max(len(left), len(right)) + 20
    top, bottom = -height // 2, height // 2
    s = HEAD.replace("K {}", 'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}')
    s += f"L 4 {-width // 2} {top} {width // 2} {top} {{}}\nL 4 {-width // 2} {bottom} {width // 2} {bottom} {{}}\n"
    s += f"L 4 {-width // 2} {top} {-width // 2} {bottom} {{}}\nL 4 {width // 2} {top} {width // 2} {bottom} {{}}\n"
    where = {}
    for i, net in enumerate(left):
        y = top + 20 + 20 * i
        where[net] = (-width // 2 - 20, y)
        s += f"L 4 {-width // 2 - 20} {y} {-width // 2} {y} {{}}\n"
        s += f"T {{{net}}} {-width // 2 + 5} {y - 5} 0 0 0.15 0.15 {{}}\n"
    for i, net in enumerate(right):
        y = top + 20 + 20 * i
        where[net] = (width // 2 + 20, y)
        s += f"L 4 {width // 2} {y} {width // 2 + 20} {y} {{}}\n"
        s += f"T {{{net}}} {width // 2 - 5} {y - 5} 0 1 0.15 0.15 {{}}\n"
    where["VDD"] = (0, top - 20)
    where["VSS"] = (0, bottom + 20)
    s += f"L 4 0 {top - 20} 0 {top} {{}}\nL 4 0 {bottom} 0 {bottom + 20} {{}}\n"
    s += f"T {{VDD}} 5 {top + 2} 0 0 0.15 0.15 {{}}\nT {{VSS}} 5 {bottom - 14} 0 0 0.15 0.15 {{}}\n"
    for net, direction in ports.items():
        x, y = where[net]
        s += f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={net} dir={direction}}}\n"
    s += f"T {{@symname}} {-width // 2 + 5} {bottom + 25} 0 0 0.2 0.2 {{}}\nT {{@name}} {width // 2 - 25} {top - 25} 0 0 0.2 0.2 {{}}\n"
    return s


# FUSE_SCHMITT
schmitt_ports = {"VDD": "inout", "VSS": "inout", "IN": "in", "OUTB": "out"}
schmitt = [
    mos("pl", "M1", 0.42, 0.35, 1, "mid_p", "IN", "VDD", "VDD", "W 0.42 L 0.35 lvt: with pfet_01v8 VT- falls to 0.55 V at ss_cold and the hysteresis spreads 210-470 mV. Small for input charge"),
    mos("pl", "M2", 0.42, 0.35, 1, "OUTB", "IN", "mid_p", "VDD", "W 0.42 L 0.35 lvt: as M1"),
    mos("pl", "M3", 0.42, 2, 1, "VSS", "OUTB", "mid_p", "VDD", "W 0.42 L 2 lvt: weak feedback, sets VT- and 190-280 mV of hysteresis over corners"),
    mos("n", "M4", 1, 0.15, 1, "OUTB", "IN", "mid_n", "VSS", "W 1 L 0.15: VT+ near 1 V, 5 fF of input charge"),
    mos("n", "M5", 1, 0.15, 1, "mid_n", "IN", "VSS", "VSS", "W 1 L 0.15: as M4"),
    mos("n", "M6", 0.42, 0.3, 1, "VDD", "OUTB", "mid_n", "VSS", "W 0.42 L 0.3: weak feedback, sets VT+"),
    cap("C1", "mid_p", "0.5f", "stack node route, estimate"),
    cap("C2", "mid_n", "0.5f", "stack node route, estimate"),
]

# FUSE_BUF
buf_ports = {"VDD": "inout", "VSS": "inout", "A": "in", "Y": "out", "YB": "out"}
buf = [
    mos("p", "M1", 2, 0.35, 1, "YB", "A", "VDD", "VDD", "W 2 L 0.35: L 0.15 leaks 0.2 uA/um at ff_hot, 14 buffers sit in power-down"),
    cap("C1", "YB", "1f", "route between the stages, estimate"),
    mos("n", "M2", 1, 0.15, 1, "YB", "A", "VSS", "VSS", "W 1: as M1"),
    mos("p", "M3", 6, 0.35, 2, "Y", "YB", "VDD", "VDD", "W 6 nf 2 L 0.35: Y edge about 1 ns into 150 fF at ss_cold, low leakage"),
    mos("n", "M4", 3, 0.15, 2, "Y", "YB", "VSS", "VSS", "W 3 nf 2: as M3"),
]

# FUSE_LATCH
latch_ports = {"VDD": "inout", "VSS": "inout", "DB": "in", "EN": "in", "DOUT": "out"}
latch = [
    mos("p", "M1", 0.84, 0.15, 1, "ENB", "EN", "VDD", "VDD", "W 0.84: ENB edge close to the EN edge"),
    mos("n", "M2", 0.42, 0.15, 1, "ENB", "EN", "VSS", "VSS", "W 0.42: minimum"),
    mos("n", "M3", 0.42, 0.15, 1, "DB", "EN", "store", "VSS", "W 0.42: input gate, open while EN high"),
    mos("p", "M4", 0.42, 0.15, 1, "DB", "ENB", "store", "VDD", "W 0.42: input gate, matched to M3 to cancel charge injection"),
    mos("p", "M5", 0.84, 0.15, 1, "store_b", "store", "VDD", "VDD", "W 0.84: forward inverter"),
    mos("n", "M6", 0.42, 0.15, 1, "store_b", "store", "VSS", "VSS", "W 0.42: forward inverter"),
    mos("p", "M7", 0.42, 0.15, 1, "keep", "store_b", "VDD", "VDD", "W 0.42: feedback inverter, only closes the loop while EN is low"),
    mos("n", "M8", 0.42, 0.15, 1, "keep", "store_b", "VSS", "VSS", "W 0.42: feedback inverter"),
    mos("n", "M9", 0.42, 0.15, 1, "keep", "ENB", "store", "VSS", "W 0.42: feedback gate, closed while EN low"),
    mos("p", "M10", 0.42, 0.15, 1, "keep", "EN", "store", "VDD", "W 0.42: feedback gate"),
    mos("p", "M11", 0.84, 0.15, 1, "out_b", "store_b", "VDD", "VDD", "W 0.84: predriver"),
    mos("n", "M12", 0.42, 0.15, 1, "out_b", "store_b", "VSS", "VSS", "W 0.42: predriver"),
    mos("p", "M13", 2, 0.15, 1, "DOUT", "out_b", "VDD", "VDD", "W 2: DOUT edge under 1 ns into 30 fF at ss_cold"),
    mos("n", "M14", 1, 0.15, 1, "DOUT", "out_b", "VSS", "VSS", "W 1: as M13"),
    cap("C1", "ENB", "2f", "ENB route to both gates, estimate"),
    cap("C2", "store", "1f", "storage node route, estimate"),
    cap("C3", "store_b", "1f", "route to the predriver, estimate"),
]

os.makedirs(OUT, exist_ok=True)
for name, devices, ports, left, right in (
        ("fuse_schmitt", schmitt, schmitt_ports, ["IN"], ["OUTB"]),
        ("fuse_buf", buf, buf_ports, ["A"], ["Y", "YB"]),
        ("fuse_latch", latch, latch_ports, ["DB", "EN"], ["DOUT"])):
    with open(f"{OUT}/{name}.sch", "w") as f:
        f.write(schematic(devices, ports))
    with open(f"{OUT}/{name}.sym", "w") as f:
        f.write(symbol(ports, left, right))
