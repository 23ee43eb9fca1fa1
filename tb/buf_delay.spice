* buf_delay: fuse_buf delay from A to Y into a select switch gate and its route
xdut VDD 0 A Y YB fuse_buf

* SUPPLY
vdd VDD 0 {vdd}

* DRIVER
* The kit buffer as the logic drives a control pin, with 200 ps input edges and the 20 fF route.
vin drive 0 pwl(0 0 2n 0 2.2n {vdd} 8n {vdd} 8.2n 0)
xdrv drive 0 0 VDD VDD A sky130_fd_sc_hd__buf_2
croute A 0 20f

* LOAD
* One fuse_switch gate (W 30 L 0.15), its channel at the fuse voltage at trip, and 20 fF of route.
xswitch vtrip Y vtrip 0 sky130_fd_pr__nfet_01v8 L=0.15 W=30 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
vtrip vtrip 0 0.2
cload Y 0 20f

.tran 2p 14n
.control
set num_threads=1
save A Y VDD
run
let vhalf = 0.5 * mean(v(VDD))
meas tran delay_rise trig v(A) val=$&vhalf rise=1 targ v(Y) val=$&vhalf rise=1
meas tran delay_fall trig v(A) val=$&vhalf fall=1 targ v(Y) val=$&vhalf fall=1
let t_delay = 1e9 * max(delay_rise, delay_fall)
print t_delay
.endc
.end
