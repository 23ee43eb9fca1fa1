* sense_trip: fuse resistance at which the sense stage trips against a fixed res_high_po reference
xdut VDD 0 VCLAMP SL RL SRST PD PDB OUT fuse_sense

* SUPPLY AND CONTROL PINS
* Powered, sense node free.
vdd VDD 0 {vdd}
vsrst SRST 0 0
vpd PD 0 0
vpdb PDB 0 {vdd}

* CLAMP BIAS
* A diode-connected replica of the clamp, carrying the reference leg's current at trip with its source
* at 0.2 V, sets VCLAMP as the bias block does. It reaches the clamp gates through the bias block's
* output resistance and decoupling.
ibias VDD vreplica 124u
xreplica vreplica vreplica vtrip 0 sky130_fd_pr__nfet_01v8 L=1 W=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 ; the clamp's size
vtrip vtrip 0 0.2
rbias vreplica VCLAMP 25k
cbias VCLAMP 0 5p

* REFERENCE LEG
* RL, a tap switch, four 2.85 x 3.0 um units (1.94 kOhm at tt) as at the normal tap, and the RL shunt.
xsw_rl RL VDD ref_top 0 sky130_fd_pr__nfet_01v8 L=0.15 W=30 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32 ; fuse_switch's size
vm_ref ref_top ref_in 0
xref1 ref_in ref1 0 sky130_fd_pr__res_high_po_2p85 L=3.0 mult=1
xref2 ref1 ref2 0 sky130_fd_pr__res_high_po_2p85 L=3.0 mult=1
xref3 ref2 ref3 0 sky130_fd_pr__res_high_po_2p85 L=3.0 mult=1
xref4 ref3 0 0 sky130_fd_pr__res_high_po_2p85 L=3.0 mult=1
xrq1 RL q1 0 sky130_fd_pr__res_high_po_2p85 L=3.0 mult=1
xrq2 q1 q2 0 sky130_fd_pr__res_high_po_2p85 L=3.0 mult=1
xrq3 q2 q3 0 sky130_fd_pr__res_high_po_2p85 L=3.0 mult=1
xrq4 q3 q4 0 sky130_fd_pr__res_high_po_2p85 L=3.0 mult=1
xrq5 q4 q5 0 sky130_fd_pr__res_high_po_2p85 L=3.0 mult=1
xrq6 q5 q6 0 sky130_fd_pr__res_high_po_2p85 L=3.0 mult=1
xrq7 q6 q7 0 sky130_fd_pr__res_high_po_2p85 L=3.0 mult=1
xrq8 q7 q8 0 sky130_fd_pr__res_high_po_2p85 L=3.0 mult=1
xrq9 q8 q9 0 sky130_fd_pr__res_high_po_2p85 L=3.0 mult=1
xrq10 q9 q10 0 sky130_fd_pr__res_high_po_2p85 L=3.0 mult=1
xrq11 q10 q11 0 sky130_fd_pr__res_high_po_2p85 L=3.0 mult=1
xrq12 q11 q12 0 sky130_fd_pr__res_high_po_2p85 L=3.0 mult=1
xrq13 q12 q13 0 sky130_fd_pr__res_high_po_2p85 L=3.0 mult=1
xrq14 q13 q14 0 sky130_fd_pr__res_high_po_2p85 L=3.0 mult=1
xrq15 q14 q15 0 sky130_fd_pr__res_high_po_2p85 L=3.0 mult=1
xrq16 q15 q16 0 sky130_fd_pr__res_high_po_2p85 L=3.0 mult=1
xrq17 q16 q17 0 sky130_fd_pr__res_high_po_2p85 L=3.0 mult=1
xrq18 q17 q18 0 sky130_fd_pr__res_high_po_2p85 L=3.0 mult=1
xrq19 q18 q19 0 sky130_fd_pr__res_high_po_2p85 L=3.0 mult=1
xrq20 q19 0 0 sky130_fd_pr__res_high_po_2p85 L=3.0 mult=1

