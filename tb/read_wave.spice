* read_wave: waveforms of the first read after reset, bits 1 (5 kOhm) and 2 (500 Ohm), for the datasheet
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
* 20 MHz clock and reset release, mode 00. Bit 1 is selected at 2.325 us and bit 2 captured at 2.725 us,
* so only that stretch is kept.
vclk clk 0 pulse(0 {vdd} 25n 200p 200p 24.8n 50n)
vrst rst_n 0 pwl(0 0 100n 0 100.2n {vdd})
vmode1 mode1 0 0
vmode0 mode0 0 0
vread read 0 0

.tran 1n 2.77u 2.3u
.control
set num_threads=1
save clk SRST STROBE xdut.out xdut.out_n DOUT FUSE1 FUSE2 vdda
run
let vhalf = 0.5 * mean(vdda)
let vhi = 0.9 * mean(vdda)
let vlo = 0.1 * mean(vdda)

* STROBE TO DOUT
* From STROBE rising at the macro to DOUT's last entry into 10% of its final level, as in the strobe
* bench. The first strobe pulse kept reads bit 1, the second bit 2.
meas tran t_strobe_blown when v(STROBE)=$&vhalf rise=1
meas tran t_strobe_intact when v(STROBE)=$&vhalf rise=2
let t_blown = -1
let t_intact = -1
meas tran t_blown when v(DOUT)=$&vhi cross=last from=$&t_strobe_blown to=$&t_strobe_intact
meas tran t_intact when v(DOUT)=$&vlo cross=last from=$&t_strobe_intact to=2.77u
let strobe_to_dout_blown = 1e9 * (t_blown - t_strobe_blown)
if t_blown lt 0
  let strobe_to_dout_blown = 1000
end
let strobe_to_dout_intact = 1e9 * (t_intact - t_strobe_intact)
if t_intact lt 0
  let strobe_to_dout_intact = 1000
end
print strobe_to_dout_blown strobe_to_dout_intact

* WAVEFORMS
* One time column, then one column per node, named in the first line.
set wr_singlescale
set wr_vecnames
wrdata read_wave.txt v(clk) v(SRST) v(STROBE) v(xdut.out) v(xdut.out_n) v(DOUT) v(FUSE1) v(FUSE2)
.endc
.end
