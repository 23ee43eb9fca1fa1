"""Types out fuse_vppdet.sch and fuse_vppdet.sym beside this file."""

from schematic import Schematic, symbol

HEAD_OHM_UM = 345.83  # res_high_po head, per um of width
WIDTH = 0.35


def poly_length(ohm, width):
    """res_high_po body length for a total resistance, heads included."""
    return round((ohm - HEAD_OHM_UM / (width + 0.156)) / 325 * width - 0.247, 2)


UNIT = 'res_high_po_0p35'
UNIT_LENGTH = poly_length(25000, WIDTH)

detector = Schematic('fuse_vppdet', {'VDD': 'inout', 'VSS': 'inout', 'VPP': 'inout', 'EN': 'in', 'VPP_OK': 'out'})
detector.text('VPP_OK rises where MN draws the reference current: 5/9 of VPP against a Vgs near the zero-temperature point')
detector.text('Every branch from VPP has its own footer, so the detector draws only leakage while EN is low')

# ENABLE BUFFER
detector.mos('ME1', 'pfet_01v8', 'en_bar', 'EN', 'VDD', 'VDD', 2, 0.35, 1, 'as fuse_buf M1: low leakage')
detector.mos('ME2', 'nfet_01v8', 'en_bar', 'EN', 'VSS', 'VSS', 1, 0.15, 1, 'as fuse_buf M2')
detector.mos('ME3', 'pfet_01v8', 'en_buf', 'en_bar', 'VDD', 'VDD', 2, 0.35, 1, 'drives three footer gates')
detector.mos('ME4', 'nfet_01v8', 'en_buf', 'en_bar', 'VSS', 'VSS', 1, 0.15, 1, 'as ME3')

# DIVIDER
# Nine equal units, four over five, so the ratio holds over the resistor corners and temperature.
chain = ['VPP'] + [f'div{k}' for k in range(1, 4)] + ['tap'] + [f'div{k}' for k in range(5, 9)] + ['div_foot']
for k in range(9):
    note = '25 kOhm unit; four above tap and five below set it to 5/9 of VPP' if k == 0 else 'as RD1'
    detector.res(f'RD{k + 1}', UNIT, chain[k], chain[k + 1], 'VSS', note, L=UNIT_LENGTH)
detector.mos('MF1', 'nfet_g5v0d10v5', 'div_foot', 'en_buf', 'VSS', 'VSS', 4, 0.5, 1,
             'footer: about 1 kOhm, under 0.5% of the lower leg')

# COMPARATOR
detector.mos('MN', 'nfet_g5v0d10v5', 'mirror', 'tap', 'sense_foot', 'VSS', 3.2, 4, 1,
             'W 3.2 L 4: near its zero-temperature point at the trip current, so the trip holds over temperature')
detector.mos('MF2', 'nfet_g5v0d10v5', 'sense_foot', 'en_buf', 'VSS', 'VSS', 4, 0.5, 1, 'footer, as MF1')
detector.mos('MM1', 'pfet_g5v0d10v5', 'mirror', 'mirror', 'VPP', 'VPP', 4, 2, 1, 'mirror diode of MN current')
detector.mos('MM2', 'pfet_g5v0d10v5', 'compare', 'mirror', 'VPP', 'VPP', 4, 2, 1, 'copy onto compare, 1:1')

# REFERENCE CURRENT
# The reference is taken from VPP, not VDD, so at the trip it is about (2.5 V - Vgs) / 100 kOhm at any VDD.
chain = ['VPP'] + [f'ref{k}' for k in range(1, 4)] + ['ref_gate']
for k in range(4):
    note = 'four units of the divider resistor, 100 kOhm' if k == 0 else 'as RR1'
    detector.res(f'RR{k + 1}', UNIT, chain[k], chain[k + 1], 'VSS', note, L=UNIT_LENGTH)
detector.mos('MR1', 'nfet_g5v0d10v5', 'ref_gate', 'ref_gate', 'ref_foot', 'VSS', 2, 2, 1, 'reference diode')
detector.mos('MF3', 'nfet_g5v0d10v5', 'ref_foot', 'en_buf', 'VSS', 'VSS', 4, 0.5, 1, 'footer, as MF1')
detector.mos('MR2', 'nfet_g5v0d10v5', 'compare', 'ref_gate', 'VSS', 'VSS', 2, 2, 1,
             'sinks the reference from compare; holds it low while EN is low')

# LEVEL DOWN
# compare swings to VPP, so it reaches the VDD side only through the gate of MO.
detector.mos('MO', 'nfet_g5v0d10v5', 'ok_bar', 'compare', 'VSS', 'VSS', 1, 0.5, 1, 'thick oxide: its gate sees VPP')
detector.mos('MZ', 'pfet_01v8', 'ok_bar', 'VSS', 'VDD', 'VDD', 0.42, 4, 1,
             'weak pull-up, about 1 uA, which MO overpowers; draws only while VPP is detected')

# OUTPUT
detector.mos('MA1', 'pfet_01v8', 'nor_mid', 'ok_bar', 'VDD', 'VDD', 2, 0.15, 1, 'NOR of ok_bar and en_bar')
detector.mos('MA2', 'pfet_01v8', 'VPP_OK', 'en_bar', 'nor_mid', 'VDD', 2, 0.15, 1, 'as MA1')
detector.mos('MA3', 'nfet_01v8', 'VPP_OK', 'ok_bar', 'VSS', 'VSS', 1, 0.15, 1, 'as MA1')
detector.mos('MA4', 'nfet_01v8', 'VPP_OK', 'en_bar', 'VSS', 'VSS', 1, 0.15, 1, 'VPP_OK low while EN is low')

detector.write('gen_fuse_vppdet.py')
symbol('fuse_vppdet', [('VDD', 'inout', 'top'), ('VSS', 'inout', 'bottom'), ('VPP', 'inout', 'top'),
                       ('EN', 'in', 'left'), ('VPP_OK', 'out', 'right')], 100, 60)
