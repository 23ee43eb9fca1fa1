import os
from dataclasses import dataclass

import numpy as np

from . import mismatch, netlist
from .ngspice import NgspiceError, Session

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORE = os.path.join(ROOT, "spice", "fuse_read.spice")
CORE_CELL = "fuse_read"
BANK = os.path.join(ROOT, "spice", "fuse_bank32.spice")
BANK_CELL = "fuse_bank32"
LEAF_SCHEMATIC = os.path.join(ROOT, "build", "xschem", "{cell}.spice")   # as signoff/fuse_read.toml lists them
RAILS = ("vss", "vdda")

TEMPERATURE_RANGE = (-40.0, 125.0)
SUPPLY_RANGE = (1.62, 1.98)

# Rising ramp then falling ramp on the Schmitt input, each 2 us, so the thresholds are taken
# quasi-statically: at about 1 V/us the output snaps in well under 1 ns, which is under 1 mV.
RAMP_TIME = 2e-6
RAMP_STEP = 2e-9
FINE_LEAD = 2e-7
FINE_WINDOW = 0.06
FINE_TIME = 4e-6

MIN_CLAMP = 0.3            # V; VCLAMP sits near 0.5 to 0.9 V with the bias running
LEAKAGE_FRACTION = 1e-3    # of the fuse current, below which a device is left out of the trip


class BenchError(RuntimeError):
    pass


@dataclass(frozen=True)
class Core:
    """A macro on the shared sense path, as the command benches read fuse 0 in it."""
    cell: str
    path: str
    bits: int
    blocks: tuple           # leaves whose devices carry the leg currents
    supplies: str = ""      # more sources of the deck
    before_fuses: tuple = ()    # ports between VSS and FUSE0
    after_selects: tuple = ()   # ports between the last SEL and TAP_LO


READ = Core(CORE_CELL, CORE, 8, ("fuse_sense", "fuse_switch", "fuse_ladder"))

# Fuse 0 is the farthest bit from the bank's SL feed. The program lines and the detector stay low.
BANK32 = Core(
    BANK_CELL, BANK, 32, ("fuse_sense", "fuse_switch_hv", "fuse_bit", "fuse_ladder"),
    supplies="vvpp vpp 0 {vpp}",
    before_fuses=("vpp",),
    after_selects=tuple(["0"] * 32) + ("0", "VPP_OK"))


def core_files(cells, core=READ):
    """The core's own file, unless the cells already hold the core, drawn and extracted.

    ngspice keeps the first definition of a subcircuit and the netlist reader the last, so the
    schematic must not follow an extracted core.
    """
    return [] if netlist.defines(netlist.read_text(cells), core.cell) else [core.path]


def core_includes(cells, core=READ):
    return "\n".join(f".include {path}" for path in core_files(cells, core))


def core_deck(header, cells, core=READ):
    fuses = "\n".join(f"rfuse{i} FUSE{i} 0 {'2k' if i == 0 else '500'}" for i in range(core.bits))
    selects = "\n".join(f"vsel{i} SEL{i} 0 {'{vdd}' if i == 0 else '0'}" for i in range(core.bits))
    ports = " ".join(["vdda", "0", *core.before_fuses] + [f"FUSE{i}" for i in range(core.bits)]
                     + [f"SEL{i}" for i in range(core.bits)] + list(core.after_selects)
                     + ["TAP_LO", "TAP_NOM", "TAP_HI", "PD", "SRST", "STROBE", "DOUT", core.cell])
    lines = ["* trip_wc core: fuse 0 read against the normal tap",
             f".include {header}", f".include {cells}", core_includes(cells, core), "",
             "* SUPPLY AND PINS",
             "* The pins sit at the levels of the strobe window of bit 0, fed to the macro's own input buffers.",
             "vdda vdda 0 {vdd}"]
    lines += [core.supplies] if core.supplies else []
    lines += [selects, "vtap_lo TAP_LO 0 0", "vtap_nom TAP_NOM 0 {vdd}", "vtap_hi TAP_HI 0 0", "vpd PD 0 0",
              "vsrst SRST 0 0", "vstrobe STROBE 0 {vdd}", "", "* FUSES", fuses, ""]
    lines += wrap(f"xdut {ports}")
    lines += ["cdout DOUT 0 5f", ".end", ""]
    return "\n".join(lines)


