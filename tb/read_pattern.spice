* read_pattern: alternating 500 Ohm and 5 kOhm fuses read in all four mode codes
.include ../spice/fuse_read.spice
.include core_rig.spice
.include seq_rig.spice

* SUPPLIES
vdda vdda 0 {vdd}
vddl vddl 0 {vdd}

* FUSES
* Even fuses intact at 500 Ohm, odd fuses blown at 5 kOhm, so every mode reads 10101010.
rfuse0 FUSE0 0 500
rfuse1 FUSE1 0 5k
rfuse2 FUSE2 0 500
rfuse3 FUSE3 0 5k
rfuse4 FUSE4 0 500
rfuse5 FUSE5 0 5k
rfuse6 FUSE6 0 500
rfuse7 FUSE7 0 5k

* TESTER
* Reset release reads in mode 00. The mode 01 read request is held for 5 us, longer than a read,
* to show that a held level starts no second read; modes 10 and 11 follow with short pulses.
vclk clk 0 pulse(0 {vdd} 25n 200p 200p 24.8n 50n)
vrst rst_n 0 pwl(0 0 100n 0 100.2n {vdd})
vmode1 mode1 0 pwl(0 0 9.4u 0 9.4002u {vdd})
vmode0 mode0 0 pwl(0 0 4u 0 4.0002u {vdd} 9.4u {vdd} 9.4002u 0 13.6u 0 13.6002u {vdd})
vread read 0 pwl(0 0 4.2u 0 4.2002u {vdd} 9.2u {vdd} 9.2002u 0 9.6u 0 9.6002u {vdd} 9.8u {vdd} 9.8002u 0
+ 13.8u 0 13.8002u {vdd} 14u {vdd} 14.0002u 0)

* The figure is a count of reads, so bypass, KLU and a 5 ns step between events serve here. They
* change no read at any corner and cut the run time.
.option bypass=1 klu
.tran 1n 18u 0 5n
.control
save STROBE DOUT TAP_LO TAP_NOM TAP_HI valid trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 vdda
run

* THRESHOLDS
let vhalf = 0.5 * mean(vdda)
let vhi = 0.7 * mean(vdda)
let vlo = 0.3 * mean(vdda)
let wrong = 0
let correct = 0

* BITS
* Bit k is read with the k-th strobe. DOUT is taken just before the sequencer captures it, the tap
* lines in the middle of the strobe, and trim once valid has risen after that read.
let k = 0
while k lt 32
  let read_no = floor(k / 8)
  let bit_no = k - 8 * read_no
  let edge = k + 1
  let done = read_no + 1
  meas tran t_strobe when v(STROBE)=$&vhalf rise=$&edge
  meas tran t_valid when v(valid)=$&vhalf rise=$&done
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
