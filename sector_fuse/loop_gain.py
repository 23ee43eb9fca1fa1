import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import rig
from .netlist import logical_lines, read_text
from .trip_wc import core_of

ROOT = Path(__file__).resolve().parent.parent
CORE = Path(rig.READ.path)
VCLAMP_NET = 'vclamp'        # core net, as the flat extraction keeps it
SWEEP = 'dec 40 1 10g'

# Read states of the core in which both loops are probed: (name, fuse 0 in Ohm, SRST high)
STATES = [('reset', 500, True), ('read_500', 500, False), ('read_5k', 5000, False)]


# NETLIST

def subcircuits(text):
    """Every .subckt of a netlist: name -> (ports, element lines)."""
    cells, name = {}, None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == '.subckt':
            if name is not None:
                raise ValueError(f'.subckt {words[1]} inside {name}')
            name, ports, body = words[1], words[2:], []
        elif keyword == '.ends':
            if name is None:
                raise ValueError('.ends with no .subckt')
            cells[name] = (ports, body)
            name = None
        elif name is not None:
            body.append(line)
    if name is not None:
        raise ValueError(f'.subckt {name} has no .ends')
    return cells


def element(line):
    """(name, nodes, model) of an X or C line; quoted expressions are skipped."""
    words = re.sub(r"'[^']*'", "''", line).split()
    plain = [w for w in words if '=' not in w]
    if words[0][0].lower() == 'c':
        return words[0], plain[1:3], 'capacitor'
    return words[0], plain[1:-1], plain[-1]


def devices(body):
    """MOS and poly units of a subcircuit body, with their nets in lower case."""
    found = []
    for line in body:
        name, nodes, model = element(line)
        nodes = [node.lower() for node in nodes]
        if 'fet' in model and len(nodes) == 4:
            kind = 'nmos' if 'nfet' in model else 'pmos'
            length = re.search(r"(?i)\sl\s*=\s*([^\s']+)", re.sub(r"'[^']*'", "''", line))
            found.append(dict(name=name, kind=kind, d=nodes[0], g=nodes[1], s=nodes[2], b=nodes[3], line=line,
                              model=model.lower(), l=length.group(1).lower() if length else ''))
        elif 'res_' in model and len(nodes) == 3:
            found.append(dict(name=name, kind='res', a=nodes[0], b=nodes[1], line=line))
    return found


def resistive_links(parts, ports):
    """Pairs of nets joined by poly alone: one unit, or a string of units in series or in parallel.

    A net inside a string touches exactly two units and nothing else, not a port nor any MOS terminal.
    """
    units = [p for p in parts if p['kind'] == 'res' and p['a'] != p['b']]
    touches, held = {}, {port.lower() for port in ports}
    for unit in units:
        for net in (unit['a'], unit['b']):
            touches[net] = touches.get(net, 0) + 1
    for part in parts:
        if part['kind'] != 'res':
            held.update((part['d'], part['g'], part['s'], part['b']))

    def inner(net):
        return touches[net] == 2 and net not in held

    links, seen = set(), set()
    for unit in units:
        if unit['name'] in seen:
            continue
        nets, frontier = set(), [unit]
        seen.add(unit['name'])
        while frontier:
            current = frontier.pop()
            for net in (current['a'], current['b']):
                nets.add(net)
                if not inner(net):
                    continue
                for other in units:
                    if other['name'] not in seen and net in (other['a'], other['b']):
                        seen.add(other['name'])
                        frontier.append(other)
        ends = sorted(net for net in nets if not inner(net))
        links.update(frozenset((first, second)) for i, first in enumerate(ends) for second in ends[i + 1:])
    return links


def only(candidates, what):
    """One transistor, whose fingers (pieces of one model and length on the same nets) may come as separate devices."""
    transistors = {}
    for candidate in candidates:
        key = (candidate['model'], candidate['l'], candidate['g'], frozenset((candidate['d'], candidate['s'])))
        transistors.setdefault(key, []).append(candidate)
    if len(transistors) != 1:
        raise ValueError(f'{len(transistors)} candidates for {what}, expected exactly one')
    fingers = next(iter(transistors.values()))
    return dict(fingers[0], fingers=[finger['name'] for finger in fingers])


def port(ports, name):
    found = [p for p in ports if p.lower() == name.lower()]
    if not found:
        raise ValueError(f'no port {name} among {" ".join(ports)}')
    return found[0]


