* ladder_dc: tap ratios and shunt match of the reference ladder, DC
xdut 0 TLO TNOM THI SL RL fuse_ladder

* TAP AND SHUNT DRIVE
* Each line is held at the fuse voltage at trip through the on-resistance of a tap switch. The tap
* under test gets 30 Ohm, the two others 1 TOhm, as their off switches leave them.
vtap tap_drive 0 0.2
vm_tlo tap_drive lo_in 0
vm_tnom tap_drive nom_in 0
vm_thi tap_drive hi_in 0
rs_tlo lo_in TLO 30
rs_tnom nom_in TNOM 1e12
rs_thi hi_in THI 1e12
vsl sl_drive 0 0.2
vm_sl sl_drive sl_in 0
rs_sl sl_in SL 30
vrl rl_drive 0 0.2
vm_rl rl_drive rl_in 0
rs_rl rl_in RL 30

.control
set num_threads=1
save TLO TNOM THI SL RL vm_tlo#branch vm_tnom#branch vm_thi#branch vm_sl#branch vm_rl#branch

* TAP RESISTANCES
* Each op opens a new plot, so the values are carried in shell variables.
op
let r_tlo = v(TLO) / i(vm_tlo)
let r_sl = v(SL) / i(vm_sl)
let r_rl = v(RL) / i(vm_rl)
print r_tlo
print r_sl
print r_rl
set value_lo = "$&r_tlo"
set value_sl = "$&r_sl"
set value_rl = "$&r_rl"
alter rs_tlo resistance = 1e12
alter rs_tnom resistance = 30
op
let r_tnom = v(TNOM) / i(vm_tnom)
print r_tnom
set value_nom = "$&r_tnom"
alter rs_tnom resistance = 1e12
alter rs_thi resistance = 30
op
let r_thi = v(THI) / i(vm_thi)
print r_thi

* RATIO ERRORS
* In percent of the ideal ratio: TNOM/TLO = 2, THI/TLO = 3.5, SL/RL = 1.
let ratio_error = 100 * ($value_nom / (2 * $value_lo) - 1)
print ratio_error
let ratio_error = 100 * (r_thi / (3.5 * $value_lo) - 1)
print ratio_error
let ratio_error = 100 * ($value_sl / $value_rl - 1)
print ratio_error
.endc
.end
