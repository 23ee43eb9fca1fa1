import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))))

from sector_fuse.netlist import (KIT_PREFIX, MOS_MODELS, RESISTOR_MODEL, NetlistError, logical_lines,  # noqa: E402
                                 number, split_tokens)

CORE_CELL = "fuse_read"


def definitions(text):
    """name -> (ports, element lines) of every subcircuit, xschem's commented form included."""
    if not any(line.lstrip().lower().startswith(".subckt") for line in text.splitlines()):
        text = "\n".join(line[2:] if line.lower().startswith(("**.subckt", "**.ends")) else line
                         for line in text.splitlines())
    cells, name = {}, None
    for line in logical_lines(text):
        words = split_tokens(line)
        keyword = words[0].lower()
        if keyword == ".subckt":
            if name is not None:
                raise NetlistError(f".subckt {words[1]} inside {name}")
            name, ports, body = words[1].lower(), [w for w in words[2:] if "=" not in w], []
        elif keyword == ".ends":
            if name is None:
                raise NetlistError(".ends with no .subckt")
            cells[name] = (ports, body)
            name = None
        elif keyword == ".end":
            continue
        elif name is not None:
            body.append(words)
        elif keyword[0] != ".":
            raise NetlistError(f"element outside any subcircuit: {line}")
    if name is not None:
        raise NetlistError(f".subckt {name} has no .ends")
    return cells


def flatten_core(core_text, cell_texts):
    """One flat .subckt fuse_read: devices X0..., inner nets INSTANCE_NET, capacitors Cw0..."""
    cells = {}
    for text in [core_text] + list(cell_texts):
        for name, definition in definitions(text).items():
            if name in cells:
                raise NetlistError(f"{name} is defined twice")
            cells[name] = definition
    if CORE_CELL not in cells:
        raise NetlistError(f"no subcircuit {CORE_CELL}")
    ports = cells[CORE_CELL][0]
    devices, capacitors = [], []

    def walk(body, netmap, prefix):
        def net(node):
            if node.lower() in netmap:
                return netmap[node.lower()]
            if node == "0" or not prefix:
                return node
            return f"{prefix}_{node}".lower()

        for words in body:
            kind = words[0][0].lower()
            plain = [word for word in words[1:] if "=" not in word]
            params = [word for word in words[1:] if "=" in word]
            if kind == "c":
                if len(plain) != 3:
                    raise NetlistError(f"capacitor {' '.join(words)} needs two nodes and a value")
                settings = {key.lower(): value for key, value in (param.split("=", 1) for param in params)}
                value = number(plain[2], {}) * number(settings.get("m", 1), {})
                capacitors.append((net(plain[0]), net(plain[1]), value))
            elif kind == "x":
                target = plain[-1].lower()
                nodes = [net(node) for node in plain[:-1]]
                if target.startswith(KIT_PREFIX):
                    model = target[len(KIT_PREFIX):]
                    count = 4 if model in MOS_MODELS else 3 if RESISTOR_MODEL.match(model) else len(nodes)
                    if len(nodes) != count:
                        raise NetlistError(f"{words[0]} has {len(nodes)} nodes, {model} takes {count}")
                    devices.append((nodes, plain[-1], params))
                    continue
                if target not in cells:
                    raise NetlistError(f"{words[0]} calls {target}, which is not defined")
                inner_ports, inner_body = cells[target]
                if len(inner_ports) != len(nodes):
                    raise NetlistError(f"{words[0]} gives {len(nodes)} nodes to {target}, "
                                       f"which has {len(inner_ports)} ports")
                name = words[0].lower() if not prefix else f"{prefix}_{words[0].lower()}"
                walk(inner_body, {port.lower(): node for port, node in zip(inner_ports, nodes)}, name)
            else:
                raise NetlistError(f"element {words[0]} is neither a subcircuit, a kit device nor a capacitor")

    walk(cells[CORE_CELL][1], {port.lower(): port for port in ports}, "")
    if not devices:
        raise NetlistError(f"{CORE_CELL} holds no kit device")

    lines = [f"* {CORE_CELL}, extracted by Magic",
             "* stand-in: flattened from the schematics, with their capacitors as wiring",
             f".subckt {CORE_CELL} {' '.join(ports)}"]
    lines += [f"X{index} {' '.join(nodes)} {model} {' '.join(params)}".rstrip()
              for index, (nodes, model, params) in enumerate(devices)]
    lines += [f"Cw{index} {first} {second} {value:.6g}" for index, (first, second, value) in enumerate(capacitors)]
    lines.append(f".ends {CORE_CELL}")
    return "\n".join(lines) + "\n"


def main(arguments):
    if len(arguments) < 3:
        raise SystemExit("usage: flat_core.py OUT CORE CELLS..., which writes OUT as the extraction of the "
                         "whole core would, flattened from the core's schematic and its leaves")
    out, core, *cells = arguments
    text = flatten_core(open(core).read(), [open(path).read() for path in cells])
    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    with open(out, "w") as handle:
        handle.write(text)
    print(f"{out}: {text.count(chr(10) + 'X')} devices, {text.count(chr(10) + 'Cw')} capacitors")


if __name__ == "__main__":
    main(sys.argv[1:])