def find_loops(ports, body, vclamp=None):
    """The replica of the VCLAMP regulator and the degenerated NMOS of the beta multiplier, by connectivity.

    vclamp names the VCLAMP net where it is no port, as in the flat core.
    """
    vss = port(ports, 'VSS').lower()
    vclamp = (vclamp or port(ports, 'VCLAMP')).lower()
    parts = devices(body)
    nmos = [p for p in parts if p['kind'] == 'nmos' and not p['d'] == p['g'] == p['s']]
    resistors = resistive_links(parts, ports)

    # Replica: NMOS from VCLAMP to VSS whose gate hangs on a resistor from VCLAMP.
    replica = only([m for m in nmos if {m['d'], m['s']} == {vclamp, vss}
                    and m['g'] != vclamp and frozenset((m['g'], vclamp)) in resistors],
                   'the VCLAMP replica')

    # Beta multiplier: NMOS over a resistor to VSS, gate on a diode-connected NMOS to VSS.
    # An extracted finger may list its source first, so both ends of the channel are tried.
    diodes = {m['g'] for m in nmos if {m['d'], m['s']} == {m['g'], vss}}
    degenerated = only([m for m in nmos if m['g'] in diodes and vss not in (m['d'], m['s'])
                        and any(frozenset((end, vss)) in resistors for end in (m['d'], m['s']))],
                       'the beta multiplier NMOS')
    return {'vclamp': replica, 'beta': degenerated}


def broken_cell(name, ports, body, loops):
    """A copy of the cell with each loop cut at one MOS gate and a Tian probe placed in the cut.

    Each probe is a series voltage source from the driving node (x) to the cut gate (y) and a current
    source into x. Both are zero at DC, so the operating point stays that of the closed loop.
    """
    vss = port(ports, 'VSS')
    lines = [f'.subckt {name} ' + ' '.join(ports)]
    cut = {finger: key for key, loop in loops.items() for finger in loop.get('fingers', [loop['name']])}
    probed = set()
    for line in body:
        device = element(line)[0]
        if device in cut:
            key = cut[device]
            words = line.split(None, 5)
            driving = words[2]
            words[2] = f'loop_{key}_in'
            lines.append(' '.join(words))
            if key not in probed:
                lines.append(f'vloop_{key} {driving} loop_{key}_in dc 0 ac 0')
                lines.append(f'iloop_{key} {vss} {driving} dc 0 ac 0')
                probed.add(key)
        else:
            lines.append(line)
    lines.append(f'.ends {name}')
    return '\n'.join(lines), {key: loop['g'] for key, loop in loops.items()}


# MEASUREMENT

def return_ratio(v_driving, v_cut, i_probe):
    """Loop gain T from the two injections of a Tian probe.

    v_driving and v_cut are the node voltages on both sides of the series source under voltage injection,
    i_probe the current through the series source (from x to y) under a unit current into x.
    """
    voltage_ratio = -v_driving / v_cut
    current_ratio = (1 - i_probe) / i_probe
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def check_response(frequency, gain):
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != gain.shape or len(frequency) < 10:
        raise ValueError('loop response needs matching frequency and gain vectors of 10 points or more')
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(gain))):
        raise ValueError('loop response holds a value that is not finite')
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise ValueError('frequencies must be positive and rising')
    if np.any(gain == 0):
        raise ValueError('loop gain is exactly zero at some frequency')
    return frequency, gain


def unity_crossings(frequency, gain):
    """(frequency, phase margin in degrees) of every crossing of |T| = 1, for a loop negative at DC."""
    frequency, gain = check_response(frequency, gain)
    if gain[0].real <= 0:
        raise ValueError('loop is not negative feedback at the lowest frequency, so it has no phase margin')
    phase = np.degrees(np.unwrap(np.angle(gain)))
    phase -= 360 * np.round(phase[0] / 360)
    level = np.log(np.abs(gain))
    log_f = np.log10(frequency)
    crossings = []
    above = level >= 0
    for i in np.nonzero(above[:-1] != above[1:])[0]:
        t = level[i] / (level[i] - level[i + 1])
        crossings.append((10 ** (log_f[i] + t * (log_f[i + 1] - log_f[i])),
                          180 + phase[i] + t * (phase[i + 1] - phase[i])))
    return crossings


def phase_margin(frequency, gain):
    """Smallest phase margin over all unity crossings and its frequency, or None where |T| stays below 1."""
    crossings = unity_crossings(frequency, gain)
    if not crossings:
        return None
    return min(crossings, key=lambda crossing: crossing[1])


