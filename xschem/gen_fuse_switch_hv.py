"""Types out fuse_switch_hv.sch and fuse_switch_hv.sym beside this file."""

from schematic import Schematic, symbol

switch = Schematic('fuse_switch_hv', {'A': 'inout', 'B': 'inout', 'G': 'in', 'VSS': 'inout'})
switch.mos('M1', 'nfet_g5v0d10v5', 'A', 'G', 'B', 'VSS', 100, 0.5, 10,
           'W 100 L 0.5 nf 10: same device as the read switch of fuse_bit, about 92 Ohm at ss_hot')
switch.write('gen_fuse_switch_hv.py')
symbol('fuse_switch_hv', [('A', 'inout', 'left'), ('B', 'inout', 'right'), ('G', 'in', 'top'),
                          ('VSS', 'inout', 'bottom')], 60, 40)
