import math
from dataclasses import dataclass

from . import netlist

# sw_mm_vth0 of each model in V um, and the poly draws as fractions (models_global.spice)
VTH_COEFFICIENT = {
    "nfet_01v8": 3.356e-3,
    "nfet_01v8_lvt": 5.456e-3,
    "pfet_01v8": 5.856e-3,
    "pfet_01v8_lvt": 10.89e-3,
    "pfet_01v8_hvt": 5.5e-3,
    "nfet_g5v0d10v5": 8.2e-3,
    "pfet_g5v0d10v5": 12.0e-3,
}
BODY_COEFFICIENT = 2.06e-2
HEAD_COEFFICIENT = 6.3e-2


def delvto_scale(model, width, length):
    """nfet_01v8 multiplies its mismatch draw by the same geometry terms as its corner shift."""
    if model == "nfet_01v8":
        return ((0.008 * 8 / length + 0.992) * (0.035 * 7 / width + 0.965)
                * (0.001 * 56 / (width * length) + 0.999))
    return 1.0


def mos_parameter(device, quantity="delvto"):
    return f"@m.{device.path}.m{netlist.KIT_PREFIX}{device.model}[{quantity}]"


def resistor_parameter(device, part, quantity="resistance"):
    inner = "x0." if netlist.RESISTOR_MODEL.match(device.model).group(1) else ""
    return f"@r.{device.path}.{inner}{part}[{quantity}]"


@dataclass
class Target:
    parameter: str
    per_unit: float       # change of the parameter for one sigma of the variable
    circuit: str = "core"
    nominal: float = math.nan


@dataclass
class Variable:
    name: str
    kind: str             # vth, body or head
    group: str            # finite-difference group
    block: str
    targets: list
    sigma: float          # one sigma, in V or Ohm of the whole variable
    description: str = ""


def mos_variable(group, circuit="core"):
    """One threshold draw for a whole transistor, pieces in parallel taken as one area."""
    first = group.devices[0]
    sigma = VTH_COEFFICIENT[first.model] / math.sqrt(netlist.area(group))
    targets = [Target(mos_parameter(device), sigma * delvto_scale(device.model, device.w, device.l), circuit)
               for device in group.devices]
    return Variable(group.name, "vth", group.name, first.block, targets, sigma, netlist.describe(group))


def resistor_variables(group, circuit="core"):
    """A body and a head variable for every unit; the nominal resistances are read later."""
    variables = []
    for device in group.devices:
        body = BODY_COEFFICIENT / math.sqrt(device.w * device.l * device.mult)
        head = HEAD_COEFFICIENT / math.sqrt(device.w * device.mult)
        for part, fraction in (("body", body), ("head", head)):
            targets = [Target(resistor_parameter(device, "r" + part), fraction, circuit)]
            variables.append(Variable(f"{device.path}.{part}", part, group.name, device.block,
                                      targets, fraction, netlist.describe(group)))
    return variables


def settle_resistors(variables, nominal):
    """Turns the relative draws of the poly variables into Ohm, from the nominal resistances."""
    for variable in variables:
        for target in variable.targets:
            if target.parameter not in nominal:
                raise KeyError(f"no nominal value for {target.parameter}")
            target.nominal = nominal[target.parameter]
            if variable.kind != "vth":
                target.per_unit = variable.sigma * target.nominal
        if variable.kind != "vth":
            variable.sigma = variable.targets[0].per_unit


def alters(variables, values, circuit="core"):
    """alter commands that put every variable of one circuit at its value, in sigma."""
    commands = []
    for variable, value in zip(variables, values):
        for target in variable.targets:
            if target.circuit != circuit:
                continue
            if math.isnan(target.nominal):
                raise ValueError(f"{target.parameter} has no nominal value yet")
            commands.append(f"alter {target.parameter} = {target.nominal + value * target.per_unit:.12g}")
    return commands


def fd_groups(variables):
    """Index lists and chain-rule weights for the finite differences, one per group."""
    order, members = [], {}
    for index, variable in enumerate(variables):
        if variable.group not in members:
            order.append(variable.group)
            members[variable.group] = []
        members[variable.group].append(index)
    groups = []
    for name in order:
        indices = members[name]
        weights = [abs(variables[i].targets[0].per_unit) for i in indices]
        if len(indices) == 1:
            weights = [1.0]
        groups.append((indices, weights))
    return groups
