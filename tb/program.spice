* program: program current, blow in one pulse, unselected fuse, and a pulse with VPP tied to VDD
.include prog_fuse.spice
.include bit_pair_rig.spice

* SUPPLIES
* VPP is the corner's program supply. The second run ties it to VDD.
vdd VDD 0 {vdd}
vss VSS 0 0
vpp VPP 0 {vpp}

* BITS
* Two bits share SL, which carries the ladder's 10 kOhm shunt as in the bank. Bit 0 holds a fresh
* 100 Ohm fuse and bit 1 a fresh 250 Ohm one, and each is pulsed in turn while the other is unselected.
xbit0 VDD VSS VPP FUSE0 SL SEL0 PGM0 fuse_bit
xbit1 VDD VSS VPP FUSE1 SL SEL1 PGM1 fuse_bit
xfuse0 FUSE0 VSS prog_fuse r_fresh=100
xfuse1 FUSE1 VSS prog_fuse r_fresh=250
rshunt SL VSS 10k
csl SL VSS 2p

* CONTROL
* Logic levels with 200 ps edges into the kit buffers of bit_pair_rig.spice. PGM0 is high from 1 to
* 11 us, PGM1 from 14 to 24 us.
vl_sel0 l_sel0 0 0
vl_sel1 l_sel1 0 0
vl_pgm0 l_pgm0 0 pwl(0 0 1u 0 1.0002u {vdd} 11u {vdd} 11.0002u 0)
vl_pgm1 l_pgm1 0 pwl(0 0 14u 0 14.0002u {vdd} 24u {vdd} 24.0002u 0)

.tran 5n 27u
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save VDD VSS VPP FUSE0 FUSE1 SEL0 SEL1 PGM0 PGM1 xfuse0.current xfuse1.current xfuse0.heat xfuse1.heat
+ xbit0.sel_bar xbit0.sel_buf xbit0.pgm_bar xbit0.pgm_buf xbit1.sel_bar xbit1.sel_buf xbit1.pgm_bar xbit1.pgm_buf
+ l_sel0 l_sel1 l_pgm0 l_pgm1 xdrv_sel0.a_27_47# xdrv_sel1.a_27_47# xdrv_pgm0.a_27_47# xdrv_pgm1.a_27_47#
run

* FRESH FUSE CURRENT
* Averaged over the first microsecond of each pulse, before the bench fuse can blow.
meas tran i_fresh_100 avg v(xfuse0.current) from=1.5u to=2.5u
meas tran i_fresh_250 avg v(xfuse1.current) from=14.5u to=15.5u
print i_fresh_100 i_fresh_250

* BLOW AND STRESS
let heat0 = v(xfuse0.heat)
let heat1 = v(xfuse1.heat)
let blown_100 = heat0[length(heat0) - 1] ge 2
let blown_250 = heat1[length(heat1) - 1] ge 2
meas tran peak0 max v(xfuse0.current)
meas tran peak1 max v(xfuse1.current)
let i_peak = peak0
if peak1 gt peak0
  let i_peak = peak1
end
print blown_100 blown_250 i_peak

* UNSELECTED FUSE
meas tran unselected0 max v(FUSE1) from=1u to=11.5u
meas tran unselected1 max v(FUSE0) from=14u to=24.5u
let v_unselected = 1e3 * unselected0
if unselected1 gt unselected0
  let v_unselected = 1e3 * unselected1
end
print v_unselected

* THIN-OXIDE EXCURSION AND STRESS
* Every node on a thin-oxide device, for sector_fuse.excursion, which runs after the deck. The kit
* buffers' inner net is a_27_47#.
wrdata excursion_program.txt VDD VSS SEL0 SEL1 PGM0 PGM1 xbit0.sel_bar xbit0.sel_buf xbit0.pgm_bar xbit0.pgm_buf
+ xbit1.sel_bar xbit1.sel_buf xbit1.pgm_bar xbit1.pgm_buf l_sel0 l_sel1 l_pgm0 l_pgm1
+ xdrv_sel0.a_27_47# xdrv_sel1.a_27_47# xdrv_pgm0.a_27_47# xdrv_pgm1.a_27_47#

* VPP TIED TO VDD
* The same two pulses with VPP at VDD. The current must stay under the bench fuse's 5 mA blow current.
let vdd_level = v(VDD)[0]
alter vpp dc = $&vdd_level
run
meas tran tied0 max v(xfuse0.current) from=1u to=11.5u
meas tran tied1 max v(xfuse1.current) from=14u to=24.5u
let i_vpp_at_vdd = tied0
if tied1 gt tied0
  let i_vpp_at_vdd = tied1
end
let heat0 = v(xfuse0.heat)
let heat1 = v(xfuse1.heat)
let blown_vpp_at_vdd = (heat0[length(heat0) - 1] ge 2) + (heat1[length(heat1) - 1] ge 2)
print i_vpp_at_vdd blown_vpp_at_vdd
wrdata excursion_vpp_at_vdd.txt VDD VSS SEL0 SEL1 PGM0 PGM1 xbit0.sel_bar xbit0.sel_buf xbit0.pgm_bar xbit0.pgm_buf
+ xbit1.sel_bar xbit1.sel_buf xbit1.pgm_bar xbit1.pgm_buf l_sel0 l_sel1 l_pgm0 l_pgm1
+ xdrv_sel0.a_27_47# xdrv_sel1.a_27_47# xdrv_pgm0.a_27_47# xdrv_pgm1.a_27_47#
.endc
.end
