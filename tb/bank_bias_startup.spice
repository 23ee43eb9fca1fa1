* bias_startup: bias and clamp gate settling from a fast and a slow supply ramp and from power-down release
.include ../spice/fuse_bank32.spice
.include bank_rig.spice

* SUPPLIES
* Both supplies ramp in 10 ns from 100 ns, with the bank out of power-down. The second run ramps
* them in 100 us instead, with PD held low. VPP stays at its corner value throughout.
vdda vdda 0 pwl(0 0 100n 0 110n {vdd})
vddl vddl 0 pwl(0 0 100n 0 110n {vdd})

* FUSES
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

* CONTROL PINS
* Sense node held in reset, nothing selected. PD is raised at 3 us and released at 5 us.
vl_pd l_pd 0 pwl(0 0 3u 0 3.0002u {vdd} 5u {vdd} 5.0002u 0)
vl_sel0 l_sel0 0 0
vl_sel1 l_sel1 0 0
vl_sel2 l_sel2 0 0
vl_sel3 l_sel3 0 0
vl_sel4 l_sel4 0 0
vl_sel5 l_sel5 0 0
vl_sel6 l_sel6 0 0
vl_sel7 l_sel7 0 0
vl_sel8 l_sel8 0 0
vl_sel9 l_sel9 0 0
vl_sel10 l_sel10 0 0
vl_sel11 l_sel11 0 0
vl_sel12 l_sel12 0 0
vl_sel13 l_sel13 0 0
vl_sel14 l_sel14 0 0
vl_sel15 l_sel15 0 0
vl_sel16 l_sel16 0 0
vl_sel17 l_sel17 0 0
vl_sel18 l_sel18 0 0
vl_sel19 l_sel19 0 0
vl_sel20 l_sel20 0 0
vl_sel21 l_sel21 0 0
vl_sel22 l_sel22 0 0
vl_sel23 l_sel23 0 0
vl_sel24 l_sel24 0 0
vl_sel25 l_sel25 0 0
vl_sel26 l_sel26 0 0
vl_sel27 l_sel27 0 0
vl_sel28 l_sel28 0 0
vl_sel29 l_sel29 0 0
vl_sel30 l_sel30 0 0
vl_sel31 l_sel31 0 0
vl_tap_lo l_tap_lo 0 0
vl_tap_nom l_tap_nom 0 0
vl_tap_hi l_tap_hi 0 0
vl_srst l_srst 0 pwl(0 0 100n 0 110n {vdd})
vl_strobe l_strobe 0 0

.tran 1n 8u
.control
set num_threads=1
save vdda PD xdut.vclamp xdut.xbias.nr
run

* SETTLING
* The bias current is read as its voltage on the beta multiplier's resistor (node nr), and the error
* is the larger of its and VCLAMP's relative errors from their final values. A ramp's time runs from the
* supply's 99% point to the last exit from the 2% band after it, and is zero where both are inside the
* band at that point and stay there, so it is never negative. PD release is timed from PD falling.
let v_final = v(vdda)[length(vdda) - 1]
set supply = "$&v_final"
let v_ramp = 0.99 * v_final
let vh = 0.5 * v_final
meas tran t_ramp_end when v(vdda)=$&v_ramp rise=1
meas tran t_release when v(PD)=$&vh fall=1
meas tran clamp_on find v(xdut.vclamp) at=2.9u
meas tran bias_on find v(xdut.xbias.nr) at=2.9u
meas tran clamp_end find v(xdut.vclamp) at=7.9u
meas tran bias_end find v(xdut.xbias.nr) at=7.9u

let clamp_error = abs(v(xdut.vclamp) / clamp_on - 1)
let bias_error = abs(v(xdut.xbias.nr) / bias_on - 1)
let settle_error = 0.5 * (clamp_error + bias_error + abs(clamp_error - bias_error))
meas tran error_after max settle_error from=$&t_ramp_end to=2.9u
let t_exit = t_ramp_end
if error_after gt 0.02
  meas tran t_exit when settle_error=0.02 cross=last from=$&t_ramp_end to=2.9u
end
let t_settle = 1e6 * (t_exit - t_ramp_end)
echo supply ramp of 10 ns
print t_settle

let clamp_error = abs(v(xdut.vclamp) / clamp_end - 1)
let bias_error = abs(v(xdut.xbias.nr) / bias_end - 1)
let settle_error = 0.5 * (clamp_error + bias_error + abs(clamp_error - bias_error))
meas tran t_exit when settle_error=0.02 cross=last from=$&t_release to=7.9u
let t_settle = 1e6 * (t_exit - t_release)
echo PD release
print t_settle

* SLOW RAMP
alter @vdda[pwl] = [ 0 0 1u 0 101u $supply ]
alter @vddl[pwl] = [ 0 0 1u 0 101u $supply ]
alter @vl_srst[pwl] = [ 0 0 1u 0 101u $supply ]
alter @vl_pd[pwl] = [ 0 0 1 0 ]
tran 20n 106u 0 50n

let v_ramp = 0.99 * $supply
meas tran t_ramp_end when v(vdda)=$&v_ramp rise=1
meas tran clamp_end find v(xdut.vclamp) at=105.9u
meas tran bias_end find v(xdut.xbias.nr) at=105.9u
let clamp_error = abs(v(xdut.vclamp) / clamp_end - 1)
let bias_error = abs(v(xdut.xbias.nr) / bias_end - 1)
let settle_error = 0.5 * (clamp_error + bias_error + abs(clamp_error - bias_error))
meas tran error_after max settle_error from=$&t_ramp_end to=105.9u
let t_exit = t_ramp_end
if error_after gt 0.02
  meas tran t_exit when settle_error=0.02 cross=last from=$&t_ramp_end to=105.9u
end
let t_settle = 1e6 * (t_exit - t_ramp_end)
echo supply ramp of 100 us
print t_settle
.endc
.end
