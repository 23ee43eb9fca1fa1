"""Types out fuse_switch.sch beside this file; fuse_switch.sym is drawn by hand."""

from schematic import Schematic

switch = Schematic('fuse_switch', {'A': 'inout', 'B': 'inout', 'G': 'in', 'VSS': 'inout'})
switch.mos('M1', 'nfet_01v8', 'A', 'G', 'B', 'VSS', 30, 0.15, 6,
           'W 30 L 0.15: 31 Ohm at ss_cold, 0.2 nA off at ff_hot, same on both legs')
switch.write('gen_fuse_switch.py')
