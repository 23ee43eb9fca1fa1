* read_current: mean core supply current over the strobe window of a 500 Ohm fuse
.include ../spice/fuse_read.spice
.include core_rig.spice
.include seq_rig.spice

* SUPPLIES
vdda vdda 0 {vdd}
vddl vddl 0 {vdd}

* FUSES
rfuse0 FUSE0 0 500
rfuse1 FUSE1 0 5k
rfuse2 FUSE2 0 500
rfuse3 FUSE3 0 5k
rfuse4 FUSE4 0 500
rfuse5 FUSE5 0 5k
rfuse6 FUSE6 0 500
rfuse7 FUSE7 0 5k

* TESTER
vclk clk 0 pulse(0 {vdd} 25n 200p 200p 24.8n 50n)
vrst rst_n 0 pwl(0 0 100n 0 100.2n {vdd})
vmode1 mode1 0 0
vmode0 mode0 0 0
vread read 0 0

.tran 1n 2.5u
.control
save STROBE vdda vdda#branch
run
let vhalf = 0.5 * mean(vdda)
meas tran t_open when v(STROBE)=$&vhalf rise=1
meas tran t_close when v(STROBE)=$&vhalf fall=1
meas tran i_mean avg vdda#branch from=$&t_open to=$&t_close
let i_read = -1e3 * i_mean
print i_read
.endc
.end
