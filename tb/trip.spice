* trip: fuse resistance at which DOUT trips on rising resistance, in each read mode
.include ../spice/fuse_read.spice
.include core_rig.spice

* SUPPLIES
vdda vdda 0 {vdd}
vddl vddl 0 {vdd}

* FUSES
* Fuse 0 is a bench model whose resistance, in ohms, follows the voltage of vramp. It rises slowly
* through the tap's trip after the sense node is released from reset, as in a read of a fuse that is
* a little higher each time. The others stay intact.
vramp ramp 0 pwl(0 1k)
bfuse0 FUSE0 0 i = v(FUSE0) / v(ramp)
rfuse1 FUSE1 0 500
rfuse2 FUSE2 0 500
rfuse3 FUSE3 0 500
rfuse4 FUSE4 0 500
rfuse5 FUSE5 0 500
rfuse6 FUSE6 0 500
rfuse7 FUSE7 0 500

* CONTROL PINS
* As during the strobe window of bit 0: powered, fuse 0 selected, latch open. SRST holds the sense
* node low for the first 200 ns.
vl_pd l_pd 0 0
vl_sel0 l_sel0 0 {vdd}
vl_sel1 l_sel1 0 0
vl_sel2 l_sel2 0 0
vl_sel3 l_sel3 0 0
vl_sel4 l_sel4 0 0
vl_sel5 l_sel5 0 0
vl_sel6 l_sel6 0 0
vl_sel7 l_sel7 0 0
vl_tap_lo l_tap_lo 0 0
vl_tap_nom l_tap_nom 0 {vdd}
vl_tap_hi l_tap_hi 0 0
vl_srst l_srst 0 pwl(0 {vdd} 200n {vdd} 200.2n 0)
vl_strobe l_strobe 0 {vdd}

* REFERENCE CLAMP PROBE
* The drawn sense stage is extracted with its devices renumbered, so the clamp's own vdsat can't be
* read by name. A kit device of the clamp's size, held at the clamp's terminal voltages by sources that
* draw nothing from the core, gives its vdsat. Under mismatch the probe has a draw of its own, about
* 0.75 mV of threshold, which is small against the margin.
e_probe_d probe_d 0 xdut.xsense.mg 0 1
e_probe_g probe_g 0 xdut.vclamp 0 1
e_probe_s probe_s 0 xdut.rl 0 1
xprobe probe_d probe_g probe_s 0 sky130_fd_pr__nfet_01v8 L=1 W=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
+ nrd=0.0073 nrs=0.0073 sa=0 sb=0 sd=0 mult=1

.control
set num_threads=1
save DOUT vdda ramp xdut.out xdut.xsense.mg xdut.rl @m.xprobe.msky130_fd_pr__nfet_01v8[vdsat]
op
let vs = v(vdda)
set vsupply = "$&vs"

* RAMPS
* One read a mode: margin-low, normal, margin-high. The slow ramp rises by 0.63 times the tap's typical
* value in 40 us, and halving that rate moves the normal trip by 0.5 Ohm at tt. A ten times faster
* ramp over 0.72 to 1.35 times the tap, which holds the corners and 3 sigma of mismatch, finds the trip
* first, and the slow ramp then runs from 3% of the tap below that to 1% above it. Where the slow ramp
* misses its window, it runs over the whole span. A DC sweep can't stand in here: the sign-off runs
* solve every point of a DC sweep afresh, so the Schmitt keeps no state and DOUT would flip near its
* falling threshold.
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
    alter @vramp[pwl] = [ 0 $ramp_start 300n $ramp_start $ramp_end $ramp_stop ]
    tran 2n $ramp_end 0 20n

    let vh = 0.5 * $vsupply
    meas tran dout_start find v(DOUT) at=300n
    meas tran dout_top max v(DOUT) from=300n
    set inside = 0
    if (dout_start le vh) and (dout_top gt vh)
      set inside = 1
      meas tran t_trip when v(DOUT)=$&vh rise=1 from=300n
      meas tran r_trip find v(ramp) at=$&t_trip
    end

    * A trip outside the whole span is reported at the end that it lies beyond. Both ends lie outside
    * every row's limits, so such a read fails its row instead of voiding the run.
    if $pass eq 0
      if $inside eq 0
        if dout_start gt vh
          echo trip below the ramp in mode $mode
          let t_trip = 300n
          let r_trip = $ramp_start
        else
          echo trip above the ramp in mode $mode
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
        echo trip not found by the slow ramp in mode $mode
        let t_trip = 40.2u
        let r_trip = $ramp_stop
      end
    end
  end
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
end
.endc
.end
