"""Types out fuse_buf.sch and fuse_buf.sym beside this file."""

from schematic import Schematic, symbol

buffer = Schematic('fuse_buf', {'VDD': 'inout', 'VSS': 'inout', 'A': 'in', 'Y': 'out', 'YB': 'out'})

# FIRST STAGE
buffer.mos('M1', 'pfet_01v8', 'YB', 'A', 'VDD', 'VDD', 2, 0.35, 1,
           'W 2 L 0.35: L 0.15 leaks 0.2 uA/um at ff_hot, 14 buffers sit in power-down')
buffer.mos('M2', 'nfet_01v8', 'YB', 'A', 'VSS', 'VSS', 1, 0.15, 1, 'W 1: as M1')

# SECOND STAGE
buffer.mos('M3', 'pfet_01v8', 'Y', 'YB', 'VDD', 'VDD', 6, 0.35, 2,
           'W 6 nf 2 L 0.35: Y edge about 1 ns into 150 fF at ss_cold, low leakage')
buffer.mos('M4', 'nfet_01v8', 'Y', 'YB', 'VSS', 'VSS', 3, 0.15, 2, 'W 3 nf 2: as M3')

buffer.write('gen_fuse_buf.py')
symbol('fuse_buf', [('VDD', 'inout', 'top'), ('VSS', 'inout', 'bottom'), ('A', 'in', 'left'),
                    ('Y', 'out', 'right'), ('YB', 'out', 'right')], 80, 60)
