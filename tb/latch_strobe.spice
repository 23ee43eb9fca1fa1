* latch_strobe: fuse_latch delay from EN rising to DOUT, with DB settled before the strobe
xdut VDD 0 DB EN DOUT fuse_latch

* SUPPLY
vdd VDD 0 {vdd}

* DATA AND STROBE
* DB is settled 4 ns ahead of each strobe. The first strobe loads DOUT low, the second takes it high,
* the third low again. EN comes through a kit buffer with 200 ps input edges, as from fuse_buf.
vdb DB 0 pwl(0 {vdd} 8n {vdd} 8.2n 0 18n 0 18.2n {vdd})
ven strobe 0 pwl(0 0 2n 0 2.2n {vdd} 6n {vdd} 6.2n 0 12n 0 12.2n {vdd} 16n {vdd} 16.2n 0
+ 22n 0 22.2n {vdd} 26n {vdd} 26.2n 0)
xdrv strobe 0 0 VDD VDD EN sky130_fd_sc_hd__buf_2
croute EN 0 20f

* LOAD
* The logic's input and its 20 fF route.
xrcv DOUT 0 0 VDD VDD dout_logic sky130_fd_sc_hd__buf_2
croute_dout DOUT 0 20f

.tran 2p 28n
.control
set num_threads=1
save EN DOUT VDD
run
let vhalf = 0.5 * mean(v(VDD))
meas tran strobe_rise trig v(EN) val=$&vhalf rise=2 targ v(DOUT) val=$&vhalf rise=last
meas tran strobe_fall trig v(EN) val=$&vhalf rise=3 targ v(DOUT) val=$&vhalf fall=last
let t_strobe = 1e9 * max(strobe_rise, strobe_fall)
print t_strobe
.endc
.end
