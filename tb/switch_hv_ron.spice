* switch_hv_ron: fuse_switch_hv on-resistance at the fuse voltage at trip, margin-low leg current
xdut FUSE SL VDD 0 fuse_switch_hv

* SUPPLY
* The gate sits at the buffered select level, VDD.
vdd VDD 0 {vdd}

* LEG
* The fuse terminal is held at 0.2 V and the leg current enters from the sense line.
vfuse FUSE 0 0.2
ileg 0 SL 220u

.control
set num_threads=1
op
let r_on = (v(SL) - v(FUSE)) / 220e-6
print r_on
.endc
.end