def peak_gain(frequency, gain):
    frequency, gain = check_response(frequency, gain)
    return float(np.max(np.abs(gain)))


def read_columns(path, names):
    """Complex vectors from a wrdata file written with wr_singlescale and wr_vecnames."""
    lines = Path(path).read_text().splitlines()
    if len(lines) < 11:
        raise ValueError(f'{path}: {len(lines)} lines, too short for a sweep')
    header = lines[0].split()
    rows = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    if rows.ndim != 2 or rows.shape[1] != len(header):
        raise ValueError(f'{path}: rows do not match the header')
    vectors = {}
    for name in names:
        columns = [i for i, word in enumerate(header) if word.lower() == name.lower()]
        if not columns:
            raise ValueError(f'{path}: no column {name}')
        i = columns[0]
        vectors[name] = rows[:, i] + 1j * rows[:, i + 1]
    return rows[:, 0], vectors


# DECK

def deck(header, netlist, copy, bias_instance, driving, vdd, core=rig.READ):
    """The AC deck. copy is the bias cut open, put into the core's schematic in place of bias_instance's
    cell, or with bias_instance None the whole flat core cut open, which the deck then instantiates."""
    schematic = []
    if bias_instance is not None:
        for line in Path(core.path).read_text().splitlines():
            words = line.split()
            if words and words[0].lower() == bias_instance.lower():
                line = line.rsplit(None, 1)[0] + ' fuse_bias_loop'
            schematic.append(line)

    # Bit 0 is read against the normal tap. On the bank it is the farthest bit from the SL feed.
    pins = {f'SEL{i}': int(i == 0) for i in range(core.bits)}
    pins.update({'TAP_LO': 0, 'TAP_NOM': 1, 'TAP_HI': 0, 'PD': 0, 'SRST': 1, 'STROBE': 1})
    prefix = probe_prefix(bias_instance)
    text = ['* loop: loop gain of the VCLAMP regulator and of the beta multiplier, Tian probes',
            f'.include {header}', f'.include {netlist}', copy, *schematic, '',
            '* SUPPLY AND PINS',
            '* The pins are static in an AC run: each is a logic level behind 1 kOhm.',
            f'vdda vdda 0 {vdd}']
    if core.supplies:
        text.append(core.supplies)
    for pin, level in pins.items():
        text.append(f'vl_{pin.lower()} l_{pin.lower()} 0 {level * vdd}')
        text.append(f'rl_{pin.lower()} l_{pin.lower()} {pin} 1k')
    text += ['', '* FUSES']
    for i in range(core.bits):
        text.append(f'rfuse{i} FUSE{i} 0 500')
        text.append(f'cf{i} FUSE{i} 0 50f')
    cell = core.cell if bias_instance is not None else flat_copy(core)
    fuses = ' '.join(['xdut vdda 0', *core.before_fuses] + [f'FUSE{i}' for i in range(core.bits)])
    selects = ' '.join(['+'] + [f'SEL{i}' for i in range(core.bits)] + list(core.after_selects))
    text += ['', '* CORE', *rig.wrap(fuses), *rig.wrap(selects),
             f'+ TAP_LO TAP_NOM TAP_HI PD SRST STROBE DOUT {cell}',
             'cl_dout DOUT 0 20f', '',
             '.control', 'set wr_singlescale', 'set wr_vecnames']
    for state, fuse, reset in STATES:
        text.append(f'alter rfuse0 = {fuse}')
        text.append(f'alter vl_srst dc = {vdd if reset else 0}')
        for key in ('vclamp', 'beta'):
            source = f'v.{prefix}.vloop_{key}'
            current = f'i.{prefix}.iloop_{key}'
            text += [f'alter @{source}[acmag] = 1', f'ac {SWEEP}',
                     f'wrdata {state}_{key}_v.txt v({prefix}.{driving[key]}) v({prefix}.loop_{key}_in)',
                     f'alter @{source}[acmag] = 0', f'alter @{current}[acmag] = 1', f'ac {SWEEP}',
                     f'wrdata {state}_{key}_i.txt i({source})',
                     f'alter @{current}[acmag] = 0']
    text += ['quit', '.endc', '.end', '']
    return '\n'.join(text)


def flat_copy(core):
    return f'{core.cell}_loop'


