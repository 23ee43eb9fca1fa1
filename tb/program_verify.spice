* program_verify: fuse_seq32 refuses a keyed request with VPP at VDD, then blows and verifies the same bit
.include ../spice/fuse_bank32.spice
.include bank_prog_rig.spice
.include bank_prog_seq_rig.spice
.include prog_fuse.spice

* SUPPLIES
* VPP stays at VDD through the first request and ramps to the corner's program supply from 10.6 to 11.1 us.
vdda vdda 0 {vdd}
vddl vddl 0 {vdd}
vvpp vpp 0 pwl(0 {vdd} 10.6u {vdd} 11.1u {vpp})

* FUSES
* Bit 5, eleven trunk segments from the SL feed, holds a fresh 250 Ohm bench fuse, which draws the least
* program current and so is the slowest to blow. The other bits keep the pattern of read_pattern32.
rfuse0 FUSE0 0 500
rfuse1 FUSE1 0 5k
rfuse2 FUSE2 0 500
rfuse3 FUSE3 0 5k
rfuse4 FUSE4 0 500
xfuse5 FUSE5 0 prog_fuse r_fresh=250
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
* Reset release reads in mode 00, which ends near 8.7 us. Both requests are for bit 5 with the key 0xA5,
* the first at 9.2 us with VPP at VDD and the second at 11.3 us with VPP up.
vrst rst_n 0 pwl(0 0 100n 0 100.2n {vdd})
vmode1 mode1 0 0
vmode0 mode0 0 0
vread read 0 0
vprog prog 0 pwl(0 0 9.2u 0 9.2002u {vdd} 9.6u {vdd} 9.6002u 0 11.3u 0 11.3002u {vdd} 11.7u {vdd} 11.7002u 0)
vaddr4 prog_addr4 0 0
vaddr3 prog_addr3 0 0
vaddr2 prog_addr2 0 {vdd}
vaddr1 prog_addr1 0 0
vaddr0 prog_addr0 0 {vdd}
vkey7 prog_key7 0 {vdd}
vkey6 prog_key6 0 0
vkey5 prog_key5 0 {vdd}
vkey4 prog_key4 0 0
vkey3 prog_key3 0 0
vkey2 prog_key2 0 {vdd}
vkey1 prog_key1 0 0
vkey0 prog_key0 0 {vdd}

.tran 1n 26.3u
.control
set num_threads=1
save vdda vpp valid PGM5 VPPDET_EN VPP_OK prog_busy prog_done prog_fail prog_refused xfuse5.current xfuse5.heat
save FUSE0 FUSE1 FUSE2 FUSE3 FUSE4 FUSE5 FUSE6 FUSE7 FUSE8 FUSE9 FUSE10 FUSE11 FUSE12 FUSE13 FUSE14 FUSE15 FUSE16 FUSE17 FUSE18 FUSE19 FUSE20 FUSE21 FUSE22 FUSE23 FUSE24 FUSE25 FUSE26 FUSE27 FUSE28 FUSE29 FUSE30 FUSE31

