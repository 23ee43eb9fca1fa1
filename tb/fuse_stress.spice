* fuse_stress: peak fuse voltage while 500 Ohm, 5 kOhm, 20 kOhm and open fuses are read
.include ../spice/fuse_read.spice
.include core_rig.spice
.include seq_rig.spice

* SUPPLIES
vdda vdda 0 {vdd}
vddl vddl 0 {vdd}

* FUSES
* An open fuse is 1 GOhm. Every bit is read straight out of reset, so each peak includes the kick
* that the sense node's release puts on VCLAMP.
rfuse0 FUSE0 0 500
rfuse1 FUSE1 0 5k
rfuse2 FUSE2 0 20k
rfuse3 FUSE3 0 1g
rfuse4 FUSE4 0 5k
rfuse5 FUSE5 0 500
rfuse6 FUSE6 0 1g
rfuse7 FUSE7 0 20k

* TESTER
vclk clk 0 pulse(0 {vdd} 25n 200p 200p 24.8n 50n)
vrst rst_n 0 pwl(0 0 100n 0 100.2n {vdd})
vmode1 mode1 0 0
vmode0 mode0 0 0
vread read 0 0

.tran 1n 4u
.control
save FUSE0 FUSE1 FUSE2 FUSE3 FUSE4 FUSE5 FUSE6 FUSE7
run
meas tran v_fuse_max max v(FUSE0)
meas tran v_fuse_max max v(FUSE1)
meas tran v_fuse_max max v(FUSE2)
meas tran v_fuse_max max v(FUSE3)
meas tran v_fuse_max max v(FUSE4)
meas tran v_fuse_max max v(FUSE5)
meas tran v_fuse_max max v(FUSE6)
meas tran v_fuse_max max v(FUSE7)
.endc
.end
