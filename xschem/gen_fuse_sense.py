"""Types out fuse_sense.sch and fuse_sense.sym beside this file."""

from schematic import Schematic, symbol

PORTS = {'VDD': 'inout', 'VSS': 'inout', 'VCLAMP': 'in', 'SL': 'inout', 'RL': 'inout',
         'SRST': 'in', 'PD': 'in', 'PDB': 'in', 'OUT': 'out'}

sense = Schematic('fuse_sense', PORTS)

# MIRROR
sense.mos('M1', 'pfet_01v8_lvt', 'MG', 'MG', 'VDD', 'VDD', 120, 4.5, 12,
          'W 120 L 4.5: 540 um2 each, cuts the drain-difference and mismatch shares of the trip, W/L and overdrive kept')
sense.mos('M2', 'pfet_01v8_lvt', 'OUT', 'MG', 'VDD', 'VDD', 120, 4.5, 12,
          'matched to M1, two-row common centroid with end dummies')

# CLAMPS
sense.mos('M3', 'nfet_01v8', 'MG', 'VCLAMP', 'RL', 'VSS', 40, 1, 8,
          'W 40 L 1 nf 8: 40 um2 for 0.75 mV sigma, replicated in the bias. L 2 would slow the margin-high read')
sense.mos('M4', 'nfet_01v8', 'D4', 'VCLAMP', 'SL', 'VSS', 40, 1, 8,
          'matched to M3, 2x2 common centroid with end dummies')

# RESET AND POWER-DOWN
sense.mos('M5', 'nfet_01v8', 'OUT', 'SRST', 'VSS', 'VSS', 8, 0.15, 4,
          'W 8: OUT near 50 mV against the margin-low mirror current')
sense.mos('M6', 'nfet_01v8', 'OUT', 'PD', 'VSS', 'VSS', 1, 0.15, 1,
          'minimum: mirror is off in power-down')
sense.mos('M7', 'pfet_01v8', 'MG', 'PDB', 'VDD', 'VDD', 2, 0.35, 1,
          'W 2 L 0.35: only the gate charge to move; L 0.15 would leak 0.4 uA into MG at ff_hot')

# SL PRECHARGE
# With M4 on OUT, M5 pulled SL down through the clamp for the whole reset, and the bank's SL charged
# only after the strobe. In reset M4 now clamps SL from VDD through M10, with OUT cut off by M9.
sense.mos('M9', 'nfet_01v8', 'D4', 'SRST_N', 'OUT', 'VSS', 8, 0.15, 4,
          'W 8 as M5: joins the clamp to OUT while sensing, opens in reset so M4 never pulls SL down')
sense.mos('M10', 'nfet_01v8', 'VDD', 'SRST', 'D4', 'VSS', 4, 0.15, 2,
          'W 4: holds D4 a threshold under VDD in reset, so SL stays at its operating point without the mirror')
sense.mos('M11', 'pfet_01v8', 'SRST_N', 'SRST', 'VDD', 'VDD', 1, 0.15, 1,
          'local SRST inverter, drives only the gate of M9')
sense.mos('M12', 'nfet_01v8', 'SRST_N', 'SRST', 'VSS', 'VSS', 0.5, 0.15, 1,
          'local SRST inverter')

sense.write('gen_fuse_sense.py')
symbol('fuse_sense', [('VDD', 'inout', 'top'), ('VSS', 'inout', 'bottom'), ('VCLAMP', 'in', 'left'),
                      ('SL', 'inout', 'right'), ('RL', 'inout', 'right'), ('SRST', 'in', 'left'),
                      ('PD', 'in', 'left'), ('PDB', 'in', 'left'), ('OUT', 'out', 'right')], 140, 100)