def wrap(line, width=100):
    words, out, current = line.split(), [], ""
    for word in words:
        if current and len(current) + 1 + len(word) > width:
            out.append(current)
            current = "+ " + word
        else:
            current = f"{current} {word}" if current else word
    return out + [current]


def schmitt_deck(header, cells):
    return f"""* schmitt thresholds: ramp through a poly source resistance
.include {header}
.include {cells}

vdda vdda 0 {{vdd}}
vramp drive 0 pwl(0 0 {RAMP_TIME:g} {{vdd}} {2 * RAMP_TIME:g} 0)
* about 47 kOhm, of the order of the sense node's own source resistance near the trip
xsource drive in 0 sky130_fd_pr__res_high_po_0p35 l=50
xprobe vdda 0 in outb fuse_schmitt
* input of fuse_latch, estimated
cload outb 0 3f
.end
"""


def check_nominal(header):
    """The search draws its own mismatch, so the header must leave the kit's random draw off."""
    text = open(header).read().lower().replace(" ", "")
    if ".parammc_mm_switch=0" not in text:
        raise BenchError(f"{header} does not set MC_MM_SWITCH=0: the search needs the nominal models")


def read_devices(cells, deck_text, extra=()):
    texts = [netlist.read_text(cells)] + [open(path).read() for path in extra] + [deck_text]
    subckts, top = {}, []
    for text in texts:
        found, instances = netlist.parse(text)
        subckts.update(found)
        top.extend(instances)
    # A flat core's devices get their leaves from the core's schematic and those of its leaves.
    cores = {CORE_CELL: core_leaves()} if CORE_CELL in subckts else {}
    return netlist.flatten(subckts, top, cores)


def core_leaves():
    text = open(CORE).read()
    subckts, _ = netlist.parse(text)
    if CORE_CELL not in subckts:
        raise netlist.NetlistError(f"{CORE} defines no {CORE_CELL}")
    cells = sorted({instance.target for instance in subckts[CORE_CELL].instances
                    if not instance.target.startswith(netlist.KIT_PREFIX)})
    return netlist.leaves(text, CORE_CELL, [open(LEAF_SCHEMATIC.format(cell=cell)).read() for cell in cells])


def unplaced_on(devices, nets, core_cell=CORE_CELL):
    """Devices of a flat core that no leaf holds and whose channel or body touches one of the nets."""
    found = []
    for device in devices:
        if device.block != core_cell or netlist.is_dummy(device):
            continue
        channel = (device.nets[0], device.nets[2]) if device.kind == "mos" else device.nets[:2]
        if set(channel) & set(nets):
            found.append(device)
    return found


@dataclass
class Exclusion:
    name: str
    block: str
    description: str
    reason: str