* THIN-OXIDE NETS
* Every net on a thin-oxide device, for sector_fuse.excursion. The kit buffers' inner net is a_27_47#.
* The file takes this list rather than all, which would repeat the time scale as a column.
set probes = ( vdda vddl l_pd l_srst l_strobe l_tap_hi l_tap_lo l_tap_nom l_vppdet_en pd srst strobe tap_hi )
set probes = ( $probes tap_lo tap_nom vppdet_en vpp_ok dout dout_l xrcv.a_27_47# xdrv_pd.a_27_47# )
set probes = ( $probes xdrv_srst.a_27_47# xdrv_strobe.a_27_47# xdrv_tap_hi.a_27_47# xdrv_tap_lo.a_27_47# )
set probes = ( $probes xdrv_tap_nom.a_27_47# xdrv_vppdet_en.a_27_47# xdut.out xdut.out_n xdut.pd_bar )
set probes = ( $probes xdut.pd_buf xdut.rl xdut.sl xdut.srst_bar xdut.srst_buf xdut.strobe_bar xdut.strobe_buf )
set probes = ( $probes xdut.tap_hi_bar xdut.tap_hi_buf xdut.tap_lo_bar xdut.tap_lo_buf xdut.tap_nom_bar )
set probes = ( $probes xdut.tap_nom_buf xdut.vclamp xdut.xbias.cg xdut.xbias.nb xdut.xbias.nr xdut.xbias.pb )
set probes = ( $probes xdut.xbias.x xdut.xlatch.enb xdut.xlatch.keep xdut.xlatch.out_b xdut.xlatch.store )
set probes = ( $probes xdut.xlatch.store_b xdut.xschmitt.mid_n xdut.xschmitt.mid_p xdut.xsense.mg )
set probes = ( $probes xdut.xsense.d4 xdut.xsense.srst_n )
set probes = ( $probes xdut.xvppdet.en_bar xdut.xvppdet.en_buf xdut.xvppdet.nor_mid xdut.xvppdet.ok_bar )
let k = 0
while k lt 32
  set bit = $&k
  set probes = ( $probes sel{$bit} pgm{$bit} l_sel{$bit} xdrv_sel{$bit}.a_27_47# )
  set probes = ( $probes xdut.xbit{$bit}.sel_bar xdut.xbit{$bit}.sel_buf xdut.xbit{$bit}.pgm_bar xdut.xbit{$bit}.pgm_buf )
  let k = k + 1
end
set probes = ( $probes l_pgm5 xdrv_pgm5.a_27_47# )
save $probes
run

set wr_vecnames
set wr_singlescale
wrdata excursion_program_verify.txt $probes

let vhalf = 0.5 * mean(vdda)
let last = length(time) - 1
let before = last - 1

* REFUSED REQUEST
* From the first request's edge until VPP starts to rise. The refusal counts only if the first read had
* completed by then and PGM5 stayed low, since an early request is refused for another reason.
let window = (time ge 9.2u) and (time le 10.6u)
let read_done = vecmax(v(valid) * ((time ge 9.1u) and (time le 9.2u))) gt vhalf
let refused_pulse = vecmax(v(prog_refused) * window) gt vhalf
let pgm_seen = vecmax(v(PGM5) * window) gt vhalf
let pv_refused = read_done and refused_pulse and not pgm_seen
print pv_refused

* FUSE CURRENT IN THE REFUSED REQUEST
* Even bits hold 500 Ohm and odd bits 5 kOhm. The bench fuse gives its own current in mA.
let peak = vecmax(abs(v(xfuse5.current)) * window) * 1e-3
let k = 0
while k lt 32
  if k ne 5
    let ohms = 500 + 4500 * (k - 2 * floor(k / 2))
    let current = vecmax(abs(v(FUSE$&k)) * window) / ohms
    if current gt peak
      let peak = current
    end
  end
  let k = k + 1
end
let pv_current_refused_ua = 1e6 * peak
print pv_current_refused_ua

* PROGRAM AND VERIFY
let heat = v(xfuse5.heat)
let pv_blown = heat[last] ge 2
let done = v(prog_done)
let pv_done = (done[last] gt vhalf) and (vecmax(v(prog_fail)) lt vhalf)
let high = v(PGM5) gt vhalf
let rises = high[1,$&last] * (1 - high[0,$&before])
let pv_pulses = mean(rises) * length(rises)
let pv_peak_ma = vecmax(v(xfuse5.current))
print pv_blown pv_done pv_pulses pv_peak_ma

* Times of the pulse, the blow and the result, for the log only.
let t_pulse = vecmin(time + 1 * (v(PGM5) lt vhalf))
let t_blown = vecmin(time + 1 * (heat lt 2))
let t_done = vecmin(time + 1 * (v(prog_done) lt vhalf))
echo times: pulse $&t_pulse s, blown $&t_blown s, done $&t_done s (1 s where never)
.endc
.end
