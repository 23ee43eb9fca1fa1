import math
import os
import re
from dataclasses import dataclass, field

KIT_PREFIX = "sky130_fd_pr__"
MOS_MODELS = (
    "nfet_01v8", "nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_lvt", "pfet_01v8_hvt",
)
HV_MODELS = ("nfet_g5v0d10v5", "pfet_g5v0d10v5")
RESISTOR_MODEL = re.compile(r"^res_high_po(?:_(\d+)p(\d+))?$")
TERMINAL_COUNT = {"mos": 4, "res": 3}


class NetlistError(ValueError):
    pass


@dataclass
class Instance:
    name: str
    nodes: list
    target: str
    params: dict


@dataclass
class Subckt:
    name: str
    ports: list
    instances: list = field(default_factory=list)


@dataclass
class Device:
    """One kit primitive of the flattened circuit."""
    path: str          # instance path, as ngspice names it (lower case)
    kind: str          # mos or res
    model: str         # kit model without its prefix
    nets: tuple        # mos: d g s b; res: r0 r1 sub
    w: float
    l: float
    mult: float
    block: str         # leaf subcircuit that holds it
    block_path: str    # instance path of that leaf


# READING

def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise NetlistError("continuation line with nothing before it")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return [line.split(" $ ")[0].split(";")[0].strip() for line in lines]


def split_tokens(line):
    """Splits on blanks, keeping quoted and braced expressions whole, and joins 'key = value'."""
    tokens, current, depth, quote = [], "", 0, None
    for char in line:
        if quote:
            current += char
            if char == quote:
                quote = None
        elif char in "'\"":
            quote = char
            current += char
        elif char in "{(":
            depth += 1
            current += char
        elif char in "})":
            depth -= 1
            current += char
        elif char.isspace() and depth == 0:
            if current:
                tokens.append(current)
            current = ""
        else:
            current += char
    if current:
        tokens.append(current)
    joined = []
    for token in tokens:
        if joined and (token.startswith("=") or joined[-1].endswith("=")):
            joined[-1] += token
        else:
            joined.append(token)
    return joined


def parse_params(tokens):
    params = {}
    for token in tokens:
        if "=" not in token:
            raise NetlistError(f"expected key=value, found '{token}'")
        key, value = token.split("=", 1)
        params[key.strip().lower()] = value.strip().strip("'\"{}")
    return params


def read_text(path, depth=0, local=False):
    """A netlist file with its .include lines replaced by the files they name.

    local keeps only the includes of relative paths and drops .lib lines, so that a run deck is read
    without the kit's model files.
    """
    if depth > 8:
        raise NetlistError(f"{path}: includes nested too deep")
    lines = []
    for line in open(path).read().splitlines():
        words = line.split(None, 1)
        keyword = words[0].lower() if words else ""
        if keyword == ".include":
            if len(words) < 2:
                raise NetlistError(f"{path}: .include with no file")
            name = words[1].strip().strip("'\"")
            if os.path.isabs(name) and local:
                continue
            if not os.path.isabs(name):
                name = os.path.join(os.path.dirname(os.path.abspath(path)), name)
            lines.append(read_text(name, depth + 1, local))
        elif keyword == ".lib" and local:
            continue
        else:
            lines.append(line)
    return "\n".join(lines)


def parse(text):
    """Returns the subcircuits of a netlist and the instances outside any of them."""
    subckts, top, current = {}, [], None
    for line in logical_lines(text):
        lower = line.lower()
        if lower.startswith(".subckt"):
            tokens = split_tokens(line)
            if len(tokens) < 2:
                raise NetlistError(f"subckt without a name: {line}")
            ports = [token.lower() for token in tokens[2:] if "=" not in token]
            current = Subckt(tokens[1].lower(), ports)
            subckts[current.name] = current
        elif lower.startswith(".ends"):
            if current is None:
                raise NetlistError(".ends without .subckt")
            current = None
        elif lower.startswith("x"):
            tokens = split_tokens(line)
            words = [token for token in tokens[1:] if "=" not in token]
            if not words:
                raise NetlistError(f"instance without a subcircuit: {line}")
            instance = Instance(
                tokens[0].lower(), [word.lower() for word in words[:-1]], words[-1].lower(),
                parse_params([token for token in tokens[1:] if "=" in token]))
            (current.instances if current else top).append(instance)
    if current is not None:
        raise NetlistError(f"subckt {current.name} has no .ends")
    return subckts, top


