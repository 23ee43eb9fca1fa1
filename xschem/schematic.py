"""Shared writer for the leaf schematics and symbols that the gen_fuse_*.py scripts type out."""

from pathlib import Path

FOLDER = Path(__file__).resolve().parent
VERSION = 'v {xschem version=3.4.5 file_version=1.2}'
EMPTY = 'G {}\nK {}\nV {}\nS {}\nE {}'

# Junction areas and perimeters of a finger layout with 0.29 um diffusion ends
JUNCTIONS = """ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0"""

PORT_SYMBOLS = {'in': 'ipin.sym', 'out': 'opin.sym', 'inout': 'iopin.sym'}


class Schematic:
    """Devices placed on a grid, each with its nets as labels and its reason as a text beside it."""

    def __init__(self, cell, ports, columns=4):
        self.cell = cell
        self.ports = ports  # {net: direction}, in subcircuit port order
        self.columns = columns
        self.lines = []
        self.notes = []
        self.count = 0
        self.devices = 0

    def _slot(self):
        x = 320 * (self.devices % self.columns)
        y = 280 * (self.devices // self.columns)
        self.devices += 1
        return x, y

    def _label(self, x, y, net, flip=0):
        self.count += 1
        self.lines.append(f'C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{self.count} lab={net}}}')

    def _note(self, x, y, note):
        self.lines.append(f'T {{{note}}} {x} {y} 0 0 0.2 0.2 {{}}')

    def mos(self, name, model, d, g, s, b, w, l, nf, note):
        x, y = self._slot()
        self.lines.append(f'C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={name}\nL={l}\nW={w}\nnf={nf}\nmult=1\n'
                          f'{JUNCTIONS}\nmodel={model}\nspiceprefix=X\n}}')
        drain = -30 if model.startswith('nfet') else 30
        self._label(x + 20, y + drain, d, flip=1)
        self._label(x - 20, y, g)
        self._label(x + 20, y - drain, s, flip=1)
        self._label(x + 20, y, b, flip=1)
        self._note(x - 40, y + 60, note)

    def res(self, name, model, p, m, b, note='', **size):
        x, y = self._slot()
        values = ''.join(f'{key}={value}\n' for key, value in size.items())
        self.lines.append(f'C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={name}\n{values}model={model}\nspiceprefix=X\nmult=1}}')
        self._label(x, y - 30, p, flip=1)
        self._label(x, y + 30, m, flip=1)
        self._label(x - 20, y, b)
        if note:
            self._note(x - 40, y + 60, note)

    def bjt(self, name, model, c, b, e, s, note):
        x, y = self._slot()
        self.lines.append(f'C {{sky130_fd_pr/npn_05v5.sym}} {x} {y} 0 0 {{name={name}\nmodel={model}\nm=1\nspiceprefix=X\n}}')
        self._label(x + 20, y - 30, c, flip=1)
        self._label(x - 20, y, b)
        self._label(x + 20, y + 30, e, flip=1)
        self._label(x + 20, y, s, flip=1)
        self._note(x - 40, y + 60, note)

    def mim(self, name, top, bottom, side, note):
        x, y = self._slot()
        self.lines.append(f'C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} 0 0 {{name={name} model=cap_mim_m3_1 '
                          f'W={side} L={side} MF=1 spiceprefix=X}}')
        self._label(x, y - 30, top, flip=1)
        self._label(x, y + 30, bottom, flip=1)
        self._note(x - 40, y + 60, note)

    def wire(self, name, net, value, note):
        """Estimated wire load of a block that is not drawn yet."""
        x, y = self._slot()
        self.lines.append(f'C {{capa.sym}} {x} {y} 0 0 {{name={name}\nm=1\nvalue={value}\nfootprint=1206\ndevice="estimated wire"}}')
        self._label(x, y - 30, net, flip=1)
        self._label(x, y + 30, 'VSS', flip=1)
        self._note(x - 40, y + 60, note)

    def text(self, note):
        self.notes.append(f'T {{{note}}} -400 {-560 - 30 * len(self.notes)} 0 0 0.2 0.2 {{}}')

    def write(self, generator):
        pins = []
        for k, (net, direction) in enumerate(self.ports.items()):
            pins.append(f'C {{{PORT_SYMBOLS[direction]}}} -400 {-400 + 40 * k} 0 0 {{name=p{k + 1} lab={net}}}')
        body = [VERSION, EMPTY, f'T {{Typed out by {generator}}} -400 -480 0 0 0.25 0.25 {{}}'] + self.notes + self.lines + pins
        (FOLDER / f'{self.cell}.sch').write_text('\n'.join(body) + '\n')


def symbol(cell, pins, width, height):
    """pins: (name, direction, side) in port order, side left, right, top or bottom."""
    half_w, half_h = width // 2, height // 2
    lines = [VERSION, 'G {}', 'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}', 'V {}', 'S {}', 'E {}',
             f'L 4 {-half_w} {-half_h} {half_w} {-half_h} {{}}', f'L 4 {-half_w} {half_h} {half_w} {half_h} {{}}',
             f'L 4 {-half_w} {-half_h} {-half_w} {half_h} {{}}', f'L 4 {half_w} {-half_h} {half_w} {half_h} {{}}']
    boxes, texts = [], []
    for side in ('left', 'right', 'top', 'bottom'):
        group = [pin for pin in pins if pin[2] == side]
        for k, (name, direction, _) in enumerate(group):
            if side in ('left', 'right'):
                y = -half_h + 20 + 20 * k
                edge = -half_w if side == 'left' else half_w
                end = edge - 20 if side == 'left' else edge + 20
                lines.append(f'L 4 {end} {y} {edge} {y} {{}}')
                boxes.append(f'B 5 {end - 2.5} {y - 2.5} {end + 2.5} {y + 2.5} {{name={name} dir={direction}}}')
                texts.append(f'T {{{name}}} {edge + 5 if side == "left" else edge - 5} {y - 6} 0 {0 if side == "left" else 1} 0.2 0.2 {{}}')
            else:
                x = -half_w + 20 + 20 * k
                edge = -half_h if side == 'top' else half_h
                end = edge - 20 if side == 'top' else edge + 20
                lines.append(f'L 4 {x} {end} {x} {edge} {{}}')
                boxes.append(f'B 5 {x - 2.5} {end - 2.5} {x + 2.5} {end + 2.5} {{name={name} dir={direction}}}')
                texts.append(f'T {{{name}}} {x - 10} {edge + 3 if side == "top" else edge - 15} 0 0 0.2 0.2 {{}}')
    order = [pin[0] for pin in pins]
    boxes.sort(key=lambda box: order.index(box.split('name=')[1].split()[0]))
    lines += boxes + texts
    lines.append(f'T {{@symname}} {-half_w + 5} {half_h + 5} 0 0 0.2 0.2 {{}}')
    lines.append(f'T {{@name}} {-half_w + 5} {-half_h - 20} 0 0 0.2 0.2 {{}}')
    (FOLDER / f'{cell}.sym').write_text('\n'.join(lines) + '\n')
