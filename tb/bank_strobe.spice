* strobe: strobe to valid bit for 500 Ohm and 5 kOhm fuses, normal and margin-high reads
.include ../spice/fuse_bank32.spice
.include bank_rig.spice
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
rfuse8 FUSE8 0 500
rfuse9 FUSE9 0 5k
rfuse10 FUSE10 0 500
rfuse11 FUSE11 0 5k
rfuse12 FUSE12 0 500
rfuse13 FUSE13 0 5k
rfuse14 FUSE14 0 500
rfuse15 FUSE15 0 5k
rfuse16 FUSE16 0 500
rfuse17 FUSE17 0 5k
rfuse18 FUSE18 0 500
rfuse19 FUSE19 0 5k
rfuse20 FUSE20 0 500
rfuse21 FUSE21 0 5k
rfuse22 FUSE22 0 500
rfuse23 FUSE23 0 5k
rfuse24 FUSE24 0 500
rfuse25 FUSE25 0 5k
rfuse26 FUSE26 0 500
rfuse27 FUSE27 0 5k
rfuse28 FUSE28 0 500
rfuse29 FUSE29 0 5k
rfuse30 FUSE30 0 500
rfuse31 FUSE31 0 5k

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
* A normal read from reset, then a margin-high read.
vclk clk 0 pulse(0 {vdd} 25n 200p 200p 24.8n 50n)
vrst rst_n 0 pwl(0 0 100n 0 100.2n {vdd})
vmode1 mode1 0 pwl(0 0 4u 0 4.0002u {vdd})
vmode0 mode0 0 0
vread read 0 pwl(0 0 4.2u 0 4.2002u {vdd} 4.4u {vdd} 4.4002u 0)

.tran 1n 8.2u
.control
set num_threads=1
save STROBE DOUT vdda
run
let vhalf = 0.5 * mean(vdda)
let vhi = 0.9 * mean(vdda)
let vlo = 0.1 * mean(vdda)

* Bits 1 and 2 of each read: DOUT rises to a 5 kOhm fuse, then falls to a 500 Ohm one.
* Each time is from STROBE rising at the bank to DOUT's last entry into 10% of its final level.
let read_no = 0
while read_no lt 2
  let edge = 8 * read_no + 2
  let edge_next = edge + 1
  let edge_after = edge + 2
  meas tran t_rise_blown when v(STROBE)=$&vhalf rise=$&edge
  meas tran t_rise_intact when v(STROBE)=$&vhalf rise=$&edge_next
  meas tran t_end when v(STROBE)=$&vhalf rise=$&edge_after
  let t_blown = -1
  let t_intact = -1
  meas tran t_blown when v(DOUT)=$&vhi cross=last from=$&t_rise_blown to=$&t_rise_intact
  meas tran t_intact when v(DOUT)=$&vlo cross=last from=$&t_rise_intact to=$&t_end
  let t_valid = 1e9 * (t_blown - t_rise_blown)
  if t_blown lt 0
    let t_valid = 1000
  end
  print t_valid
  let t_valid = 1e9 * (t_intact - t_rise_intact)
  if t_intact lt 0
    let t_valid = 1000
  end
  print t_valid
  let read_no = read_no + 1
end
.endc
.end