def probe_prefix(bias_instance):
    return 'xdut' if bias_instance is None else f'xdut.{bias_instance}'.lower()


def bias_instance(core=rig.READ):
    for line in logical_lines(Path(core.path).read_text()):
        words = line.split()
        if words[0][0].lower() == 'x' and words[-1] == 'fuse_bias':
            return words[0]
    raise ValueError(f'{core.path}: no instance of fuse_bias')


def report(key, state, frequency, gain):
    """Prints the figures of one loop in one state."""
    peak = peak_gain(frequency, gain)
    print(f'peak_gain_{key} = {peak:.4g}')
    if peak < 1:
        print(f'{key} {state}: loop gain {gain[0].real:.3f} at {frequency[0]:g} Hz and {peak:.3f} at its peak, '
              'below 1 at every frequency, so the loop has no phase margin')
        return
    if gain[0].real <= 0:
        print(f'{key} {state}: positive feedback with a loop gain of {peak:.3f} at its peak, so no phase margin')
        return
    ugf, margin = phase_margin(frequency, gain)
    print(f'phase_margin_{key} = {margin:.2f}')
    print(f'ugf_{key} = {ugf / 1e6:.4g}')
    print(f'{key} {state}: dc gain {abs(gain[0]):.3g}, unity gain at {ugf / 1e6:.3g} MHz, '
          f'phase margin {margin:.1f} deg')


def cut_loops(cells, core=rig.READ):
    """The circuit cut open at both loops, the driving node of each cut, and the bias instance it replaces.

    Where the cells hold the core drawn and extracted as one flat cell, the cut is made in a copy of
    the whole core, on the nets that keep the schematic's names (xbias/cg is extracted as xbias_cg),
    and there is no instance to replace.
    """
    by_name = {name.lower(): name for name in cells}
    if core.cell in by_name:
        ports, body = cells[by_name[core.cell]]
        copy, driving = broken_cell(flat_copy(core), ports, body, find_loops(ports, body, VCLAMP_NET))
        return copy, driving, None
    if 'fuse_bias' not in by_name:
        raise ValueError(f'the cells define neither {core.cell} nor fuse_bias')
    ports, body = cells[by_name['fuse_bias']]
    copy, driving = broken_cell('fuse_bias_loop', ports, body, find_loops(ports, body))
    return copy, driving, bias_instance(core)


def main(core=rig.READ):
    header = os.environ['SIGNOFF_HEADER']
    netlist = os.environ['SIGNOFF_NETLIST']
    work = Path(os.environ['SIGNOFF_DIR'])
    vdd = float(os.environ['SIGNOFF_VDD'])

    copy, driving, instance = cut_loops(subcircuits(read_text(netlist)), core)
    (work / 'loop.spice').write_text(deck(header, netlist, copy, instance, driving, vdd, core))
    (work / '.spiceinit').write_text('set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n')
    for old in work.glob('*_[vi].txt'):
        old.unlink()

    with open(work / 'ngspice.log', 'w') as log:
        result = subprocess.run(['ngspice', '-b', 'loop.spice'], cwd=work, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise RuntimeError(f'ngspice exited with {result.returncode}, see {work / "ngspice.log"}')
    if re.search(r'^\s*error', (work / 'ngspice.log').read_text(), re.IGNORECASE | re.MULTILINE):
        raise RuntimeError(f'ngspice reported an error, see {work / "ngspice.log"}')

    prefix = probe_prefix(instance)
    for state, _, _ in STATES:
        for key in ('vclamp', 'beta'):
            driven_name = f'v({prefix}.{driving[key].lower()})'
            cut_name = f'v({prefix}.loop_{key}_in)'
            probe_name = f'i(v.{prefix}.vloop_{key})'
            frequency, voltages = read_columns(work / f'{state}_{key}_v.txt', [driven_name, cut_name])
            frequency_i, currents = read_columns(work / f'{state}_{key}_i.txt', [probe_name])
            if not np.array_equal(frequency, frequency_i):
                raise ValueError(f'{state} {key}: the two injections were swept at different frequencies')
            gain = return_ratio(voltages[driven_name], voltages[cut_name], currents[probe_name])
            report(key, state, frequency, gain)


if __name__ == '__main__':
    try:
        main(core_of(sys.argv[1:]))
    except (OSError, KeyError, ValueError, RuntimeError) as error:
        print(f'loop_gain: {error}', file=sys.stderr)
        sys.exit(1)
