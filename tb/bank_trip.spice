* trip: fuse resistance at which DOUT trips on rising resistance, in each read mode, at the farthest and the nearest bit
.include ../spice/fuse_bank32.spice
.include bank_rig.spice

* SUPPLIES
vdda vdda 0 {vdd}
vddl vddl 0 {vdd}

* FUSES
* Fuses 0 and 15 are bench models whose resistance, in ohms, follows the voltage of their ramp source.
* Bit 0 sits at the end of the SL trunk and bit 15 beside its feed. The fuse under test rises slowly
* through the tap's trip after the sense node is released from reset, and the other stays at 500 Ohm.
vramp0 ramp0 0 pwl(0 1k)
vramp15 ramp15 0 500
bfuse0 FUSE0 0 i = v(FUSE0) / v(ramp0)
rfuse1 FUSE1 0 500
rfuse2 FUSE2 0 500
rfuse3 FUSE3 0 500
rfuse4 FUSE4 0 500
rfuse5 FUSE5 0 500
rfuse6 FUSE6 0 500
rfuse7 FUSE7 0 500
rfuse8 FUSE8 0 500
rfuse9 FUSE9 0 500
rfuse10 FUSE10 0 500
rfuse11 FUSE11 0 500
rfuse12 FUSE12 0 500
rfuse13 FUSE13 0 500
rfuse14 FUSE14 0 500
bfuse15 FUSE15 0 i = v(FUSE15) / v(ramp15)
rfuse16 FUSE16 0 500
rfuse17 FUSE17 0 500
rfuse18 FUSE18 0 500
rfuse19 FUSE19 0 500
rfuse20 FUSE20 0 500
rfuse21 FUSE21 0 500
rfuse22 FUSE22 0 500
rfuse23 FUSE23 0 500
rfuse24 FUSE24 0 500
rfuse25 FUSE25 0 500
rfuse26 FUSE26 0 500
rfuse27 FUSE27 0 500
rfuse28 FUSE28 0 500
rfuse29 FUSE29 0 500
rfuse30 FUSE30 0 500
rfuse31 FUSE31 0 500

* CONTROL PINS
* As during the strobe window of the bit under test: powered, latch open. SRST holds the sense node
* low for the first 200 ns.
vl_pd l_pd 0 0
vl_sel0 l_sel0 0 {vdd}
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
vl_tap_nom l_tap_nom 0 {vdd}
vl_tap_hi l_tap_hi 0 0
vl_srst l_srst 0 pwl(0 {vdd} 200n {vdd} 200.2n 0)
vl_strobe l_strobe 0 {vdd}

* REFERENCE CLAMP PROBE
* A kit device of the clamp's size, held at the clamp's terminal voltages by sources that draw nothing
* from the core, gives its vdsat, so the figure still reads once the bank is drawn and its devices are
* renumbered. Under mismatch the probe has a draw of its own, about 0.75 mV of threshold.
e_probe_d probe_d 0 xdut.xsense.mg 0 1
e_probe_g probe_g 0 xdut.vclamp 0 1
e_probe_s probe_s 0 xdut.rl 0 1
xprobe probe_d probe_g probe_s 0 sky130_fd_pr__nfet_01v8 L=1 W=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
+ nrd=0.0073 nrs=0.0073 sa=0 sb=0 sd=0 mult=1

.control
set num_threads=1
save DOUT vdda ramp0 ramp15 xdut.out xdut.xsense.mg xdut.rl @m.xprobe.msky130_fd_pr__nfet_01v8[vdsat]
op
let vs = v(vdda)
set vsupply = "$&vs"