# FLATTENING

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def number(value, params):
    text = str(value).strip().lower()
    try:
        return float(text)
    except ValueError:
        pass
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])", text)
    if match:
        return float(match.group(1)) * SUFFIX[match.group(2)]
    if text in params:
        return number(params[text], params)
    raise NetlistError(f"cannot read the number '{value}'")


def flatten(subckts, top, cores=None):
    """Kit devices of the whole circuit, each with the leaf subcircuit that holds it.

    cores maps the name of a core cell to its leaves (leaves()), for a core that comes as one flat
    subcircuit: its devices are then given the leaf of the schematic (place_devices).
    """
    devices = []
    cores = cores or {}

    def walk(instance, prefix, netmap, block, block_path, context):
        path = f"{prefix}.{instance.name}" if prefix else instance.name
        nets = tuple(netmap.get(node, f"{prefix}.{node}" if prefix else node) for node in instance.nodes)
        nets = tuple(net if net != "0" else "vss" for net in nets)
        target = instance.target
        if target.startswith(KIT_PREFIX):
            model = target[len(KIT_PREFIX):]
            params = dict(context)
            params.update(instance.params)
            if model in MOS_MODELS + HV_MODELS:
                kind = "mos"
                width = number(params.get("w", 1), params)
                length = number(params.get("l", 1), params)
            elif RESISTOR_MODEL.match(model):
                kind = "res"
                match = RESISTOR_MODEL.match(model)
                if match.group(1):
                    width = float(f"{match.group(1)}.{match.group(2)}")
                else:
                    width = number(params.get("w", 1), params)
                length = number(params.get("l", 1), params)
            else:
                return
            if len(nets) != TERMINAL_COUNT[kind]:
                raise NetlistError(f"{path} has {len(nets)} terminals, {model} takes {TERMINAL_COUNT[kind]}")
            # Sizes written in metres (5u) are taken to um, the unit of the kit's mismatch terms.
            width, length = (value * 1e6 if value < 1e-3 else value for value in (width, length))
            # Only m copies a kit device. The kit's own mult sizes its mismatch draw and nothing else,
            # and a merged extraction sets it equal to m.
            mult = number(params.get("m", 1), params)
            devices.append(Device(path, kind, model, nets, width, length, mult, block, block_path))
            return
        if target not in subckts:
            raise NetlistError(f"{path} calls {target}, which is not defined")
        sub = subckts[target]
        if len(sub.ports) != len(nets):
            raise NetlistError(f"{path} gives {len(nets)} nodes to {target}, which has {len(sub.ports)} ports")
        inner = dict(zip(sub.ports, nets))
        leaf = not any(not child.target.startswith(KIT_PREFIX) for child in sub.instances)
        placed = place_devices(sub.instances, cores[target]) if leaf and target in cores else {}
        for child in sub.instances:
            if leaf and target in cores:
                found = placed[child.name]
                if found:
                    walk(child, path, inner, found.cell, f"{path}.{found.name}", instance.params)
                    continue
            walk(child, path, inner, target if leaf else block, path if leaf else block_path,
                 instance.params)

    for instance in top:
        walk(instance, "", {}, "", "", {})
    return devices


# LEAVES OF A FLAT CORE

@dataclass
class Leaf:
    name: str          # instance in the core's schematic, lower case
    cell: str
    nets: frozenset    # core nets on its ports
    models: frozenset = frozenset()    # kit subcircuits that its cell holds


@dataclass
class Core:
    leaves: dict       # instance name -> Leaf
    nets: frozenset    # every net of the core's schematic


def defines(text, name):
    return any(line.lower().split()[:2] == [".subckt", name.lower()] for line in logical_lines(text))