* FUSE LEG
* SL, a select switch, the swept fuse (no temperature coefficient) behind its array wiring, and the SL shunt.
xsw_sl SL VDD fuse_top 0 sky130_fd_pr__nfet_01v8 L=0.15 W=30 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32 ; fuse_switch's size
rfuse fuse_top 0 1.9k
cfuse fuse_top 0 50f
xrs1 SL s1 0 sky130_fd_pr__res_high_po_2p85 L=3.0 mult=1
xrs2 s1 s2 0 sky130_fd_pr__res_high_po_2p85 L=3.0 mult=1
xrs3 s2 s3 0 sky130_fd_pr__res_high_po_2p85 L=3.0 mult=1
xrs4 s3 s4 0 sky130_fd_pr__res_high_po_2p85 L=3.0 mult=1
xrs5 s4 s5 0 sky130_fd_pr__res_high_po_2p85 L=3.0 mult=1
xrs6 s5 s6 0 sky130_fd_pr__res_high_po_2p85 L=3.0 mult=1
xrs7 s6 s7 0 sky130_fd_pr__res_high_po_2p85 L=3.0 mult=1
xrs8 s7 s8 0 sky130_fd_pr__res_high_po_2p85 L=3.0 mult=1
xrs9 s8 s9 0 sky130_fd_pr__res_high_po_2p85 L=3.0 mult=1
xrs10 s9 s10 0 sky130_fd_pr__res_high_po_2p85 L=3.0 mult=1
xrs11 s10 s11 0 sky130_fd_pr__res_high_po_2p85 L=3.0 mult=1
xrs12 s11 s12 0 sky130_fd_pr__res_high_po_2p85 L=3.0 mult=1
xrs13 s12 s13 0 sky130_fd_pr__res_high_po_2p85 L=3.0 mult=1
xrs14 s13 s14 0 sky130_fd_pr__res_high_po_2p85 L=3.0 mult=1
xrs15 s14 s15 0 sky130_fd_pr__res_high_po_2p85 L=3.0 mult=1
xrs16 s15 s16 0 sky130_fd_pr__res_high_po_2p85 L=3.0 mult=1
xrs17 s16 s17 0 sky130_fd_pr__res_high_po_2p85 L=3.0 mult=1
xrs18 s17 s18 0 sky130_fd_pr__res_high_po_2p85 L=3.0 mult=1
xrs19 s18 s19 0 sky130_fd_pr__res_high_po_2p85 L=3.0 mult=1
xrs20 s19 0 0 sky130_fd_pr__res_high_po_2p85 L=3.0 mult=1

* SENSE NODE LOAD
* Gate area of the Schmitt trigger's input pair.
cout OUT 0 2f

.control
set num_threads=1
save OUT VDD ref_top vm_ref#branch
op
let vh = 0.5 * v(VDD)
let reference = v(ref_top) / i(vm_ref)
set vhalf = "$&vh"
set r_guess = "$&reference"
print reference

* A rising sweep from 15% below the reference to 15% above it, on a grid of 0.05% steps. A sweep in
* 1% steps finds the crossing first, and the fine grid then runs only from 2% below it to 2% above, on
* the same points as a sweep of the whole span. The trip is taken where the sense node crosses half
* the supply, and compared with the reference at that point.
let r_start = 0.85 * $r_guess
let r_stop = 1.15 * $r_guess
let r_step = 0.0005 * $r_guess
set fine_step = "$&r_step"
set sweep_start = "$&r_start"
set sweep_stop = "$&r_stop"
let r_coarse_step = 20 * r_step
dc rfuse $&r_start $&r_stop $&r_coarse_step
let v_out_start = v(OUT)[0]
print v_out_start
meas dc r_coarse when v(OUT)=$vhalf rise=1
let k_low = floor((r_coarse - 0.02 * $r_guess - $sweep_start) / $fine_step)
let k_high = ceil((r_coarse + 0.02 * $r_guess - $sweep_start) / $fine_step)
let k_low = k_low * (k_low gt 0)
let k_high = k_high - (k_high - 600) * (k_high gt 600)
let fine_start = $sweep_start + k_low * $fine_step
let fine_stop = $sweep_start + k_high * $fine_step
dc rfuse $&fine_start $&fine_stop $fine_step
let reference_leg = v(ref_top) / i(vm_ref)
meas dc r_trip when v(OUT)=$vhalf rise=1
meas dc r_reference find reference_leg at=$&r_trip
let trip_error = 100 * (r_trip / r_reference - 1)
print trip_error
.endc
.end