* RAMPS
* One read a mode at each bit: margin-low, normal, margin-high. The slow ramp rises by 0.63 times the
* tap's typical value in 40 us. A ten times faster ramp over 0.72 to 1.35 times the tap, which holds the
* corners and 3 sigma of mismatch, finds the trip first, and the slow ramp then runs from 3% of the tap
* below that to 1% above it. Where the slow ramp misses its window, it runs over the whole span. A DC
* sweep can't stand in here: the sign-off runs solve every point of a DC sweep afresh, so the Schmitt
* keeps no state and DOUT would flip near its falling threshold.
foreach bit 0 15
  if $bit eq 0
    alter vl_sel0 dc = $vsupply
    alter vl_sel15 dc = 0
    alter @vramp15[pwl] = [ 0 500 1 500 ]
  else
    alter vl_sel0 dc = 0
    alter vl_sel15 dc = $vsupply
    alter @vramp0[pwl] = [ 0 500 1 500 ]
  end
  foreach mode 0 1 2
    let v_lo = $vsupply * ($mode eq 0)
    let v_nom = $vsupply * ($mode eq 1)
    let v_hi = $vsupply * ($mode eq 2)
    alter vl_tap_lo dc = $&v_lo
    alter vl_tap_nom dc = $&v_nom
    alter vl_tap_hi dc = $&v_hi
    let tap = 970 + 970 * ($mode eq 1) + 2425 * ($mode eq 2)
    set tap_ohm = "$&tap"

    * Vectors live in the plot of the analysis that made them, so the passes hand on set variables.
    foreach pass 0 1 2
      let r_start = 0.72 * $tap_ohm
      let r_stop = 1.35 * $tap_ohm
      let t_stop = 40.3u
      if $pass eq 0
        let t_stop = 4.3u
      end
      if $pass eq 1
        let r_start = $r_coarse - 0.03 * $tap_ohm
        let r_stop = $r_coarse + 0.01 * $tap_ohm
        let t_stop = 300n + 0.04 * 40u / 0.63
      end
      set ramp_start = "$&r_start"
      set ramp_stop = "$&r_stop"
      set ramp_end = "$&t_stop"
      if $bit eq 0
        alter @vramp0[pwl] = [ 0 $ramp_start 300n $ramp_start $ramp_end $ramp_stop ]
      else
        alter @vramp15[pwl] = [ 0 $ramp_start 300n $ramp_start $ramp_end $ramp_stop ]
      end
      tran 2n $ramp_end 0 20n

      let vh = 0.5 * $vsupply
      meas tran dout_start find v(DOUT) at=300n
      meas tran dout_top max v(DOUT) from=300n
      set inside = 0
      if (dout_start le vh) and (dout_top gt vh)
        set inside = 1
        meas tran t_trip when v(DOUT)=$&vh rise=1 from=300n
        meas tran r_trip find v(ramp$bit) at=$&t_trip
      end

      * A trip outside the whole span is reported at the end that it lies beyond. Both ends lie outside
      * every row's limits, so such a read fails its row instead of voiding the run.
      if $pass eq 0
        if $inside eq 0
          if dout_start gt vh
            echo trip below the ramp in mode $mode at bit $bit
            let t_trip = 300n
            let r_trip = $ramp_start
          else
            echo trip above the ramp in mode $mode at bit $bit
            let t_trip = 40.2u
            let r_trip = $ramp_stop
          end
          break
        end
        set r_coarse = "$&r_trip"
      else
        if $inside eq 1
          break
        end
        if $pass eq 2
          echo trip not found by the slow ramp in mode $mode at bit $bit
          let t_trip = 40.2u
          let r_trip = $ramp_stop
        end
      end
    end

    * The farthest bit is judged, and the nearest is printed beside it under its own name.
    if $bit eq 0
      let margin = v(xdut.xsense.mg) - v(xdut.rl) - @m.xprobe.msky130_fd_pr__nfet_01v8[vdsat]
      meas tran ref_sat_margin find margin at=$&t_trip
      if $mode eq 0
        let r_margin_low = r_trip
        print r_margin_low
      end
      if $mode eq 1
        let r_normal = r_trip
        print r_normal
      end
      if $mode eq 2
        let r_margin_high = r_trip
        print r_margin_high
      end
    else
      if $mode eq 0
        let r_margin_low_nearest = r_trip
        print r_margin_low_nearest
      end
      if $mode eq 1
        let r_normal_nearest = r_trip
        print r_normal_nearest
      end
      if $mode eq 2
        let r_margin_high_nearest = r_trip
        print r_margin_high_nearest
      end
    end
  end
end
.endc
.end
