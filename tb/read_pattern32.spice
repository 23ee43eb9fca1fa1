* read_pattern32: alternating 500 Ohm and 5 kOhm fuses of the 32-bit bank read in one mode code
.include ../spice/fuse_bank32.spice
.include bank_rig.spice
.include bank_seq_rig.spice

* SUPPLIES
vdda vdda 0 {vdd}
vddl vddl 0 {vdd}

* FUSES
* Even fuses intact at 500 Ohm, odd fuses blown at 5 kOhm, so every mode reads 0xAAAAAAAA.
rfuse0 FUSE0 0 500
rfuse1 FUSE1 0 5k
rfuse2 FUSE2 0 500
rfuse3 FUSE3 0 5k
rfuse4 FUSE4 0 500
rfuse5 FUSE5 0 5k
rfuse6 FUSE6 0 500
rfuse7 FUSE7 0 5k
rfuse8 FUSE8 0 500
rfuse9 FUSE9 0 5k
rfuse10 FUSE10 0 500
rfuse11 FUSE11 0 5k
rfuse12 FUSE12 0 500
rfuse13 FUSE13 0 5k
rfuse14 FUSE14 0 500
rfuse15 FUSE15 0 5k
rfuse16 FUSE16 0 500
rfuse17 FUSE17 0 5k
rfuse18 FUSE18 0 500
rfuse19 FUSE19 0 5k
rfuse20 FUSE20 0 500
rfuse21 FUSE21 0 5k
rfuse22 FUSE22 0 500
rfuse23 FUSE23 0 5k
rfuse24 FUSE24 0 500
rfuse25 FUSE25 0 5k
rfuse26 FUSE26 0 500
rfuse27 FUSE27 0 5k
rfuse28 FUSE28 0 500
rfuse29 FUSE29 0 5k
rfuse30 FUSE30 0 500
rfuse31 FUSE31 0 5k

* TESTER
* The mode pins hold the code given by the parameter mode (0 to 3), and reset release starts the read, so
* each mode code is its own run. A read of 32 bits ends near 8.7 us.
.param mode = 0
vrst rst_n 0 pwl(0 0 100n 0 100.2n {vdd})
vmode1 mode1 0 {vdd * floor(mode / 2)}
vmode0 mode0 0 {vdd * (mode - 2 * floor(mode / 2))}
vread read 0 0

* The maximum step is 2 ns. Where the analog solver rejects a step after the sequencer has run ahead
* of it, Icarus reports a time reversal and the run is void: at 10 ns this happened at ss_cold, and at
* 5 ns at ff_cold once the sense stage precharges SL in reset. Bypass and KLU change no read and cut
* the run time (doc/failures.rst).
.option bypass=1 klu
.tran 1n 9.3u 0 2n
.control
set num_threads=1
save STROBE DOUT TAP_LO TAP_NOM TAP_HI valid vdda mode1 mode0
save trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 trim10 trim11 trim12 trim13 trim14 trim15
save trim16 trim17 trim18 trim19 trim20 trim21 trim22 trim23 trim24 trim25 trim26 trim27 trim28 trim29 trim30 trim31
run

* THRESHOLDS
let vhalf = 0.5 * mean(vdda)
let vhi = 0.7 * mean(vdda)
let vlo = 0.3 * mean(vdda)
let correct = 0
let read_no = 2 * (mean(v(mode1)) gt vhalf) + (mean(v(mode0)) gt vhalf)

* BITS
* Bit k is read with the k-th strobe. DOUT is taken just before the sequencer captures it, the tap
* lines in the middle of the strobe, and trim once valid has risen after the read.
meas tran t_valid when v(valid)=$&vhalf rise=1
let k = 0
while k lt 32
  let bit_no = k
  let edge = k + 1
  meas tran t_strobe when v(STROBE)=$&vhalf rise=$&edge
  let t_dout = t_strobe + 140n
  let t_tap = t_strobe + 50n
  let t_trim = t_valid + 50n
  meas tran v_dout find v(DOUT) at=$&t_dout
  meas tran v_lo find v(TAP_LO) at=$&t_tap
  meas tran v_nom find v(TAP_NOM) at=$&t_tap
  meas tran v_hi find v(TAP_HI) at=$&t_tap
  meas tran v_trim find v(trim$&bit_no) at=$&t_trim

  * expected bit: odd fuses are blown
  let want = bit_no - 2 * floor(bit_no / 2)
  let dout_ok = (want eq 1) and (v_dout gt vhi) or (want eq 0) and (v_dout lt vlo)
  let trim_ok = (want eq 1) and (v_trim gt vhi) or (want eq 0) and (v_trim lt vlo)

  * expected tap: 00 and 11 normal, 01 margin-low, 10 margin-high
  let want_lo = read_no eq 1
  let want_hi = read_no eq 2
  let want_nom = (read_no eq 0) or (read_no eq 3)
  let lo_ok = want_lo and (v_lo gt vhi) or not want_lo and (v_lo lt vlo)
  let nom_ok = want_nom and (v_nom gt vhi) or not want_nom and (v_nom lt vlo)
  let hi_ok = want_hi and (v_hi gt vhi) or not want_hi and (v_hi lt vlo)
  let tap_ok = lo_ok and nom_ok and hi_ok

  let good = dout_ok and trim_ok and tap_ok
  let correct = correct + good
  echo bit read=$&read_no index=$&bit_no expected=$&want dout_v=$&v_dout trim_v=$&v_trim tap_ok=$&tap_ok ok=$&good
  let k = k + 1
end

let correct_reads = correct
print correct_reads
.endc
.end
