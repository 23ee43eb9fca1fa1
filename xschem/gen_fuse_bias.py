"""Types out fuse_bias.sch beside this file; fuse_bias.sym is drawn by hand."""

from schematic import Schematic

HEAD_OHM_UM = 345.83  # res_high_po head, per um of width


def poly_length(ohm, width):
    """res_high_po body length for a total resistance, heads included."""
    return round((ohm - HEAD_OHM_UM / (width + 0.156)) / 325 * width - 0.247, 2)


bias = Schematic('fuse_bias', {'VDD': 'inout', 'VSS': 'inout', 'PD': 'in', 'PDB': 'in', 'VCLAMP': 'out'})

# BETA MULTIPLIER
bias.mos('M3', 'pfet_01v8_lvt', 'NB', 'PB', 'VDD', 'VDD', 10, 2, 2, 'LVT, L 2: fits 1.62 V at ss_cold, low supply pull')
bias.mos('M4', 'pfet_01v8_lvt', 'PB', 'PB', 'VDD', 'VDD', 10, 2, 2, 'same as M3')
bias.mos('M1', 'nfet_01v8', 'NB', 'NB', 'VSS', 'VSS', 5, 1, 1, 'unit finger 5 um L 1')
bias.mos('M2', 'nfet_01v8', 'PB', 'NB', 'NR', 'VSS', 20, 1, 4, 'K = 4 unit fingers')
bias.res('R1', 'res_high_po_0p69', 'NR', 'VSS', 'VSS', 'about 11 uA at tt, 8 to 15 uA over corners; the drawn 0.69 um model', L=poly_length(6800, 0.69))

# CLAMP VOLTAGE
bias.mos('M5', 'pfet_01v8_lvt', 'VCLAMP', 'PB', 'VDD', 'VDD', 30, 2, 6, '3x core current: slews 5 pF in about 0.1 us')
bias.mos('M6', 'nfet_01v8', 'VCLAMP', 'CG', 'VSS', 'VSS', 30, 1, 6, 'clamp replica, L 1 and 5 um fingers, about 0.8 uA/um')
# R2 and R3 are series strings of one 12.5 kOhm unit, interleaved in the layout so that their ratio
# holds: four units (50 kOhm) over eight (100 kOhm), so the Vgs multiplier adds 0.5 Vgs.
UNIT_LENGTH = poly_length(12500, 0.69)
top = 'VCLAMP'
for k in range(1, 5):
    bottom = 'CG' if k == 4 else f'R2N{k}'
    note = 'Vgs multiplier top, 4 units: adds 0.5 Vgs, which cancels the rise of Vtrip with temperature and current' if k == 1 else 'as R2A'
    bias.res(f'R2{"ABCD"[k - 1]}', 'res_high_po_0p69', top, bottom, 'VSS', note, L=UNIT_LENGTH)
    top = bottom
for k in range(1, 9):
    bottom = 'VSS' if k == 8 else f'R3N{k}'
    note = 'Vgs multiplier bottom, 8 units of the R2 unit, so the ratio holds' if k == 1 else 'as R3A'
    bias.res(f'R3{"ABCDEFGH"[k - 1]}', 'res_high_po_0p69', top, bottom, 'VSS', note, L=UNIT_LENGTH)
    top = bottom
bias.mim('C1', 'VCLAMP', 'VSS', 35.5, '2.5 pF, top plate on VCLAMP: holds VCLAMP against the clamp kick')
bias.mim('C2', 'VCLAMP', 'VSS', 35.5, 'as C1')

# START-UP
bias.mos('M7', 'pfet_01v8', 'X', 'PD', 'VDD', 'VDD', 0.42, 15, 1, 'long: about 1 uA pull-up, off in power-down')
bias.mos('M8', 'nfet_01v8', 'X', 'NB', 'VSS', 'VSS', 1, 1, 1, 'detects bias running')
bias.mos('M9', 'nfet_01v8', 'PB', 'X', 'VSS', 'VSS', 1, 0.5, 1, 'injector')
bias.mos('M10', 'nfet_01v8', 'X', 'PD', 'VSS', 'VSS', 1, 0.15, 1, 'disables the injector in power-down')
bias.mos('M14', 'nfet_01v8', 'VSS', 'X', 'VSS', 'VSS', 4, 8, 1,
         'gate capacitor on X, 32 um2: holds X within 0.2 V of VSS against the PD edge, start-up still under 1 us')

# POWER-DOWN
bias.mos('M11', 'pfet_01v8', 'PB', 'PDB', 'VDD', 'VDD', 1, 0.35, 1, 'mirror gate to VDD, L 0.35 since L 0.15 leaks 0.2 uA at ff_hot')
bias.mos('M12', 'nfet_01v8', 'NB', 'PD', 'VSS', 'VSS', 1, 0.15, 1, 'NMOS gate to VSS')
bias.mos('M13', 'nfet_01v8', 'VCLAMP', 'PD', 'VSS', 'VSS', 2, 0.15, 1, 'VCLAMP to VSS')

bias.write('gen_fuse_bias.py')
