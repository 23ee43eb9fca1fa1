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

# CAPACITOR ON MID_N
# A fast fall of IN pulls mid_n below VSS through the gates of M4 and M5 while the node floats (0.326 V
# at ff_cold in the bank's program_verify, against 0.3 V). M7 has its gate on VDD and its source and
# drain on mid_n, so its channel stays inverted while mid_n is below VDD - VT and the whole oxide
# capacitance holds at and below VSS, where a gate on mid_n would be depleted (-0.15 V against -0.08 V
# for W 1 L 1 in a scratch deck at ff_cold); its junctions to the substrate add to it. Near VT+, with
# mid_n at VDD - VT, it falls to 5 to 12 fF, so the thresholds don't move.
schmitt.mos('M7', 'nfet_01v8', 'mid_n', 'VDD', 'mid_n', 'VSS', 2, 0.8, 1,
            'W 2 L 0.8, gate on VDD: 19 fF on mid_n at VSS and 20 fF at 0.3 V below, channel inverted there; '
            'the Schmitt alone at ff_cold with a 0.1 ns fall of IN: mid_n -0.061 V, -0.266 V without it')

schmitt.write('gen_fuse_schmitt.py')
symbol('fuse_schmitt', [('VDD', 'inout', 'top'), ('VSS', 'inout', 'bottom'), ('IN', 'in', 'left'),
                        ('OUTB', 'out', 'right')], 80, 40)
