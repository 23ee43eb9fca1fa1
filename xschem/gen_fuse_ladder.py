"""Types out fuse_ladder.sch and fuse_ladder.sym beside this file."""

from schematic import Schematic, symbol

UNIT = 'res_high_po_2p85'
UNIT_LENGTH = 3.0  # 485 Ohm at tt, TNOM at 1.94 kOhm
SHUNT_UNITS = 20  # 9.7 kOhm, about 20 uA at the fuse voltage

PORTS = {'VSS': 'inout', 'TLO': 'inout', 'TNOM': 'inout', 'THI': 'inout', 'SL': 'inout', 'RL': 'inout'}

ladder = Schematic('fuse_ladder', PORTS, columns=10)
ladder.text('Every unit is the same 2.85 um res_high_po with the same strap.')
ladder.text('End dummies and the interleave of ladder and shunt units are placed in the layout.')

# REFERENCE LADDER
# Taps at 2, 4 and 7 units give 1, 2 and 3.5 kOhm.
taps = {0: 'VSS', 2: 'TLO', 4: 'TNOM', 7: 'THI'}
nets = [taps.get(k, f'N{k}') for k in range(8)]
for k in range(7):
    note = '2.85 x 3 um unit, 485 Ohm: wide for a small body and head draw' if k == 0 else 'as R1'
    ladder.res(f'R{k + 1}', UNIT, nets[k + 1], nets[k], 'VSS', note, L=UNIT_LENGTH)

# SHUNTS
# Matched chains on both legs, so Rfuse || Rsh = Rtap || Rsh still trips at Rfuse = Rtap.
for top, prefix in (('SL', 'S'), ('RL', 'Q')):
    chain = [top] + [f'{prefix}{k}' for k in range(1, SHUNT_UNITS)] + ['VSS']
    for k in range(SHUNT_UNITS):
        note = f'{top} shunt, {SHUNT_UNITS} units of the ladder unit' if k == 0 else 'as R1'
        ladder.res(f'R{prefix}{k + 1}', UNIT, chain[k], chain[k + 1], 'VSS', note, L=UNIT_LENGTH)

ladder.write('gen_fuse_ladder.py')
symbol('fuse_ladder', [('VSS', 'inout', 'bottom'), ('TLO', 'inout', 'left'), ('TNOM', 'inout', 'left'),
                       ('THI', 'inout', 'left'), ('SL', 'inout', 'right'), ('RL', 'inout', 'right')], 140, 80)
