"""Types out xschem/fuse_bias.sch: python3 xschem/gen_fuse_bias.py > xschem/fuse_bias.sch"""

import sys

P = dict(  # sizes
    bn_w=5, bn2_nf=4, bp_w=10, bp_nf=2, bp_l=2,
    out_nf=6, rep_nf=6, r1=6800, ra=51000, rb=100000, cap=35.5)
for a in sys.argv[1:]:
    k, v = a.split('='); P[k] = float(v) if '.' in v else int(v)

HEAD = 345.83

def res_len(r, w):
    return round((r - HEAD / (w + 0.156)) / 325 * w - 0.247, 2)

mos_common = '''mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0'''

out = ['v {xschem version=3.4.5 file_version=1.2}', 'G {}', 'K {}', 'V {}', 'S {}', 'E {}']

def text(x, y, s):
    out.append(f'T {{{s}}} {x} {y} 0 0 0.2 0.2 {{}}')

def label(x, y, net, sym='lab_pin.sym', flip=0):
    out.append(f'C {{{sym}}} {x} {y} 0 {flip} {{name=l{len(out)} sig_type=std_logic lab={net}}}')

def mos(name, kind, x, y, d, g, s, b, W, L, nf, note):
    model = kind
    out.append(f'C {{sky130_fd_pr/{kind}.sym}} {x} {y} 0 0 {{name={name}\nL={L}\nW={W}\nnf={nf}\n{mos_common}\nmodel={model}\nspiceprefix=X\n}}')
    dy = -30 if kind.startswith('nfet') else 30
    label(x + 20, y + dy, d, flip=1)
    label(x + 20, y - dy, s, flip=1)
    label(x - 20, y, g)
    label(x + 20, y, b, flip=1)
    text(x + 40, y - 60, note)

def res(name, x, y, p, m, r, w, note):
    out.append(f'C {{sky130_fd_pr/res_high_po.sym}} {x} {y} 0 0 {{name={name}\nW={w}\nL={res_len(r, w)}\nmodel=res_high_po\nspiceprefix=X\nmult=1}}')
    label(x, y - 30, p, flip=1); label(x, y + 30, m, flip=1); label(x - 20, y, 'VSS')
    text(x + 40, y - 60, note)

def wire_cap(name, x, y, net, ff):
    out.append(f'C {{capa.sym}} {x} {y} 0 0 {{name={name}\nm=1\nvalue={ff}f\nfootprint=1206\ndevice="ceramic capacitor"}}')
    label(x, y - 30, net, flip=1); label(x, y + 30, 'VSS', flip=1)

# PORTS
for i, (net, sym) in enumerate([('VDD', 'iopin.sym'), ('VSS', 'iopin.sym'), ('PD', 'ipin.sym'),
                                ('PDB', 'ipin.sym'), ('VCLAMP', 'opin.sym')]):
    out.append(f'C {{{sym}}} -400 {-400 + 40 * i} 0 0 {{name=p{i + 1} lab={net}}}')

text(-400, -600, 'Typed out by gen_fuse_bias.py')
text(-400, -500, 'Beta multiplier')
mos('M3', 'pfet_01v8_lvt', 0, -300, 'NB', 'PB', 'VDD', 'VDD', P['bp_w'], P['bp_l'], P['bp_nf'],
    'LVT, L 2: fits 1.62 V at ss_cold, low supply pull')
mos('M4', 'pfet_01v8_lvt', 300, -300, 'PB', 'PB', 'VDD', 'VDD', P['bp_w'], P['bp_l'], P['bp_nf'],
    'same as M3')
mos('M1', 'nfet_01v8', 0, 0, 'NB', 'NB', 'VSS', 'VSS', P['bn_w'], 1, 1, 'unit finger 5 um L 1')
mos('M2', 'nfet_01v8', 300, 0, 'PB', 'NB', 'NR', 'VSS', P['bn_w'] * P['bn2_nf'], 1, P['bn2_nf'],
    'K = 4 unit fingers')
res('R1', 300, 250, 'NR', 'VSS', P['r1'], 0.69, 'about 11 uA at tt, 8 to 15 uA over corners')

text(600, -500, 'Clamp voltage')
mos('M5', 'pfet_01v8_lvt', 700, -300, 'VCLAMP', 'PB', 'VDD', 'VDD', P['bp_w'] // P['bp_nf'] * P['out_nf'],
    P['bp_l'], P['out_nf'], '3x core current: slews 5 pF in about 0.1 us')
mos('M6', 'nfet_01v8', 700, 0, 'VCLAMP', 'CG', 'VSS', 'VSS', 5 * P['rep_nf'], 1, P['rep_nf'],
    'clamp replica, L 1 and 5 um fingers, about 0.8 uA/um')
res('R2', 1000, -150, 'VCLAMP', 'CG', P['ra'], 0.69, 'Vgs multiplier top: adds 0.51 Vgs, which cancels the rise of Vtrip with temperature and current')
res('R3', 1000, 150, 'CG', 'VSS', P['rb'], 0.69, 'Vgs multiplier bottom')
for i, x in enumerate((1300, 1450)):
    out.append(f'C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} 0 0 0 {{name=C{i + 1} model=cap_mim_m3_1 W={P["cap"]} L={P["cap"]} MF=1 spiceprefix=X}}')
    label(x, -30, 'VCLAMP', flip=1); label(x, 30, 'VSS', flip=1)
text(1300, -100, '2 x 2.5 pF, top plate on VCLAMP: holds VCLAMP against the clamp kick')

text(0, 500, 'Start-up')
mos('M7', 'pfet_01v8', 0, 650, 'X', 'PD', 'VDD', 'VDD', 0.42, 15, 1, 'long: about 1 uA pull-up, off in power-down')
mos('M8', 'nfet_01v8', 0, 900, 'X', 'NB', 'VSS', 'VSS', 1, 1, 1, 'detects bias running')
mos('M9', 'nfet_01v8', 300, 900, 'PB', 'X', 'VSS', 'VSS', 1, 0.5, 1, 'injector')
mos('M10', 'nfet_01v8', 600, 900, 'X', 'PD', 'VSS', 'VSS', 1, 0.15, 1, 'disables the injector in power-down')

text(900, 500, 'Power-down')
mos('M11', 'pfet_01v8', 900, 650, 'PB', 'PDB', 'VDD', 'VDD', 1, 0.35, 1, 'mirror gate to VDD, L 0.35 since L 0.15 leaks 0.2 uA at ff_hot')
mos('M12', 'nfet_01v8', 1200, 900, 'NB', 'PD', 'VSS', 'VSS', 1, 0.15, 1, 'NMOS gate to VSS')
mos('M13', 'nfet_01v8', 900, 900, 'VCLAMP', 'PD', 'VSS', 'VSS', 2, 0.15, 1, 'VCLAMP to VSS')

text(1500, 500, 'Wire load estimates')
wire_cap('C3', 1500, 650, 'PB', 6)
wire_cap('C4', 1650, 650, 'NB', 4)
wire_cap('C5', 1800, 650, 'CG', 2)
wire_cap('C6', 1950, 650, 'X', 2)
wire_cap('C7', 2100, 650, 'NR', 2)
text(1500, 720, 'estimates, 2 fF per 10 um')

sys.stdout.write('\n'.join(out) + '\n')