class Rig:
    """One ngspice process holding the core and the Schmitt probe, and the mismatch variables."""

    def __init__(self, header, cells, workdir, log=None, schmitt_only=False, require_nominal=True, core=READ):
        if require_nominal:
            check_nominal(header)
        self.header, self.cells, self.workdir = header, cells, workdir
        self.core = core
        self.schmitt_only = schmitt_only
        self.session = Session(workdir, log=log)
        self.excluded = []
        self.circuits = {}
        self.state = {}
        self.trip_guess = None
        self.last_root = None
        self.tap = "vtap_nom"
        self.vih_cache, self.root_cache = {}, {}

        probe_text = schmitt_deck(header, cells)
        self._load("probe", probe_text, "schmitt_probe.sp")
        self.probe_devices = read_devices(cells, probe_text)
        if not schmitt_only:
            core_text = core_deck(header, cells, core)
            self._load("core", core_text, "trip_core.sp")
            self.core_devices = read_devices(cells, core_text, core_files(cells, core))
        self._number_circuits()

    # SESSION

    def _load(self, name, text, filename):
        path = os.path.join(self.workdir, filename)
        with open(path, "w") as handle:
            handle.write(text)
        self.session.run([f"source {path}"])
        self.circuits[name] = text.splitlines()[0].lstrip("* ").strip().lower()

    def _number_circuits(self):
        lines = self.session.run(["setcirc"])
        numbers = {}
        for line in lines:
            words = line.replace("Current", "").split(None, 1)
            if len(words) == 2 and words[0].isdigit():
                numbers[words[1].lstrip("* ").strip().lower()] = int(words[0])
        self.numbers = {}
        for name, title in self.circuits.items():
            if title not in numbers:
                raise BenchError(f"ngspice lists no circuit '{title}': {lines}")
            self.numbers[name] = numbers[title]

    def select(self, name):
        self.session.run([f"setcirc {self.numbers[name]}"])

    def add_circuit(self, name, text, filename):
        """Another deck in the same process, after the core and the probe."""
        self._load(name, text, filename)
        self._number_circuits()

    def select_tap(self, source):
        """Reads the core against another tap: vtap_lo, vtap_nom or vtap_hi."""
        self.select("core")
        supply = self.state.get(("core", "operating"), (None, float(os.environ.get("SIGNOFF_VDD", 1.8))))[1]
        self.session.run([f"alter {name} dc = {supply * (name == source):.6g}"
                          for name in ("vtap_lo", "vtap_nom", "vtap_hi")])
        self.tap = source
        self.last_root = None

    def close(self):
        self.session.close()

    # VARIABLES

    def build_variables(self, include_core=True):
        """Schmitt devices from the probe; sense, on-switches and loaded ladder units from the core."""
        variables = []
        for group in netlist.mos_groups(self.probe_devices):
            if netlist.is_dummy(group.devices[0]):
                self._exclude(group, "drain, gate and source on one net: a dummy")
                continue
            variables.append(mismatch.mos_variable(group, "probe"))
        if include_core:
            variables += self._core_variables()
        self.variables = variables
        self._read_nominal()
        return variables

    def _exclude(self, group, reason):
        self.excluded.append(Exclusion(group.name, group.block, netlist.describe(group), reason))

    def _core_variables(self):
        blocks = self.core.blocks
        candidates = [device for device in self.core_devices if device.block in blocks]
        conducting = netlist.conducting_nets(self.core_devices, ("fuse0",) + RAILS)

        # A flat core device that no leaf could claim must not sit on the legs unseen.
        legs = {net for device in candidates
                for net in ((device.nets[0], device.nets[2]) if device.kind == "mos" else device.nets[:2])}
        stray = unplaced_on(self.core_devices, legs - set(RAILS))
        if stray:
            raise BenchError("no leaf of the core's schematic holds " + ", ".join(
                f"{device.path} ({device.model} on {' '.join(device.nets)})" for device in stray)
                + ", which sits on the sense path")

        groups = []
        for group in netlist.mos_groups(candidates):
            if netlist.is_dummy(group.devices[0]):
                self._exclude(group, "drain, gate and source on one net: a dummy")
            else:
                groups.append(group)
        # A chain of units carrying one current is one finite difference, split by the chain rule
        # among its bodies and heads (fd_groups).
        for group in netlist.resistor_chains(candidates, conducting):
            groups.append(group)
        for device in candidates:
            if device.kind == "res" and netlist.is_dummy(device):
                self._exclude(netlist.Group(device.path, "chain", [device]), "both ends on one net: a dummy")
        loose = [device for device in self.core_devices if device.block == CORE_CELL and netlist.is_dummy(device)]
        for group in netlist.mos_groups(loose):
            self._exclude(group, "a dummy on one net, which no leaf of the schematic claims")
        for device in loose:
            if device.kind == "res":
                self._exclude(netlist.Group(device.path, "chain", [device]), "a dummy on one net, which no leaf of the schematic claims")

        # Leakage screen at the nominal set near the trip: a device that carries almost none of the
        # leg current moves the trip only through its leakage.
        self.select("core")
        self.apply_operating("core", None)
        guess = self.find_trip_guess()
        self.session.run([f"alter rfuse0 = {guess:.6g}", "op"])
        names, probes = ["@rfuse0[i]"], ["print @rfuse0[i]"]
        for index, group in enumerate(groups):
            device = group.devices[0]
            if group.kind == "mos":
                probes.append(f"let current{index} = {mismatch.mos_parameter(device, 'id')}")
            else:
                probes.append(f"let current{index} = {mismatch.resistor_parameter(device, 'rbody', 'i')}")
            probes.append(f"print current{index}")
            names.append(f"current{index}")
        answers = self.session.values(probes, names)
        fuse_current = abs(answers["@rfuse0[i]"])
        if fuse_current == 0:
            raise BenchError("no current in the fuse at the nominal trip")

        variables = []
        for index, group in enumerate(groups):
            key = f"current{index}"
            current = abs(answers[key]) * (len(group.devices) if group.kind == "mos" else 1)
            if current < LEAKAGE_FRACTION * fuse_current:
                self._exclude(group, f"carries {current * 1e9:.3g} nA against {fuse_current * 1e6:.1f} uA "
                                     "in the fuse, so its mismatch reaches the trip only through leakage")
                continue
            if group.kind == "mos":
                variables.append(mismatch.mos_variable(group, "core"))
            else:
                variables += mismatch.resistor_variables(group, "core")
        return variables

    def _read_nominal(self):
        nominal = {}
        for circuit in ("probe", "core"):
            targets = [t for v in self.variables for t in v.targets if t.circuit == circuit]
            if not targets:
                continue
            self.select(circuit)
            commands, names = [], []
            for index, target in enumerate(targets):
                commands += [f"let nominal{index} = {target.parameter}", f"print nominal{index}"]
                names.append(f"nominal{index}")
            values = self.session.values(commands, names)
            for index, target in enumerate(targets):
                nominal[target.parameter + "@" + circuit] = values[f"nominal{index}"]
        for variable in self.variables:
            for target in variable.targets:
                target.nominal = nominal[target.parameter + "@" + target.circuit]
                if variable.kind != "vth":
                    target.per_unit = variable.sigma * target.nominal
            if variable.kind != "vth":
                variable.sigma = variable.targets[0].per_unit

    # OPERATING POINT AND MISMATCH

    def apply_operating(self, circuit, operating):
        temperature, supply = (operating if operating is not None else
                               (float(os.environ.get("SIGNOFF_TEMP", 27)), float(os.environ.get("SIGNOFF_VDD", 1.8))))
        key = (circuit, "operating")
        if self.state.get(key) == (temperature, supply):
            return
        commands = [f"option temp = {temperature:.6g}", f"alter vdda dc = {supply:.6g}"]
        if circuit == "core":
            commands += [f"alter {name} dc = {supply:.6g}" for name in ("vsel0", self.tap, "vstrobe")]
        self.session.run(commands)
        self.state[key] = (temperature, supply)

    def apply_mismatch(self, circuit, values):
        values = tuple(np.round(values, 12))
        key = (circuit, "mismatch")
        if self.state.get(key) == values:
            return
        commands = mismatch.alters(self.variables, values, circuit)
        if commands:
            self.session.run(commands)
        self.state[key] = values

    def split(self, statistical):
        probe = np.array([value if variable.targets[0].circuit == "probe" else 0.0
                          for variable, value in zip(self.variables, statistical)])
        core = np.array([value if variable.targets[0].circuit == "core" else 0.0
                         for variable, value in zip(self.variables, statistical)])
        return probe, core

    # SCHMITT THRESHOLDS

    def thresholds(self, operating, statistical, edges=("rising",)):
        """Rising and falling input thresholds of the Schmitt, V, from slow ramps through the source.

        A ramp over the whole supply finds each threshold to about 2 mV, which is one time step of
        the ramp, and lags by up to about 20 mV where the output is slow (falling edge at ss_cold).
        A second ramp then crosses a 120 mV window around it at 30 mV/us, so the threshold moves
        smoothly with the parameters, as the finite differences need.
        """
        probe, _ = self.split(statistical)
        key = (tuple(operating), tuple(np.round(probe, 12)), edges)
        if key in self.vih_cache:
            return self.vih_cache[key]
        self.select("probe")
        self.apply_operating("probe", operating)
        self.apply_mismatch("probe", probe)
        supply = operating[1]
        half = 0.5 * supply
        coarse = self._ramp([0, 0, RAMP_TIME, supply, 2 * RAMP_TIME, 0], half, 2 * RAMP_TIME)
        if not 0 < coarse["falling"] < coarse["rising"] < supply:
            raise BenchError(f"Schmitt thresholds out of order at {operating}: {coarse}")
        result = {}
        for edge in edges:
            level = coarse[edge]
            sign = 1 if edge == "rising" else -1
            begin, finish = level - sign * FINE_WINDOW, level + sign * FINE_WINDOW
            origin = 0.0 if edge == "rising" else supply
            points = [0, origin, FINE_LEAD, begin, FINE_LEAD + FINE_TIME, finish]
            fine = self._ramp(points, half, FINE_LEAD + FINE_TIME, edge)
            if abs(fine[edge] - level) > 0.8 * FINE_WINDOW:
                raise BenchError(f"{edge} threshold {fine[edge]:.4f} V strays from its coarse {level:.4f} V")
            result[edge] = fine[edge]
        self.vih_cache[key] = result
        return result

    def _ramp(self, points, half, stop, edge=None):
        pwl = " ".join(f"{value:.9g}" for value in points)
        commands = ["destroy all", f"alter @vramp[pwl] = [ {pwl} ]",
                    f"tran {RAMP_STEP:g} {stop:.9g} 0 {RAMP_STEP:g}"]
        names = []
        if edge in (None, "rising"):
            commands.append(f"meas tran rising find v(drive) when v(outb)={half:.6g} fall=1")
            names.append("rising")
        if edge in (None, "falling"):
            commands.append(f"meas tran falling find v(drive) when v(outb)={half:.6g} rise=1")
            names.append("falling")
        return self.session.values(commands, names)

    # TRIP

    def sense(self, resistance):
        values = self.session.values([
            "destroy all", f"alter rfuse0 = {resistance:.9g}", "op", "print v(xdut.out)", "print v(xdut.vclamp)"],
            ["v(xdut.out)", "v(xdut.vclamp)"])
        # Every point is solved from the start, so guard against the bias's zero-current state.
        if values["v(xdut.vclamp)"] < MIN_CLAMP:
            raise BenchError(f"VCLAMP is {values['v(xdut.vclamp)']:.3f} V at {resistance:.1f} Ohm: the bias did not start")
        return values["v(xdut.out)"]

    def find_trip_guess(self):
        """Coarse sweep of the fuse at the corner's own operating point, once a process."""
        if self.trip_guess is None:
            lines = self.session.run(["destroy all", "dc rfuse0 1000 3400 200",
                                      "meas dc coarse when v(xdut.out)=0.5 rise=1"])
            self.trip_guess = netlist_value(lines, "coarse")
        return self.trip_guess

    def trip(self, operating, statistical, start=None):
        """Fuse resistance at which the sense node reaches the Schmitt's rising threshold."""
        rising = self.thresholds(operating, statistical)["rising"]
        _, core = self.split(statistical)
        key = (self.tap, tuple(operating), tuple(np.round(core, 12)), round(rising, 9))
        if key in self.root_cache:
            return self.root_cache[key]
        self.select("core")
        self.apply_operating("core", operating)
        self.apply_mismatch("core", core)
        if start:
            self.last_root = start
        result = self._root(rising)
        self.root_cache[key] = result
        return result

    def _root(self, target):
        """Bracketed secant on the sense node, which rises steeply and smoothly through the trip."""
        start = self.last_root or self.find_trip_guess()
        low = high = None
        resistance, value = start, self.sense(start)
        step = 0.02
        for _ in range(40):
            if value < target:
                low = (resistance, value)
                if high:
                    break
                resistance *= 1 + step
            else:
                high = (resistance, value)
                if low:
                    break
                resistance /= 1 + step
            step = min(step * 1.5, 0.2)
            value = self.sense(resistance)
        else:
            raise BenchError(f"the sense node never crossed {target:.4f} V")
        side = None
        for _ in range(30):
            (r_low, v_low), (r_high, v_high) = low, high
            resistance = r_low + (target - v_low) * (r_high - r_low) / (v_high - v_low)
            if r_high - r_low < 0.02:
                break
            value = self.sense(resistance)
            if abs(value - target) < 2e-5:
                break
            # Illinois step: halve the far end's distance when one end keeps moving, so the
            # false position does not stall on the curved flank.
            if value < target:
                low = (resistance, value)
                if side == "low":
                    high = (high[0], target + 0.5 * (high[1] - target))
                side = "low"
            else:
                high = (resistance, value)
                if side == "high":
                    low = (low[0], target + 0.5 * (low[1] - target))
                side = "high"
        else:
            raise BenchError("the trip search did not converge")
        self.last_root = resistance
        return resistance


def netlist_value(lines, name):
    for line in lines:
        if "->" in line:
            continue
        if "=" in line and line.split("=", 1)[0].strip().lower() == name:
            try:
                return float(line.split("=", 1)[1])
            except ValueError:
                raise NgspiceError(f"garbled answer: {line}")
    raise NgspiceError(f"ngspice gave no value for {name}")
