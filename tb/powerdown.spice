* powerdown: core supply current once a read has ended and power-down has settled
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

* The read ends near 3.8 us and raises PD. The current is averaged over the last microsecond.
.tran 1n 6u
.control
save vdda#branch
run
meas tran i_mean avg vdda#branch from=5u to=6u
let i_pd = -1e6 * i_mean
print i_pd
.endc
.end
