import math
import os
import sys
import time

import numpy as np
from scipy.special import erfc, erfcinv

from . import mismatch, netlist, rig
from .ngspice import NgspiceError
from .trip_wc import core_of, open_rig

# Read modes: figure suffix, pin source of the core deck, tap net of the core
MODES = (("margin_low", "vtap_lo", "tlo"), ("normal", "vtap_nom", "tnom"), ("margin_high", "vtap_hi", "thi"))

# Core nets, as the top-level probes reach them
OUT, SL, RL, VCLAMP = "xdut.out", "xdut.sl", "xdut.rl", "xdut.vclamp"
FUSE = "fuse0"

TAP_CURRENT = 100e-6       # A into a tap with every switch open, 0.1 to 0.35 V across it
SLOPE_STEP = 1e-4          # of the trip, each side, for dV/dR

# SENSE BAND
# The sense node is free for two strobe cycles (100 ns at 20 MHz) and the latch keeps its level at
# the end, so a read averages the leg currents over that window. A 100 ns boxcar has a noise
# bandwidth of 1/(2 T) = 5 MHz, which is the top of the band. Noise slower than 1 Hz is drift over a
# test session, which moves the trip as the corners do, so the band starts there. The sweep runs
# past both ends so that the edges are interpolated, not extrapolated.
READ_WINDOW = 100e-9
BAND = (1.0, 1.0 / (2 * READ_WINDOW))
SWEEP = "dec 20 0.5 10meg"

GAIN_AGREEMENT = 0.2       # .noise gain at the lowest frequency against the dV/dR of the operating points
POLY_NOISE_FLOOR = 0.2     # ladder noise against the fuse's own, rms, below which the poly units are silent
ERROR_POINTS = np.linspace(-8, 8, 33)      # distance from the trip in sigma, for the error-rate table
GUARD_RATE = 1e-9          # errors per read at the edge of the guard band

NOISE_NOTE = ("noise is an estimate from .noise at the DC trip: ngspice has no periodic noise analysis "
              "and its devices are silent in transient")
HV_NOISE_NOTE = ("the channel noise of the two on HV switches (select and tap, nfet_g5v0d10v5) is taken out of the "
                 ".noise result and replaced by 4kT/Ron from each switch's measured on-resistance, because the kit's "
                 "fully-on nfet_g5v0d10v5 gives negative or low thermal noise")
HV_SWITCH = "nfet_g5v0d10v5"

# Plain resistors of the bank in series with each on switch, whose thermal noise carries the switch's
# transfer to OUT: the trunk piece beside bit 0 and the RL strap.
SELECT_WIRE = "xdut.rsl_0"
TAP_WIRE = "xdut.rrl_strap"


class ModelError(RuntimeError):
    pass


# EQUATIONS

def reference_current(figures, mode):
    """Current of the reference leg: the tap and its switch, beside the RL shunt."""
    v_ref = figures[f"v_rl_{mode}"]
    tap = figures[f"r_tap_{mode}"] + figures[f"r_on_tap_{mode}"]
    return v_ref / tap + v_ref / figures["r_shunt_rl"]


def trip_resistance(figures, mode):
    """Fuse resistance at which the fuse leg draws exactly the mirrored reference current.

    The fuse leg sits dV above the reference leg, so its current is V_SL / (R + R_on) + V_SL / R_sh,
    and the balance M I_ref = I_fuse gives R.
    """
    v_fuse = figures[f"v_rl_{mode}"] + figures[f"dv_clamp_{mode}"]
    mirrored = figures[f"mirror_ratio_{mode}"] * reference_current(figures, mode)
    conductance = mirrored / v_fuse - 1.0 / figures["r_shunt_sl"]
    if not conductance > 0:
        raise ModelError(f"{mode}: the SL shunt alone draws more than the mirrored current, so no fuse balances it")
    return 1.0 / conductance - figures[f"r_on_select_{mode}"]


def contributions(figures, mode):
    """Trip shift of each departure from the ideal balance, in Ohm, each taken alone."""
    ideal = {
        "mirror ratio": {f"mirror_ratio_{mode}": 1.0},
        "clamp difference": {f"dv_clamp_{mode}": 0.0},
        "switch difference": {f"r_on_select_{mode}": figures[f"r_on_tap_{mode}"]},
        "shunt difference": {"r_shunt_sl": figures["r_shunt_rl"]},
    }
    trip = trip_resistance(figures, mode)
    return {name: trip - trip_resistance({**figures, **change}, mode) for name, change in ideal.items()}


