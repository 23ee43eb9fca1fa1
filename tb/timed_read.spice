* Timed read: supplies, fuses and control pins of bit 0 of a normal read, for sector_fuse.timed_read

* SUPPLIES
vdda vdda 0 {vdd}
vddl vddl 0 {vdd}

* FUSES
* Fuse 0 is a bench model whose resistance, in ohms, is the voltage of vres, set before each read.
vres res 0 dc 2k
bfuse0 FUSE0 0 i = v(FUSE0) / v(res)
rfuse1 FUSE1 0 500
rfuse2 FUSE2 0 500
rfuse3 FUSE3 0 500
rfuse4 FUSE4 0 500
rfuse5 FUSE5 0 500
rfuse6 FUSE6 0 500
rfuse7 FUSE7 0 500

* CONTROL PINS
* The sequencer's outputs on its 20 MHz clock, with the 200 ps edges of its bridges. The bias has
* settled and SRST is high when SEL0 rises at 100 ns. SRST falls and STROBE rises one cycle later,
* STROBE falls two cycles after that, and the sequencer captures DOUT at 300 ns.
vl_pd l_pd 0 0
vl_sel0 l_sel0 0 pwl(0 0 100n 0 100.2n {vdd})
vl_sel1 l_sel1 0 0
vl_sel2 l_sel2 0 0
vl_sel3 l_sel3 0 0
vl_sel4 l_sel4 0 0
vl_sel5 l_sel5 0 0
vl_sel6 l_sel6 0 0
vl_sel7 l_sel7 0 0
vl_tap_lo l_tap_lo 0 0
vl_tap_nom l_tap_nom 0 {vdd}
vl_tap_hi l_tap_hi 0 0
vl_srst l_srst 0 pwl(0 {vdd} 150n {vdd} 150.2n 0)
vl_strobe l_strobe 0 pwl(0 0 150n 0 150.2n {vdd} 250n {vdd} 250.2n 0)
