* fuse_stress: peak fuse voltage while 500 Ohm, 5 kOhm, 20 kOhm and open fuses are read
.include ../spice/fuse_bank32.spice
.include bank_rig.spice
.include seq_rig.spice

* SUPPLIES
vdda vdda 0 {vdd}
vddl vddl 0 {vdd}

* FUSES
* An open fuse is 1 GOhm. Every bit is read straight out of reset, so each peak includes the kick
* that the sense node's release puts on VCLAMP. Open fuses 9 and 30 are never selected, and show
* what the off program drivers and select switches leave on a floating fuse with VPP up.
rfuse0 FUSE0 0 500
rfuse1 FUSE1 0 5k
rfuse2 FUSE2 0 20k
rfuse3 FUSE3 0 1g
rfuse4 FUSE4 0 5k
rfuse5 FUSE5 0 500
rfuse6 FUSE6 0 1g
rfuse7 FUSE7 0 20k
rfuse8 FUSE8 0 500
rfuse9 FUSE9 0 1g
rfuse10 FUSE10 0 500
rfuse11 FUSE11 0 500
rfuse12 FUSE12 0 500
rfuse13 FUSE13 0 500
rfuse14 FUSE14 0 500
rfuse15 FUSE15 0 500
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
rfuse30 FUSE30 0 1g
rfuse31 FUSE31 0 500

* UNREAD BITS
* The 8-bit sequencer drives SEL0 to SEL7, the end of the array farthest from the SL feed (2 to
* 1.125 Ohm of trunk), and the other selects are held low.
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

* TESTER
vclk clk 0 pulse(0 {vdd} 25n 200p 200p 24.8n 50n)
vrst rst_n 0 pwl(0 0 100n 0 100.2n {vdd})
vmode1 mode1 0 0
vmode0 mode0 0 0
vread read 0 0

.tran 1n 4u
.control
set num_threads=1
save FUSE0 FUSE1 FUSE2 FUSE3 FUSE4 FUSE5 FUSE6 FUSE7 FUSE9 FUSE30
run
meas tran v_fuse_max max v(FUSE0)
meas tran v_fuse_max max v(FUSE1)
meas tran v_fuse_max max v(FUSE2)
meas tran v_fuse_max max v(FUSE3)
meas tran v_fuse_max max v(FUSE4)
meas tran v_fuse_max max v(FUSE5)
meas tran v_fuse_max max v(FUSE6)
meas tran v_fuse_max max v(FUSE7)
meas tran v_open_unselected max v(FUSE9)
meas tran v_open_unselected max v(FUSE30)
.endc
.end
