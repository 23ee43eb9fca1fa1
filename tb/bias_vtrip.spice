* bias_vtrip: fuse voltage at the normal trip that VCLAMP sets through a clamp of the sense stage's size
xdut VDD 0 PD PDB VCLAMP fuse_bias

* SUPPLY AND CONTROL PINS
* The supply ramps from zero, so the figure also shows that the bias has started.
vdd VDD 0 pwl(0 0 1u {vdd})
vpd PD 0 0
vpdb PDB 0 pwl(0 0 1u {vdd})

* FUSE LEG AT THE NORMAL TRIP
* The sense stage's clamp carries the leg current with the fuse at the 1.94 kOhm tap in parallel with
* the 9.7 kOhm shunt. A diode-connected pfet_01v8_lvt of the mirror's size stands for the mirror.
xmirror drain drain VDD VDD sky130_fd_pr__pfet_01v8_lvt L=4.5 W=120 nf=12 ad=17.4 as=20.3 pd=123.48 ps=144.06
xclamp drain VCLAMP fuse 0 sky130_fd_pr__nfet_01v8 L=1 W=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
rfuse fuse 0 1.94k
rshunt fuse 0 9.7k

.control
set num_threads=1
save VCLAMP fuse
tran 10n 6u
meas tran v_fuse_trip avg v(fuse) from=5u to=6u
meas tran v_clamp avg v(VCLAMP) from=5u to=6u
print v_fuse_trip
.endc
.end
