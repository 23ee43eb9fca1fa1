"""Types out fuse_schmitt.sch and fuse_schmitt.sym beside this file."""

from schematic import Schematic, symbol

schmitt = Schematic('fuse_schmitt', {'VDD': 'inout', 'VSS': 'inout', 'IN': 'in', 'OUTB': 'out'})

# PMOS STACK
schmitt.mos('M1', 'pfet_01v8_lvt', 'mid_p', 'IN', 'VDD', 'VDD', 0.42, 0.35, 1,
            'W 0.42 L 0.35 lvt: with pfet_01v8 VT- falls to 0.55 V at ss_cold and the hysteresis spreads 210-470 mV. Small for input charge')
schmitt.mos('M2', 'pfet_01v8_lvt', 'OUTB', 'IN', 'mid_p', 'VDD', 0.42, 0.35, 1, 'W 0.42 L 0.35 lvt: as M1')
schmitt.mos('M3', 'pfet_01v8_lvt', 'VSS', 'OUTB', 'mid_p', 'VDD', 0.42, 2, 1,
            'W 0.42 L 2 lvt: weak feedback, sets VT- and 190-280 mV of hysteresis over corners')

# NMOS STACK
schmitt.mos('M4', 'nfet_01v8', 'OUTB', 'IN', 'mid_n', 'VSS', 1, 0.15, 1, 'W 1 L 0.15: VT+ near 1 V, 5 fF of input charge')
schmitt.mos('M5', 'nfet_01v8', 'mid_n', 'IN', 'VSS', 'VSS', 1, 0.15, 1, 'W 1 L 0.15: as M4')
schmitt.mos('M6', 'nfet_01v8', 'VDD', 'OUTB', 'mid_n', 'VSS', 0.42, 0.3, 1, 'W 0.42 L 0.3: weak feedback, sets VT+')

schmitt.write('gen_fuse_schmitt.py')
symbol('fuse_schmitt', [('VDD', 'inout', 'top'), ('VSS', 'inout', 'bottom'), ('IN', 'in', 'left'),
                        ('OUTB', 'out', 'right')], 80, 40)
