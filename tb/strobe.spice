* strobe: strobe to valid bit for 500 Ohm and 5 kOhm fuses, normal and margin-high reads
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
* A normal read from reset, then a margin-high read.
vclk clk 0 pulse(0 {vdd} 25n 200p 200p 24.8n 50n)
vrst rst_n 0 pwl(0 0 100n 0 100.2n {vdd})
vmode1 mode1 0 pwl(0 0 4u 0 4.0002u {vdd})
vmode0 mode0 0 0
vread read 0 pwl(0 0 4.2u 0 4.2002u {vdd} 4.4u {vdd} 4.4002u 0)

.tran 1n 8.2u
.control
save STROBE DOUT vdda
run
let vhalf = 0.5 * mean(vdda)
let vhi = 0.9 * mean(vdda)
let vlo = 0.1 * mean(vdda)

* Bits 1 and 2 of each read: DOUT rises to a 5 kOhm fuse, then falls to a 500 Ohm one.
* Each time is from STROBE rising at the macro to DOUT's last entry into 10% of its final level.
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
