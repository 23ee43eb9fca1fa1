* prog_supply: fuse current through the supply sequences, and VDD lost in the middle of a pulse
.include prog_fuse.spice
.include bit_pair_rig.spice

* SUPPLIES
* 0 to 12 us: VPP ramps in 1 us with VDD at 0. 13 us: VDD ramps in 1 us with VPP up. 24 to 30 us:
* power-down with both up. 30 us: VDD falls in 1 us. 36 us: VDD returns. 40 us: a pulse starts,
* and VDD falls in 1 us from 40.5 us, before the fresh fuse can blow.
vdd VDD 0 pwl(0 0 13u 0 14u {vdd} 30u {vdd} 31u 0 36u 0 37u {vdd} 40.5u {vdd} 41.5u 0)
vss VSS 0 0
vpp VPP 0 pwl(0 0 1u 0 2u {vpp})

* CONTROL
* Both bits get the pulse through their kit buffers of bit_pair_rig.spice, which run from VDD. The
* logic before them is on the same VDD, so its level follows VDD down too.
vlogic pgm_logic 0 pwl(0 0 40u 0 40.0002u 1 50u 1 50.0002u 0)
bpgm0 l_pgm0 VSS v = v(VDD) * v(pgm_logic)
bpgm1 l_pgm1 VSS v = v(VDD) * v(pgm_logic)
vl_sel0 l_sel0 VSS 0
vl_sel1 l_sel1 VSS 0

* BITS
* Bit 0 holds a fresh 100 Ohm fuse, bit 1 a fuse already blown to 10 kOhm. Both get the pulse.
xbit0 VDD VSS VPP FUSE0 SL SEL0 PGM0 fuse_bit
xbit1 VDD VSS VPP FUSE1 SL SEL1 PGM1 fuse_bit
xfuse0 FUSE0 VSS prog_fuse r_fresh=100
xfuse1 FUSE1 VSS prog_fuse r_fresh=100 pre_blown=1
rshunt SL VSS 10k
csl SL VSS 2p

.tran 5n 52u
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save VDD VSS VPP PGM0 PGM1 SEL0 SEL1 xfuse0.current xfuse1.current xbit0.drive xbit1.drive
+ xbit0.sel_bar xbit0.sel_buf xbit0.pgm_bar xbit0.pgm_buf xbit1.sel_bar xbit1.sel_buf xbit1.pgm_bar xbit1.pgm_buf
+ l_sel0 l_sel1 l_pgm0 l_pgm1 xdrv_sel0.a_27_47# xdrv_sel1.a_27_47# xdrv_pgm0.a_27_47# xdrv_pgm1.a_27_47#
run

* FUSE CURRENT IN EACH SEQUENCE
* The larger of the two fuses, in uA. The last window opens 1 us after VDD has reached 0.
let fuse_current = 1e3 * abs(v(xfuse0.current))
let blown_current = 1e3 * abs(v(xfuse1.current))
meas tran fresh max fuse_current from=0 to=12u
meas tran blown max blown_current from=0 to=12u
let i_vpp_ramp = fresh + (blown - fresh) * (blown gt fresh)
meas tran fresh max fuse_current from=12u to=24u
meas tran blown max blown_current from=12u to=24u
let i_vdd_ramp = fresh + (blown - fresh) * (blown gt fresh)
meas tran fresh max fuse_current from=25u to=30u
meas tran blown max blown_current from=25u to=30u
let i_powerdown = fresh + (blown - fresh) * (blown gt fresh)
meas tran fresh max fuse_current from=30u to=36u
meas tran blown max blown_current from=30u to=36u
let i_vdd_fall = fresh + (blown - fresh) * (blown gt fresh)
meas tran fresh max fuse_current from=42.5u to=52u
meas tran blown max blown_current from=42.5u to=52u
let i_vdd_lost_in_pulse = fresh + (blown - fresh) * (blown gt fresh)
print i_vpp_ramp i_vdd_ramp i_powerdown i_vdd_fall i_vdd_lost_in_pulse

* THIN-OXIDE EXCURSION AND STRESS
* Every node on a thin-oxide device, for sector_fuse.excursion, which runs after the deck. The kit
* buffers' inner net is a_27_47#.
wrdata excursion_prog_supply.txt VDD VSS PGM0 PGM1 SEL0 SEL1 xbit0.sel_bar xbit0.sel_buf xbit0.pgm_bar
+ xbit0.pgm_buf xbit1.sel_bar xbit1.sel_buf xbit1.pgm_bar xbit1.pgm_buf l_sel0 l_sel1 l_pgm0 l_pgm1
+ xdrv_sel0.a_27_47# xdrv_sel1.a_27_47# xdrv_pgm0.a_27_47# xdrv_pgm1.a_27_47#
.endc
.end