def schematic_text(text):
    """A leaf netlisted by xschem as the top cell, with its .subckt and .ends uncommented."""
    if any(line.lstrip().lower().startswith(".subckt") for line in text.splitlines()):
        return text
    return "\n".join(line[2:] if line.lower().startswith(("**.subckt", "**.ends")) else line
                     for line in text.splitlines())


def kit_models(subckts, name, depth=0):
    if depth > 8:
        raise NetlistError(f"{name}: subcircuits nested too deep")
    found = set()
    for instance in subckts[name].instances:
        if instance.target.startswith(KIT_PREFIX):
            found.add(instance.target)
        elif instance.target in subckts:
            found |= kit_models(subckts, instance.target, depth + 1)
        else:
            raise NetlistError(f"{name} calls {instance.target}, which is not defined")
    return found


def leaves(core_text, cell, cell_texts):
    """Leaf instances of a core's schematic, the core nets on their ports and the kit models of their cells."""
    subckts, _ = parse(core_text)
    if cell not in subckts:
        raise NetlistError(f"the core's schematic has no subcircuit {cell}")
    for text in cell_texts:
        subckts.update(parse(schematic_text(text))[0])
    core = subckts[cell]
    found, nets = {}, {port if port != "0" else "vss" for port in core.ports}
    for instance in core.instances:
        local = frozenset(node if node != "0" else "vss" for node in instance.nodes)
        nets |= local
        if not instance.target.startswith(KIT_PREFIX):
            if instance.target not in subckts:
                raise NetlistError(f"no schematic of {instance.target}, which {instance.name} of {cell} calls")
            models = frozenset(kit_models(subckts, instance.target))
            found[instance.name] = Leaf(instance.name, instance.target, local, models)
    if not found:
        raise NetlistError(f"the schematic of {cell} instantiates no leaf")
    return Core(found, frozenset(nets))


def inner_owner(net, core):
    """The leaf instance whose inner net this is (x1/n extracted as x1_n), the longest name first."""
    if net in core.nets:
        return None
    names = [name for name in core.leaves if net.startswith(name + "_")]
    return max(names, key=len) if names else None


def place_devices(instances, core):
    """The leaf of the schematic that holds each kit device of a flat core, or None where no single leaf can.

    The extraction keeps the names of the nets that netgen matched to the schematic, which are the
    core's own nets and a leaf's inner nets as INSTANCE_NET (xbias/cg becomes xbias_cg). Other nets,
    such as those between series poly units, get made-up names, and a drawn transistor may come finger
    by finger. Devices joined through unnamed nets form one cluster, and a cluster belongs to one leaf.
    A cluster on an inner net belongs to that net's instance, whose ports must then carry its core
    nets. Any other cluster belongs to the one leaf whose ports carry all of its core nets and whose
    cell holds every model in the cluster, so a string of poly units from SL to VSS goes to the ladder
    and not to a select switch.

    A cluster that several leaves could hold (a dummy on the rails, a pull-down on a net that two
    leaves share) stays in the core, as does one that no leaf can hold.
    """
    devices = [instance for instance in instances if instance.target.startswith(KIT_PREFIX)]
    nodes = {device.name: {node if node != "0" else "vss" for node in device.nodes} for device in devices}

    def named(net):
        return net in core.nets or inner_owner(net, core) is not None

    # Clusters through unnamed nets
    parent = {device.name: device.name for device in devices}

    def root(name):
        while parent[name] != name:
            parent[name] = parent[parent[name]]
            name = parent[name]
        return name

    first_on = {}
    for device in devices:
        for net in nodes[device.name]:
            if named(net):
                continue
            if net in first_on:
                parent[root(device.name)] = root(first_on[net])
            else:
                first_on[net] = device.name
    clusters = {}
    for device in devices:
        clusters.setdefault(root(device.name), []).append(device)

    placed = {}
    for members in clusters.values():
        nets = set().union(*(nodes[device.name] for device in members))
        models = {device.target for device in members}
        names = " ".join(sorted(device.name for device in members))
        owners = {inner_owner(net, core) for net in nets} - {None}
        if len(owners) > 1:
            raise NetlistError(f"{names} joins inner nets of {' and '.join(sorted(owners))}")
        core_nets = nets & core.nets
        if owners:
            leaf = core.leaves[owners.pop()]
            if not core_nets <= leaf.nets:
                raise NetlistError(f"{names} joins inner nets of {leaf.name} to "
                                   f"{' '.join(sorted(core_nets - leaf.nets))}, which its ports do not carry")
        else:
            holders = [leaf for leaf in core.leaves.values()
                       if core_nets and core_nets <= leaf.nets and models <= leaf.models]
            leaf = holders[0] if len(holders) == 1 else None
        placed.update((device.name, leaf) for device in members)
    return placed