def check_figures(figures, modes):
    """Every figure the balance needs, present, finite and of the right sign."""
    names = ["r_shunt_sl", "r_shunt_rl", "v_schmitt_rising"]
    for mode in modes:
        names += [f"{kind}_{mode}" for kind in
                  ("r_tap", "r_on_tap", "r_on_select", "mirror_ratio", "v_rl", "dv_clamp")]
    for name in names:
        if name not in figures:
            raise ModelError(f"block figure {name} is missing")
        value = figures[name]
        if not isinstance(value, float) or not math.isfinite(value):
            raise ModelError(f"block figure {name} is not a number: {value!r}")
        if not name.startswith("dv_") and value <= 0:
            raise ModelError(f"block figure {name} is {value:g}, and must be positive")


def band_rms(frequency, density, band=BAND):
    """RMS of a one-sided noise density (unit/sqrt(Hz)) over the band, log-log between the points."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or len(frequency) < 2:
        raise ModelError("noise spectrum needs matching frequency and density vectors")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise ModelError("noise spectrum holds a value that is not finite")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0 or np.any(density <= 0):
        raise ModelError("noise spectrum needs rising positive frequencies and positive densities")
    low, high = band
    if frequency[0] > low or frequency[-1] < high:
        raise ModelError(f"noise spectrum {frequency[0]:g} to {frequency[-1]:g} Hz does not cover {low:g} to {high:g} Hz")

    log_f, log_power = np.log(frequency), np.log(density ** 2)
    inside = (frequency > low) & (frequency < high)
    edges = np.log([low, high])
    points = np.concatenate(([edges[0]], log_f[inside], [edges[1]]))
    power = np.interp(points, log_f, log_power)

    # Each segment is a power law, S = S0 (f / f0)^k, integrated exactly.
    total = 0.0
    for (x0, y0), (x1, y1) in zip(zip(points[:-1], power[:-1]), zip(points[1:], power[1:])):
        f0, f1, s0 = math.exp(x0), math.exp(x1), math.exp(y0)
        exponent = (y1 - y0) / (x1 - x0)
        if abs(exponent + 1) < 1e-9:
            total += s0 * f0 * (x1 - x0)
        else:
            total += s0 * f0 / (exponent + 1) * ((f1 / f0) ** (exponent + 1) - 1)
    return math.sqrt(total)


def error_rate(resistance, trip, sigma):
    """Probability that one read of a fuse of this resistance returns the wrong bit, from noise alone."""
    if not sigma > 0:
        raise ModelError(f"resistance noise {sigma!r} must be positive")
    distance = abs(np.asarray(resistance, dtype=float) - trip) / sigma
    return 0.5 * erfc(distance / math.sqrt(2))


def guard_distance(sigma, rate=GUARD_RATE):
    """Distance from the trip beyond which a read errs less often than rate."""
    return sigma * math.sqrt(2) * float(erfcinv(2 * rate))


def read_spectrum(path, names):
    """Real vectors from a wrdata file written with wr_singlescale and wr_vecnames."""
    lines = open(path).read().splitlines()
    if len(lines) < 3:
        raise ModelError(f"{path}: {len(lines)} lines, too short for a spectrum")
    header = [word.lower() for word in lines[0].split()]
    rows = [line.split() for line in lines[1:]]
    if any(len(row) != len(header) for row in rows):
        raise ModelError(f"{path}: rows do not match the header")
    try:
        rows = np.array([[float(word) for word in row] for row in rows])
    except ValueError as error:
        raise ModelError(f"{path}: {error}") from error
    vectors = {}
    for name in names:
        if name.lower() not in header:
            raise ModelError(f"{path}: no column {name}")
        vectors[name] = rows[:, header.index(name.lower())]
    return rows[:, 0], vectors


# DEVICES

def sense_pieces(devices):
    """Mirror and clamp pieces of the sense stage, found by their nets, so the extracted block serves."""
    pieces = [device for device in devices
              if device.block == "fuse_sense" and device.kind == "mos" and not netlist.is_dummy(device)]

    def channel(device):
        return {device.nets[0], device.nets[2]}

    # A gate tied to its own bulk is a tie-off, not a diode.
    gates = {device.nets[1] for device in pieces if device.model.startswith("pfet")
             and device.nets[1] in channel(device) and device.nets[1] != device.nets[3]}
    if len(gates) != 1:
        raise ModelError(f"expected one diode-connected mirror gate in fuse_sense, found {sorted(gates)}")
    gate = gates.pop()
    found = {
        "diode": [device for device in pieces if device.nets[1] == gate and gate in channel(device)],
        "output": [device for device in pieces if device.nets[1] == gate and OUT in channel(device)],
        "clamp_fuse": [device for device in pieces if device.nets[1] == VCLAMP and SL in channel(device)],
        "clamp_reference": [device for device in pieces if device.nets[1] == VCLAMP and RL in channel(device)],
    }
    for name, group in found.items():
        if not group:
            raise ModelError(f"no {name.replace('_', ' ')} transistor in fuse_sense")
    return found


# DECKS

def probe_deck(core_text, title, probes):
    """The trip rig's core deck under a title of its own, with the model's probes added."""
    lines = core_text.rstrip().splitlines()
    if lines[-1].strip().lower() != ".end":
        raise ModelError("core deck does not end in .end")
    return "\n".join([f"* {title}"] + lines[1:-1] + [""] + probes + [".end", ""])


BLOCK_PROBES = [
    "* MODEL PROBES",
    "* OUT is held at a level of the bench's choosing, and each tap can take a test current.",
    f"vhold {OUT} 0 dc 0 pwl(0 0 1 0)",
] + [f"iprobe_{net} 0 xdut.{net} dc 0" for _, _, net in MODES]

NOISE_PROBES = [
    "* NOISE INPUT",
    "* A resistance step of the fuse is a current step beside it, so this source is the noise input.",
    f"inoise_fuse {FUSE} 0 dc 0 ac 1",
]


class ModelRig(rig.Rig):
    """The trip rig, with the core twice more: once with probes on the blocks, once for .noise."""

    def __init__(self, header, cells, workdir, log=None, core=rig.READ):
        super().__init__(header, cells, workdir, log=log, core=core)
        core = rig.core_deck(header, cells, self.core)
        self.add_circuit("blocks", probe_deck(core, "model blocks: core with probes", BLOCK_PROBES), "model_blocks.sp")
        self.add_circuit("noise", probe_deck(core, "model noise: core with a noise input", NOISE_PROBES), "model_noise.sp")
        self.pieces = sense_pieces(self.core_devices)
        self.supply = float(os.environ["SIGNOFF_VDD"])

    # PINS

    def pins(self, select=True, tap=None, powered=True):
        levels = {f"vsel{index}": self.supply * (select and index == 0) for index in range(self.core.bits)}
        levels.update({source: self.supply * (source == tap) for _, source, _ in MODES})
        levels.update(vpd=0.0 if powered else self.supply, vsrst=0.0, vstrobe=self.supply)
        return [f"alter {name} dc = {value:.6g}" for name, value in levels.items()]

    def currents(self, group):
        commands, names = [], []
        for index, device in enumerate(self.pieces[group]):
            commands += [f"let piece{index} = {mismatch.mos_parameter(device, 'id')}", f"print piece{index}"]
            names.append(f"piece{index}")
        values = self.session.values(commands, names)
        return sum(abs(value) for value in values.values())

    # BLOCKS

    def schmitt_rising(self):
        """Rising threshold of the Schmitt as wired to OUT, from slow ramps of OUT in a read."""
        self.select("blocks")
        self.session.run(self.pins(tap="vtap_nom"))
        half = 0.5 * self.supply
        level = self._ramp_out([0, 0, rig.RAMP_TIME, self.supply], rig.RAMP_TIME, half)
        window = [0, 0, rig.FINE_LEAD, level - rig.FINE_WINDOW, rig.FINE_LEAD + rig.FINE_TIME, level + rig.FINE_WINDOW]
        fine = self._ramp_out(window, rig.FINE_LEAD + rig.FINE_TIME, half)
        if abs(fine - level) > 0.8 * rig.FINE_WINDOW:
            raise ModelError(f"Schmitt threshold {fine:.4f} V strays from its coarse {level:.4f} V")
        return fine

    def _ramp_out(self, points, stop, half):
        pwl = " ".join(f"{value:.9g}" for value in points)
        values = self.session.values(
            ["destroy all", f"alter @vhold[pwl] = [ {pwl} ]", f"tran {rig.RAMP_STEP:g} {stop:.9g} 0 {rig.RAMP_STEP:g}",
             f"meas tran rising find v({OUT}) when v(xdut.out_n)={half:.6g} fall=1"], ["rising"])
        return values["rising"]

    def ladder(self):
        """Each tap against VSS with every switch open and the analog path powered down."""
        self.select("blocks")
        self.session.run(self.pins(select=False, powered=False) + ["alter vhold dc = 0"])
        taps = {}
        for mode, _, net in MODES:
            values = self.session.values(
                [f"alter iprobe_{net} dc = {TAP_CURRENT:.6g}", "destroy all", "op", f"print v(xdut.{net})",
                 f"alter iprobe_{net} dc = 0"], [f"v(xdut.{net})"])
            taps[f"r_tap_{mode}"] = values[f"v(xdut.{net})"] / TAP_CURRENT
        return taps

    def shunts(self, threshold):
        """Each leg against VSS with its switches open: the leg's voltage over its clamp's current."""
        self.select("blocks")
        self.session.run(self.pins(select=False) + [f"alter vhold dc = {threshold:.6g}", "destroy all", "op"])
        values = self.session.values([f"print v({SL})", f"print v({RL})"], [f"v({SL})", f"v({RL})"])
        return {"r_shunt_sl": values[f"v({SL})"] / self.currents("clamp_fuse"),
                "r_shunt_rl": values[f"v({RL})"] / self.currents("clamp_reference")}

    def trip_state(self, mode, source, net, fuse, threshold, tap):
        """The legs with OUT held at the Schmitt threshold and the fuse at a trial resistance."""
        self.select("blocks")
        nodes = [f"v({SL})", f"v({RL})", f"v({FUSE})", f"v(xdut.{net})"]
        self.session.run(self.pins(tap=source) + [f"alter vhold dc = {threshold:.6g}", f"alter rfuse0 = {fuse:.9g}",
                                                  "destroy all", "op"])
        values = self.session.values([f"print {node}" for node in nodes], nodes)
        v_sl, v_rl, v_fuse, v_tap = (values[node] for node in nodes)
        fuse_current, tap_current = v_fuse / fuse, v_tap / tap
        return {
            f"mirror_ratio_{mode}": self.currents("output") / self.currents("diode"),
            f"v_rl_{mode}": v_rl,
            f"dv_clamp_{mode}": v_sl - v_rl,
            f"r_on_select_{mode}": (v_sl - v_fuse) / fuse_current,
            f"r_on_tap_{mode}": (v_rl - v_tap) / tap_current,
        }

    # TRANSISTORS

    def transistor_trip(self, source, operating, start):
        """The rig's own root search on the sense node, with the mode's tap selected."""
        self.select_tap(source)
        return self.trip(operating, np.zeros(len(self.variables)), start=start)

    def slope(self, source, trip):
        """dV/dR of the sense node, central difference about the trip."""
        self.select_tap(source)
        step = SLOPE_STEP * trip
        return (self.sense(trip + step) - self.sense(trip - step)) / (2 * step)

    # NOISE

    def noise(self, mode, source, trip, slope):
        """Output noise of OUT at the trip over the sense band, referred to the fuse through dV/dR."""
        self.select("noise")
        path = os.path.join(self.workdir, f"model_noise_{mode}.txt")
        if os.path.exists(path):
            os.remove(path)
        ladder = [device for device in self.core_devices
                  if device.block == "fuse_ladder" and device.kind == "res" and not netlist.is_dummy(device)]
        parts = [poly_vector(device, part) for device in ladder for part in ("rbody", "rhead")]
        fuse_vector = f"onoise_total_r{FUSE}"
        switches = self.on_switches({name: net for name, _, net in MODES}[mode])
        probes = list(dict.fromkeys([f"v({FUSE})"] + (switch_probes(switches) if switches else [])))
        self.session.run(self.pins(tap=source) + [f"alter rfuse0 = {trip:.9g}", "destroy all", "op"])
        operating = self.session.values([f"print {probe}" for probe in probes], probes)
        lines = self.session.run([f"noise v({OUT}) inoise_fuse {SWEEP} 1"])
        if not any("using sparse" in line.lower() for line in lines):
            raise ModelError(".noise did not run on the sparse solver, and KLU gives wrong noise")
        totals = self.session.values([f"print {name}" for name in [fuse_vector] + parts], [fuse_vector] + parts)
        extra = [name for switch in switches for name in (switch["channel"], switch["wire"])]
        self.session.run(["setplot previous", "set wr_singlescale", "set wr_vecnames",
                          f"wrdata {path} onoise_spectrum inoise_spectrum {' '.join(extra)}"])
        frequency, spectra = read_spectrum(path, ["onoise_spectrum", "inoise_spectrum"] + extra)
        result = {}
        if switches:
            ohms = switch_ohms(switches, operating, trip, self.tap_ohms[switches[1]["tap"]])
            result[f"v_noise_kit_{mode}"] = band_rms(frequency, spectra["onoise_spectrum"])
            spectra["onoise_spectrum"] = replace_switch_noise(spectra["onoise_spectrum"], [
                (spectra[switch["channel"]], spectra[switch["wire"]], ohms[switch["wire"]], ohms[switch["channel"]])
                for switch in switches])
            result.update({f"r_on_noise_{switch['name']}_{mode}": ohms[switch["channel"]] for switch in switches})

        try:
            poly_ratio = poly_noise_ratio([totals[name] for name in parts], totals[fuse_vector])
        except ModelError as error:
            raise ModelError(f"{mode}: {error}") from error
        noise_slope = slope_from_noise(spectra["onoise_spectrum"][0], spectra["inoise_spectrum"][0],
                                       operating[f"v({FUSE})"], trip)
        if abs(noise_slope / slope - 1) > GAIN_AGREEMENT:
            raise ModelError(f"{mode}: .noise gives dV/dR {noise_slope:.4g} V/Ohm at its lowest frequency, against "
                             f"{slope:.4g} from the operating points, so the noise run is not at the trip")

        v_noise = band_rms(frequency, spectra["onoise_spectrum"])
        result.update({f"v_noise_{mode}": v_noise, f"sigma_r_{mode}": v_noise / slope,
                       f"poly_noise_{mode}": poly_ratio, f"slope_noise_{mode}": noise_slope})
        return result

    def on_switches(self, tap_net):
        """The on HV switches of the legs, found by their channel nets, with the plain wire beside each."""
        wanted = {"select": ({FUSE, "xdut.sl_0"}, SELECT_WIRE), "tap": ({f"xdut.{tap_net}", "xdut.rl_tap"}, TAP_WIRE)}
        hv = [device for device in self.core_devices if device.kind == "mos" and device.model == HV_SWITCH]
        if not hv:
            return []
        found = []
        for name, (channel, wire) in wanted.items():
            devices = [device for device in hv if {device.nets[0], device.nets[2]} == channel]
            if len(devices) != 1:
                raise ModelError(f"expected one {HV_SWITCH} {name} switch between {' and '.join(sorted(channel))}, "
                                 f"found {len(devices)}")
            found.append({"name": name, "channel": switch_vector(devices[0]), "wire": f"onoise_r.{wire}",
                          "element": wire})
        found[0]["upper"], found[0]["lower"] = "xdut.sl_0", FUSE
        found[1]["upper"], found[1]["lower"], found[1]["tap"] = "xdut.rl_tap", f"xdut.{tap_net}", f"xdut.{tap_net}"
        return found


def switch_probes(switches):
    nodes = [f"v({switch[end]})" for switch in switches for end in ("upper", "lower")]
    return sorted(set(nodes)) + [f"@r.{switch['element']}[resistance]" for switch in switches]


def switch_ohms(switches, operating, trip, tap_ohms):
    """On-resistance of each switch at the noise run's operating point, and the resistance of each wire.

    The select switch carries the fuse current, and the tap switch the current of the ladder below its
    tap, whose resistance the ladder figure gives at this corner.
    """
    select, tap = switches
    ohms = {switch["wire"]: operating[f"@r.{switch['element']}[resistance]"] for switch in switches}
    currents = {"select": operating[f"v({FUSE})"] / trip, "tap": operating[f"v({tap['lower']})"] / tap_ohms}
    for switch in (select, tap):
        drop = operating[f"v({switch['upper']})"] - operating[f"v({switch['lower']})"]
        ohms[switch["channel"]] = drop / currents[switch["name"]]
    return ohms


def poly_noise_ratio(ladder, fuse):
    """Ladder noise at OUT over the fuse's own, rms.

    The ladder's units carry the reference current beside a fuse of about the same resistance, so
    their thermal noise must be of the order of the fuse's. Silent poly units would pass every other
    check and understate the estimate.
    """
    ladder = math.sqrt(sum(value ** 2 for value in ladder))
    ratio = ladder / fuse if fuse > 0 else 0.0
    if not ratio >= POLY_NOISE_FLOOR:
        raise ModelError(f"the ladder's poly units give {ladder:.3g} V rms at OUT against the fuse's {fuse:.3g} V, "
                         "so the poly resistors are silent in .noise")
    return ratio


def slope_from_noise(output, referred, v_fuse, trip):
    """dV/dR implied by the .noise gain from the current source beside the fuse to OUT.

    A fuse held at v_fuse that grows by dR draws v_fuse dR / R^2 less, which the source stands in for.
    """
    return output / referred * v_fuse / trip ** 2


def replace_switch_noise(output, switches):
    """Output noise density with the channel noise of each on switch replaced by 4kT/Ron.

    Each switch is (channel, wire, wire_ohms, switch_ohms): the density at OUT of the switch's own
    channel noise as .noise gave it, and that of a plain resistor in series with the switch. A series
    resistor carries the same transfer to OUT as the switch, so its noise scaled by switch_ohms over
    wire_ohms is the switch's thermal noise at its measured on-resistance.
    """
    power = np.asarray(output, dtype=float) ** 2
    for channel, wire, wire_ohms, switch_ohms in switches:
        channel, wire = np.asarray(channel, dtype=float), np.asarray(wire, dtype=float)
        if channel.shape != power.shape or wire.shape != power.shape:
            raise ModelError("switch noise spectra do not match the output spectrum")
        if not (np.all(np.isfinite(channel)) and np.all(np.isfinite(wire))):
            raise ModelError("a switch or wire noise spectrum is not finite, so the switch's noise can't be taken out")
        if not (wire_ohms > 0 and switch_ohms > 0):
            raise ModelError(f"switch {switch_ohms!r} Ohm and wire {wire_ohms!r} Ohm must both be positive")
        power = power - channel ** 2 + wire ** 2 * switch_ohms / wire_ohms
    if np.any(power <= 0):
        raise ModelError("the output noise is not positive once the switch noise is replaced")
    return np.sqrt(power)


def switch_vector(device):
    return f"onoise.m.{device.path}.m{netlist.KIT_PREFIX}{device.model}.id"


def poly_vector(device, part):
    inner = "x0." if netlist.RESISTOR_MODEL.match(device.model).group(1) else ""
    return f"onoise_total_r.{device.path}.{inner}{part}"


# BENCH

def measure(bench, operating):
    """Block figures at the corner, the model trip and the transistor trip of each mode."""
    figures = {"v_schmitt_rising": bench.schmitt_rising()}
    threshold = figures["v_schmitt_rising"]
    figures.update(bench.ladder())
    bench.tap_ohms = {f"xdut.{net}": figures[f"r_tap_{mode}"] for mode, _, net in MODES}
    figures.update(bench.shunts(threshold))

    # The legs are measured once, at the design point where the fuse equals its tap, and the balance
    # is solved from there. Measuring again at each solution would only converge on the transistor
    # trip, so the model would no longer predict anything.
    model = {}
    for mode, source, net in MODES:
        tap = figures[f"r_tap_{mode}"]
        figures.update(bench.trip_state(mode, source, net, tap, threshold, tap))
        check_figures(figures, [mode])
        model[mode] = trip_resistance(figures, mode)
    transistors = {mode: bench.transistor_trip(source, operating, model[mode]) for mode, source, _ in MODES}
    return figures, model, transistors


def report(figures, model, transistors, noise):
    print("* units Ohm and V, except dv_clamp in mV, slope in mV/Ohm, v_noise in uV rms and trip_error in %")
    print("* block figures as wired in the core (transistors)")
    print(f"v_schmitt_rising = {figures['v_schmitt_rising']:.6g}")
    print(f"r_shunt_sl = {figures['r_shunt_sl']:.6g}")
    print(f"r_shunt_rl = {figures['r_shunt_rl']:.6g}")
    for mode, _, _ in MODES:
        for name in ("r_tap", "r_on_tap", "r_on_select", "mirror_ratio", "v_rl"):
            print(f"{name}_{mode} = {figures[f'{name}_{mode}']:.6g}")
        print(f"dv_clamp_{mode} = {1e3 * figures[f'dv_clamp_{mode}']:.6g}")

    print("* trip in Ohm: model from the block figures, transistors from the rig's root search")
    for mode, _, _ in MODES:
        error = 100 * abs(model[mode] - transistors[mode]) / transistors[mode]
        print(f"r_model_{mode} = {model[mode]:.6g}")
        print(f"r_transistor_{mode} = {transistors[mode]:.6g}")
        print(f"trip_error_{mode} = {error:.4g}")
        print(f"trip_error = {error:.4g}")
        shifts = ", ".join(f"{name} {shift:+.2f}" for name, shift in contributions(figures, mode).items())
        print(f"* {mode}: trip shift in Ohm from {shifts}")

    print(f"* {NOISE_NOTE}")
    replaced = sorted(name for name in noise if name.startswith("r_on_noise_"))
    if replaced:
        print(f"* {HV_NOISE_NOTE}")
        for name in replaced:
            print(f"{name} = {noise[name]:.6g}")
        print("* noise of OUT with the kit's own switch noise, uV rms")
        for mode, _, _ in MODES:
            print(f"v_noise_kit_{mode} = {1e6 * noise[f'v_noise_kit_{mode}']:.6g}")
    print(f"* noise of OUT from {BAND[0]:g} Hz to {BAND[1] / 1e6:g} MHz, referred to the fuse through dV/dR")
    for mode, _, _ in MODES:
        sigma = noise[f"sigma_r_{mode}"]
        print(f"slope_{mode} = {1e3 * noise[f'slope_{mode}']:.6g}")
        print(f"slope_noise_{mode} = {1e3 * noise[f'slope_noise_{mode}']:.6g}")
        print(f"v_noise_{mode} = {1e6 * noise[f'v_noise_{mode}']:.6g}")
        print(f"poly_noise_{mode} = {noise[f'poly_noise_{mode}']:.4g}")
        print(f"sigma_r_{mode} = {sigma:.4g}")
        print(f"r_guard_{mode} = {guard_distance(sigma):.4g}")
    print("* error rate per read from noise, centred on the model trip: mode, fuse resistance in Ohm, rate")
    for mode, _, _ in MODES:
        sigma = noise[f"sigma_r_{mode}"]
        resistances = model[mode] + ERROR_POINTS * sigma
        for resistance, rate in zip(resistances, error_rate(resistances, model[mode], sigma)):
            print(f"* rate {mode} {resistance:.6f} {rate:.4e}")


def run_bench(core=rig.READ):
    began = time.time()
    with open_rig(ModelRig, core=core) as (env, bench):
        operating = (float(env["temp"]), float(env["vdd"]))
        bench.build_variables(include_core=False)
        figures, model, transistors = measure(bench, operating)
        noise = {}
        for mode, source, _ in MODES:
            slope = bench.slope(source, transistors[mode])
            if not slope > 0:
                raise ModelError(f"{mode}: the sense node falls with the fuse resistance ({slope:g} V/Ohm)")
            noise[f"slope_{mode}"] = slope
            noise.update(bench.noise(mode, source, transistors[mode], slope))
    report(figures, model, transistors, noise)
    print(f"* {env['corner']}: {time.time() - began:.0f} s")


def main():
    try:
        run_bench(core_of(sys.argv[1:]))
    except (ModelError, rig.BenchError, NgspiceError, netlist.NetlistError, OSError, KeyError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
