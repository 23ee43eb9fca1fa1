"""Types out the schematics and symbols of fuse_sense, fuse_ladder and fuse_switch beside this file."""

import pathlib

OUT = pathlib.Path(__file__).resolve().parent
HEAD = 'v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n'
GEOM = """ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0"""


def mos(kind, name, x, y, w, l, nf, d, g, s, b):
    lines = [f'C {{sky130_fd_pr/{kind}.sym}} {x} {y} 0 0 {{name={name}\nL={l}\nW={w}\nnf={nf}\nmult=1\n{GEOM}\nmodel={kind}\nspiceprefix=X\n}}']
    dy = -30 if kind.startswith('nfet') else 30
    lines.append(label(x + 20, y + dy, d))
    lines.append(label(x - 20, y, g, left=True))
    lines.append(label(x + 20, y - dy, s))
    lines.append(label(x + 20, y, b))
    return lines


count = {'n': 0}


def label(x, y, net, left=False, sym='lab_pin'):
    count['n'] += 1
    rot = '0 0' if left else '2 0'
    return f'C {{{sym}.sym}} {x} {y} {rot} {{name=l{count["n"]} sig_type=std_logic lab={net}}}'


def port(x, y, net, sym):
    count['n'] += 1
    return f'C {{{sym}.sym}} {x} {y} 0 0 {{name=p{count["n"]} lab={net}}}'


def text(x, y, s):
    return f'T {{{s}}} {x} {y} 0 0 0.25 0.25 {{}}'


def cap(name, x, y, value, p, m):
    return [f'C {{capa.sym}} {x} {y} 0 0 {{name={name}\nm=1\nvalue={value}\nfootprint=1206\ndevice="ceramic capacitor"}}',
            label(x, y - 30, p), label(x, y + 30, m)]


def res(name, x, y, length, p, m):
    return [f'C {{sky130_fd_pr/res_high_po_2p85.sym}} {x} {y} 0 0 {{name={name}\nL={length}\nmodel=res_high_po_2p85\nspiceprefix=X\nmult=1}}',
            label(x, y - 30, p), label(x, y + 30, m), label(x - 20, y, 'VSS', left=True)]


def sense():
    count['n'] = 0
    body = []
    for i, (net, sym) in enumerate([('VDD', 'iopin'), ('VSS', 'iopin'), ('VCLAMP', 'ipin'), ('SL', 'iopin'),
                                    ('RL', 'iopin'), ('SRST', 'ipin'), ('PD', 'ipin'), ('PDB', 'ipin'),
                                    ('OUT', 'opin')]):
        body.append(port(-400, -400 + 40 * i, net, sym))

    body += mos('pfet_01v8_lvt', 'M1', 0, -250, 80, 3, 8, 'MG', 'MG', 'VDD', 'VDD')
    body.append(text(60, -330, 'W 80 L 3: 240 um2, 0.44 V overdrive at tt, long L keeps the drain-difference error near 1%'))
    body += mos('pfet_01v8_lvt', 'M2', 400, -250, 80, 3, 8, 'OUT', 'MG', 'VDD', 'VDD')
    body.append(text(460, -330, 'matched to M1, 2x2 common centroid with end dummies'))

    body += mos('nfet_01v8', 'M3', 0, 0, 40, 1, 8, 'MG', 'VCLAMP', 'RL', 'VSS')
    body.append(text(60, 40, 'W 40 L 1 nf 8: fixed, replicated in the bias'))
    body += mos('nfet_01v8', 'M4', 400, 0, 40, 1, 8, 'OUT', 'VCLAMP', 'SL', 'VSS')
    body.append(text(460, 40, 'matched to M3, 2x2 common centroid'))

    body += mos('nfet_01v8', 'M5', 800, 0, 8, 0.15, 4, 'OUT', 'SRST', 'VSS', 'VSS')
    body.append(text(860, 40, 'W 8: OUT near 50 mV against the margin-low mirror current'))
    body += mos('nfet_01v8', 'M6', 1100, 0, 1, 0.15, 1, 'OUT', 'PD', 'VSS', 'VSS')
    body.append(text(1160, 40, 'minimum: mirror is off in power-down'))
    body += mos('pfet_01v8', 'M7', 800, -250, 2, 0.35, 1, 'MG', 'PDB', 'VDD', 'VDD')
    body.append(text(860, -330, 'W 2 L 0.35: only the gate charge to move; L 0.15 would leak 0.4 uA into MG at ff_hot'))

    body += cap('C1', 1100, -250, '16f', 'MG', 'VSS')
    body.append(text(1140, -290, 'estimate: 80 um of mirror gate route'))
    return HEAD + text(-400, -480, 'Typed out by gen_sense_cells.py') + '\n' + '\n'.join(body) + '\n'


