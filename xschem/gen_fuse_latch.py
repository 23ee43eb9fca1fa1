"""Types out fuse_latch.sch and fuse_latch.sym beside this file."""

from schematic import Schematic, symbol

latch = Schematic('fuse_latch', {'VDD': 'inout', 'VSS': 'inout', 'DB': 'in', 'EN': 'in', 'DOUT': 'out'})

# ENABLE INVERTER
latch.mos('M1', 'pfet_01v8', 'ENB', 'EN', 'VDD', 'VDD', 0.84, 0.15, 1, 'W 0.84: ENB edge close to the EN edge')
latch.mos('M2', 'nfet_01v8', 'ENB', 'EN', 'VSS', 'VSS', 0.42, 0.15, 1, 'W 0.42: minimum')

# INPUT GATE
latch.mos('M3', 'nfet_01v8', 'DB', 'EN', 'store', 'VSS', 0.42, 0.15, 1, 'W 0.42: input gate, open while EN high')
latch.mos('M4', 'pfet_01v8', 'DB', 'ENB', 'store', 'VDD', 0.42, 0.15, 1, 'W 0.42: input gate, matched to M3 to cancel charge injection')

# STORAGE LOOP
latch.mos('M5', 'pfet_01v8', 'store_b', 'store', 'VDD', 'VDD', 0.84, 0.15, 1, 'W 0.84: forward inverter')
latch.mos('M6', 'nfet_01v8', 'store_b', 'store', 'VSS', 'VSS', 0.42, 0.15, 1, 'W 0.42: forward inverter')
latch.mos('M7', 'pfet_01v8', 'keep', 'store_b', 'VDD', 'VDD', 0.42, 0.15, 1, 'W 0.42: feedback inverter, only closes the loop while EN is low')
latch.mos('M8', 'nfet_01v8', 'keep', 'store_b', 'VSS', 'VSS', 0.42, 0.15, 1, 'W 0.42: feedback inverter')
latch.mos('M9', 'nfet_01v8', 'keep', 'ENB', 'store', 'VSS', 0.42, 0.15, 1, 'W 0.42: feedback gate, closed while EN low')
latch.mos('M10', 'pfet_01v8', 'keep', 'EN', 'store', 'VDD', 0.42, 0.15, 1, 'W 0.42: feedback gate')

# OUTPUT DRIVER
latch.mos('M11', 'pfet_01v8', 'out_b', 'store_b', 'VDD', 'VDD', 0.84, 0.15, 1, 'W 0.84: predriver')
latch.mos('M12', 'nfet_01v8', 'out_b', 'store_b', 'VSS', 'VSS', 0.42, 0.15, 1, 'W 0.42: predriver')
latch.mos('M13', 'pfet_01v8', 'DOUT', 'out_b', 'VDD', 'VDD', 2, 0.15, 1, 'W 2: DOUT edge under 1 ns into 30 fF at ss_cold')
latch.mos('M14', 'nfet_01v8', 'DOUT', 'out_b', 'VSS', 'VSS', 1, 0.15, 1, 'W 1: as M13')

latch.write('gen_fuse_latch.py')
symbol('fuse_latch', [('VDD', 'inout', 'top'), ('VSS', 'inout', 'bottom'), ('DB', 'in', 'left'),
                      ('EN', 'in', 'left'), ('DOUT', 'out', 'right')], 80, 60)
