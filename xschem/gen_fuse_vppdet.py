"""Types out fuse_vppdet.sch and fuse_vppdet.sym beside this file."""

from schematic import Schematic, symbol

HEAD_OHM_UM = 345.83  # res_high_po head, per um of width
WIDTH = 0.35


def poly_length(ohm, width):
    """res_high_po body length for a total resistance, heads included."""
    return round((ohm - HEAD_OHM_UM / (width + 0.156)) / 325 * width - 0.247, 2)


UNIT = 'res_high_po_0p35'
UNIT_LENGTH = poly_length(25000, WIDTH)
NPN = 'npn_05v5_W1p00L1p00'


def chain(detector, prefix, top, bottom, count, inner, note):
    """count equal units in series from top to bottom."""
    nodes = [top] + [f'{inner}{k}' for k in range(1, count)] + [bottom]
    for k in range(count):
        detector.res(f'{prefix}{k + 1}', UNIT, nodes[k], nodes[k + 1], 'VSS', note if k == 0 else f'as {prefix}1',
                     L=UNIT_LENGTH)


detector = Schematic('fuse_vppdet', {'VDD': 'inout', 'VSS': 'inout', 'VPP': 'inout', 'EN': 'in', 'VPP_OK': 'out'})
detector.text('VPP_OK rises where Q1 and the eight Q2 carry equal currents, which puts the bases at a bandgap voltage')
detector.text('of about 1.22 V, half of VPP. No MOS threshold and no absolute resistance sets the trip')
detector.text('MT feeds every branch from VPP, so while EN is low the bases sit at VSS and nothing draws')

# ENABLE BUFFER
detector.mos('ME1', 'pfet_01v8', 'en_bar', 'EN', 'VDD', 'VDD', 2, 0.35, 1, 'as fuse_buf M1: low leakage')
detector.mos('ME2', 'nfet_01v8', 'en_bar', 'EN', 'VSS', 'VSS', 1, 0.15, 1, 'as fuse_buf M2')
detector.mos('ME3', 'pfet_01v8', 'en_buf', 'en_bar', 'VDD', 'VDD', 2, 0.35, 1, 'drives the gate of MG')
detector.mos('ME4', 'nfet_01v8', 'en_buf', 'en_bar', 'VSS', 'VSS', 1, 0.15, 1, 'as ME3')

# VPP SWITCH
detector.mos('MG', 'nfet_g5v0d10v5', 'en_hv', 'en_buf', 'VSS', 'VSS', 2, 0.5, 1,
             'pulls the gate of MT to VSS while EN is high')
detector.mos('MH', 'pfet_g5v0d10v5', 'en_hv', 'VSS', 'VPP', 'VPP', 1, 4, 1,
             'weak hold as in fuse_bit: keeps MT off while EN is low')
detector.mos('MT', 'pfet_g5v0d10v5', 'vpp_on', 'en_hv', 'VPP', 'VPP', 20, 0.5, 1,
             'W 20: about 1.5 kOhm, under 1.5% of the upper divider leg')

# DIVIDER
chain(detector, 'RD', 'vpp_on', 'base', 5, 'upper', '25 kOhm unit; five over five put the bases at half of VPP')
chain(detector, 'RL', 'base', 'VSS', 5, 'lower', 'as RD1')

# BANDGAP PAIR
detector.bjt('Q1', NPN, 'col1', 'base', 'emit', 'VSS', 'unit emitter')
for k in range(8):
    detector.bjt(f'Q2_{k + 1}', NPN, 'col2', 'base', 'q2_emit', 'VSS',
                 'eight units, each its own instance for its own mismatch draw' if k == 0 else 'as Q2_1')
chain(detector, 'RP', 'q2_emit', 'emit', 2, 'ptat',
      '50 kOhm carries the 54 mV of dVbe: about 1.1 uA a side at the trip')
chain(detector, 'RT', 'emit', 'VSS', 9, 'tail', 'nine units over two: the PTAT rise cancels the fall of Vbe')

# CURRENT COMPARISON
# Both collectors see a diode load, so their voltages match, and compare swings from VSS to VPP.
# col2 carries eight collectors and settles last when EN rises. CS slows col1 past it, so that compare
# starts low; without it VPP_OK pulsed high for 0.3 us with VPP at VDD.
detector.mos('MM1', 'pfet_g5v0d10v5', 'col1', 'col1', 'VPP', 'VPP', 8, 2, 1,
             'W 8 L 2: close to its threshold, so Q1 keeps out of saturation at 2.2 V (Vbc at most 0.15 V)')
detector.mim('CS', 'col1', 'VPP', 12, '12 x 12 um, about 0.3 pF: holds MM3 off until the slower col2 has settled')
detector.mos('MM3', 'pfet_g5v0d10v5', 'compare', 'col1', 'VPP', 'VPP', 8, 2, 1, 'copy of Q1 onto compare, 1:1')
detector.mos('MM2', 'pfet_g5v0d10v5', 'col2', 'col2', 'VPP', 'VPP', 8, 2, 1, 'as MM1, for Q2')
detector.mos('MM4', 'pfet_g5v0d10v5', 'q2_copy', 'col2', 'VPP', 'VPP', 8, 2, 1, 'copy of Q2, 1:1')
detector.mos('MN1', 'nfet_g5v0d10v5', 'q2_copy', 'q2_copy', 'VSS', 'VSS', 4, 2, 1, 'turns the copy of Q2 down')
detector.mos('MN2', 'nfet_g5v0d10v5', 'compare', 'q2_copy', 'VSS', 'VSS', 4, 2, 1, 'sinks the copy of Q2 from compare')
detector.mos('MK', 'nfet_g5v0d10v5', 'compare', 'en_bar', 'VSS', 'VSS', 0.42, 1, 1, 'holds compare low while EN is low')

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