def ladder(unit_length, shunt_units):
    count['n'] = 0
    body = []
    for i, (net, sym) in enumerate([('VSS', 'iopin'), ('TLO', 'iopin'), ('TNOM', 'iopin'), ('THI', 'iopin'),
                                    ('SL', 'iopin'), ('RL', 'iopin')]):
        body.append(port(-400, -400 + 40 * i, net, sym))

    taps = {0: 'VSS', 2: 'TLO', 4: 'TNOM', 7: 'THI'}
    nets = [taps.get(k, f'N{k}') for k in range(8)]
    for k in range(7):
        body += res(f'R{k + 1}', 100 * k, 0, unit_length, nets[k + 1], nets[k])
    body.append(text(0, 60, f'7 units of 2.85 x {unit_length} um: TNOM at 1.94 kOhm at tt, taps at 2, 4 and 7 units'))

    for row, top in ((1, 'SL'), (2, 'RL')):
        prefix = 'S' if top == 'SL' else 'Q'
        chain = [top] + [f'{prefix}{k}' for k in range(1, shunt_units)] + ['VSS']
        for k in range(shunt_units):
            body += res(f'R{prefix}{k + 1}', 100 * k, 200 * row, unit_length, chain[k], chain[k + 1])
        body.append(text(0, 200 * row + 60, f'{top} shunt: {shunt_units} units (9.7 kOhm), matched to the other shunt'))

    body.append(text(0, 700, 'Every unit is the same 2.85 um res_high_po with the same strap.'))
    body.append(text(0, 730, 'End dummies and the interleave of ladder and shunt units are placed in the layout.'))
    return HEAD + text(-400, -480, 'Typed out by gen_sense_cells.py') + '\n' + '\n'.join(body) + '\n'


def switch(width, nf):
    count['n'] = 0
    body = [text(60, -60, f'W {width} L 0.15: 31 Ohm at ss_cold, 0.2 nA off at ff_hot, same on both legs')]
    body.append(f'C {{sky130_fd_pr/nfet_01v8.sym}} 0 0 0 0 {{name=M1\nL=0.15\nW={width}\nnf={nf}\nmult=1\n{GEOM}\nmodel=nfet_01v8\nspiceprefix=X\n}}')
    body.append(port(20, -30, 'A', 'iopin'))
    body.append(port(20, 30, 'B', 'iopin'))
    body.append(port(-20, 0, 'G', 'ipin'))
    body.append(port(20, 0, 'VSS', 'iopin'))
    return HEAD + text(-400, -480, 'Typed out by gen_sense_cells.py') + '\n' + '\n'.join(body) + '\n'


def symbol(pins, width, height):
    """pins: list of (name, dir, side) in port order; side is left, right, top or bottom."""
    lines = ['v {xschem version=3.4.5 file_version=1.2}', 'G {}',
             'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
             'V {}', 'S {}', 'E {}']
    half_w, half_h = width // 2, height // 2
    lines += [f'L 4 {-half_w} {-half_h} {half_w} {-half_h} {{}}', f'L 4 {-half_w} {half_h} {half_w} {half_h} {{}}',
              f'L 4 {-half_w} {-half_h} {-half_w} {half_h} {{}}', f'L 4 {half_w} {-half_h} {half_w} {half_h} {{}}']
    sides = {s: [p for p in pins if p[2] == s] for s in ('left', 'right', 'top', 'bottom')}
    boxes, texts = [], []
    for side, group in sides.items():
        for k, (name, direction, _) in enumerate(group):
            if side in ('left', 'right'):
                y = -half_h + 20 + 20 * k
                x0 = -half_w if side == 'left' else half_w
                x1 = x0 - 20 if side == 'left' else x0 + 20
                lines.append(f'L 4 {x1} {y} {x0} {y} {{}}')
                boxes.append((name, f'B 5 {x1 - 2.5} {y - 2.5} {x1 + 2.5} {y + 2.5} {{name={name} dir={direction}}}'))
                tx = x0 + 5 if side == 'left' else x0 - 5
                flip = 0 if side == 'left' else 1
                texts.append(f'T {{{name}}} {tx} {y - 6} 0 {flip} 0.2 0.2 {{}}')
            else:
                x = -half_w + 20 + 20 * k
                y0 = -half_h if side == 'top' else half_h
                y1 = y0 - 20 if side == 'top' else y0 + 20
                lines.append(f'L 4 {x} {y1} {x} {y0} {{}}')
                boxes.append((name, f'B 5 {x - 2.5} {y1 - 2.5} {x + 2.5} {y1 + 2.5} {{name={name} dir={direction}}}'))
                ty = y0 + 3 if side == 'top' else y0 - 15
                texts.append(f'T {{{name}}} {x - 10} {ty} 0 0 0.2 0.2 {{}}')
    order = [p[0] for p in pins]
    lines += [b for _, b in sorted(boxes, key=lambda item: order.index(item[0]))]
    lines += texts
    lines.append(f'T {{@symname}} {-half_w + 5} {half_h + 5} 0 0 0.2 0.2 {{}}')
    lines.append(f'T {{@name}} {-half_w + 5} {-half_h - 20} 0 0 0.2 0.2 {{}}')
    return '\n'.join(lines) + '\n'


if __name__ == '__main__':
    import sys
    unit = sys.argv[1] if len(sys.argv) > 1 else '3.0'
    (OUT / 'fuse_sense.sch').write_text(sense())
    (OUT / 'fuse_ladder.sch').write_text(ladder(unit, 20))
    (OUT / 'fuse_switch.sch').write_text(switch(30, 6))
    sense_pins = [('VDD', 'inout', 'top'), ('VSS', 'inout', 'bottom'), ('VCLAMP', 'in', 'left'), ('SL', 'inout', 'right'),
                  ('RL', 'inout', 'right'), ('SRST', 'in', 'left'), ('PD', 'in', 'left'), ('PDB', 'in', 'left'),
                  ('OUT', 'out', 'right')]
    ladder_pins = [('VSS', 'inout', 'bottom'), ('TLO', 'inout', 'left'), ('TNOM', 'inout', 'left'),
                   ('THI', 'inout', 'left'), ('SL', 'inout', 'right'), ('RL', 'inout', 'right')]
    (OUT / 'fuse_sense.sym').write_text(symbol(sense_pins, 140, 100))
    (OUT / 'fuse_ladder.sym').write_text(symbol(ladder_pins, 140, 80))
