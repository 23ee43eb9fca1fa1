"""Types out fuse_bit.sch and fuse_bit.sym beside this file."""

from schematic import Schematic, symbol

bit = Schematic('fuse_bit', {'VDD': 'inout', 'VSS': 'inout', 'VPP': 'inout', 'FUSE': 'inout', 'SL': 'inout',
                             'SEL': 'in', 'PGM': 'in'})

# SELECT BUFFER
# MS3 turns the read switch on slowly on purpose. The bleed is already off when the switch's gate
# rises, and a fast edge couples enough charge onto an open FUSE to reach 0.39 V before the channel forms.
bit.mos('MS1', 'pfet_01v8', 'sel_bar', 'SEL', 'VDD', 'VDD', 2, 0.35, 1, 'as fuse_buf M1: low leakage')
bit.mos('MS2', 'nfet_01v8', 'sel_bar', 'SEL', 'VSS', 'VSS', 1, 0.15, 1, 'as fuse_buf M2')
bit.mos('MS3', 'pfet_01v8', 'sel_buf', 'sel_bar', 'VDD', 'VDD', 0.42, 0.35, 1,
        'narrow: a slow turn-on lets the forming channel drain its own kick off FUSE')
bit.mos('MS4', 'nfet_01v8', 'sel_buf', 'sel_bar', 'VSS', 'VSS', 3, 0.15, 2,
        'W 3 nf 2: holds the read switch off while FUSE swings to VPP')

# READ SWITCH
bit.mos('MR', 'nfet_g5v0d10v5', 'FUSE', 'sel_buf', 'SL', 'VSS', 100, 0.5, 10,
        'thick oxide: FUSE rises to VPP in a pulse; W 100 L 0.5 is about 92 Ohm at ss_hot')

# IDLE BLEED
# The off driver leaks from VPP at 125 C and floats an open fuse up, and the read switch's gate kicks
# it further when the bit is selected. The bleed holds an idle fuse at VSS and is off in a read.
bit.mos('MB', 'nfet_g5v0d10v5', 'FUSE', 'sel_bar', 'VSS', 'VSS', 0.42, 1, 1,
        'W 0.42 L 1: a small gate on sel_bar; about 10 uA in a pulse beside its mA')

# PROGRAM BUFFER
bit.mos('MP1', 'pfet_01v8', 'pgm_bar', 'PGM', 'VDD', 'VDD', 0.84, 0.35, 1,
        'narrow: a slow pgm_bar edge keeps the kick on pgm_buf inside the rails')
bit.mos('MP2', 'nfet_01v8', 'pgm_bar', 'PGM', 'VSS', 'VSS', 0.42, 0.35, 1, 'as MP1')
bit.mos('MP3', 'pfet_01v8', 'pgm_buf', 'pgm_bar', 'VDD', 'VDD', 6, 0.35, 2,
        'W 6 nf 2: loads pgm_bar, so the edge of PGM does not kick it past the rails')
bit.mos('MP4', 'nfet_01v8', 'pgm_buf', 'pgm_bar', 'VSS', 'VSS', 3, 0.15, 2, 'as MS4')

# DRIVER GATE
# MH, MG and MC form no latch. The driver is on only while MG's gate and MC's gate are held up from
# VDD, so a collapse of VDD in a pulse ends the pulse, whatever the logic did last.
bit.mos('MH', 'pfet_g5v0d10v5', 'drive', 'VSS', 'VPP', 'VPP', 1, 4, 1,
        'weak hold, W 1 L 4: pulls the driver gate to VPP within 0.1 us once MG lets go')
bit.mos('MG', 'nfet_g5v0d10v5', 'pull', 'pgm_buf', 'VSS', 'VSS', 2, 0.5, 1,
        'pull-down, gate on the VDD side: with MC overpowers MH about 10 times at ss_hot')
bit.mos('MC', 'nfet_g5v0d10v5', 'drive', 'VDD', 'pull', 'VSS', 2, 0.5, 1,
        'cascode on VDD: keeps the VPP swing of drive off pgm_buf, and opens when VDD falls')

# PROGRAM DRIVER
bit.mos('MD', 'pfet_g5v0d10v5', 'FUSE', 'drive', 'VPP', 'VPP', 91, 0.5, 14,
        'W 91 L 0.5: 6 mA into 250 Ohm at ss_hot, under 5 mA with VPP at 1.98 V at fs_cold')

bit.write('gen_fuse_bit.py')
symbol('fuse_bit', [('VDD', 'inout', 'top'), ('VSS', 'inout', 'bottom'), ('VPP', 'inout', 'top'),
                    ('FUSE', 'inout', 'bottom'), ('SL', 'inout', 'right'), ('SEL', 'in', 'left'),
                    ('PGM', 'in', 'left')], 120, 80)