def place_in_leaf(instance, core):
    """The leaf that holds one device alone, or None where several could."""
    return place_devices([instance], core)[instance.name]


# GROUPS

@dataclass
class Group:
    """Devices that one mismatch variable moves together."""
    name: str
    kind: str
    devices: list
    reason: str = ""   # why it is left out, if it is

    @property
    def block(self):
        return self.devices[0].block


def is_dummy(device):
    if device.kind == "mos":
        drain, gate, source, _ = device.nets
        return drain == gate == source
    return device.nets[0] == device.nets[1]


def mos_groups(devices):
    """Parallel pieces of one transistor (same model, length and nets) become one group."""
    groups = {}
    for device in devices:
        if device.kind != "mos":
            continue
        drain, gate, source, bulk = device.nets
        key = (device.block_path, device.model, round(device.l, 6), gate, frozenset((drain, source)), bulk)
        groups.setdefault(key, []).append(device)
    return [Group(members[0].path, "mos", members) for members in groups.values()]


def conducting_nets(devices, extra=()):
    """Count of MOS drains and sources on each net, and of the bench's own elements named in extra."""
    counts = {}
    for device in devices:
        if device.kind == "mos":
            for net in (device.nets[0], device.nets[2]):
                counts[net] = counts.get(net, 0) + 1
    for net in extra:
        counts[net] = counts.get(net, 0) + 1
    return counts


def resistor_chains(devices, conducting_nets):
    """Series chains of poly units: an inner node joins exactly two units and nothing else.

    conducting_nets counts, for each net, the DC terminals of devices that are not poly units
    (MOS drain and source, sources, plain resistors), since those end a chain.
    """
    units = [device for device in devices if device.kind == "res" and not is_dummy(device)]
    touches = {}
    for unit in units:
        for net in unit.nets[:2]:
            touches.setdefault(net, []).append(unit)

    def inner(net):
        return len(touches.get(net, [])) == 2 and conducting_nets.get(net, 0) == 0

    seen, chains = set(), []
    for unit in units:
        if unit.path in seen:
            continue
        chain, frontier = [unit], [unit]
        seen.add(unit.path)
        while frontier:
            current = frontier.pop()
            for net in current.nets[:2]:
                if not inner(net):
                    continue
                for other in touches[net]:
                    if other.path not in seen:
                        seen.add(other.path)
                        chain.append(other)
                        frontier.append(other)
        chains.append(Group(chain[0].path, "chain", sorted(chain, key=lambda d: d.path)))
    return chains


def chain_ends(group):
    counts = {}
    for device in group.devices:
        for net in device.nets[:2]:
            counts[net] = counts.get(net, 0) + 1
    ends = sorted(net for net, count in counts.items() if count == 1)
    return ends


def area(group):
    return sum(device.w * device.l * device.mult for device in group.devices)


def total_width(group):
    return sum(device.w * device.mult for device in group.devices)


def describe(group):
    first = group.devices[0]
    if group.kind == "mos":
        return (f"{first.model} W {total_width(group):g} L {first.l:g}"
                + (f" in {len(group.devices)} pieces" if len(group.devices) > 1 else ""))
    ends = chain_ends(group) or sorted(set(first.nets[:2]))
    return f"{len(group.devices)} res_high_po units {first.w:g} x {first.l:g} from {' to '.join(ends)}"


def sqrt_area(group):
    return math.sqrt(area(group))
