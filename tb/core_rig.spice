* Drivers and loads around the analog core, fed at the nodes l_* by the logic or by the bench.
* The bench supplies the core from vdda and the logic from vddl, so that the core's current can be read alone.

* DRIVERS
* One kit buffer for each control pin, as the synthesised logic drives it, then the route to the macro.
xdrv_pd l_pd 0 0 vddl vddl PD sky130_fd_sc_hd__buf_2
xdrv_sel0 l_sel0 0 0 vddl vddl SEL0 sky130_fd_sc_hd__buf_2
xdrv_sel1 l_sel1 0 0 vddl vddl SEL1 sky130_fd_sc_hd__buf_2
xdrv_sel2 l_sel2 0 0 vddl vddl SEL2 sky130_fd_sc_hd__buf_2
xdrv_sel3 l_sel3 0 0 vddl vddl SEL3 sky130_fd_sc_hd__buf_2
xdrv_sel4 l_sel4 0 0 vddl vddl SEL4 sky130_fd_sc_hd__buf_2
xdrv_sel5 l_sel5 0 0 vddl vddl SEL5 sky130_fd_sc_hd__buf_2
xdrv_sel6 l_sel6 0 0 vddl vddl SEL6 sky130_fd_sc_hd__buf_2
xdrv_sel7 l_sel7 0 0 vddl vddl SEL7 sky130_fd_sc_hd__buf_2
xdrv_tap_lo l_tap_lo 0 0 vddl vddl TAP_LO sky130_fd_sc_hd__buf_2
xdrv_tap_nom l_tap_nom 0 0 vddl vddl TAP_NOM sky130_fd_sc_hd__buf_2
xdrv_tap_hi l_tap_hi 0 0 vddl vddl TAP_HI sky130_fd_sc_hd__buf_2
xdrv_srst l_srst 0 0 vddl vddl SRST sky130_fd_sc_hd__buf_2
xdrv_strobe l_strobe 0 0 vddl vddl STROBE sky130_fd_sc_hd__buf_2

* ROUTES FROM THE LOGIC
* About 100 um each, estimated.
cr_pd PD 0 20f
cr_sel0 SEL0 0 20f
cr_sel1 SEL1 0 20f
cr_sel2 SEL2 0 20f
cr_sel3 SEL3 0 20f
cr_sel4 SEL4 0 20f
cr_sel5 SEL5 0 20f
cr_sel6 SEL6 0 20f
cr_sel7 SEL7 0 20f
cr_tap_lo TAP_LO 0 20f
cr_tap_nom TAP_NOM 0 20f
cr_tap_hi TAP_HI 0 20f
cr_srst SRST 0 20f
cr_strobe STROBE 0 20f
cr_dout DOUT 0 20f

* FUSE ARRAY WIRING
cf0 FUSE0 0 50f
cf1 FUSE1 0 50f
cf2 FUSE2 0 50f
cf3 FUSE3 0 50f
cf4 FUSE4 0 50f
cf5 FUSE5 0 50f
cf6 FUSE6 0 50f
cf7 FUSE7 0 50f

* MACRO
xdut vdda 0 FUSE0 FUSE1 FUSE2 FUSE3 FUSE4 FUSE5 FUSE6 FUSE7
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 TAP_LO TAP_NOM TAP_HI PD SRST STROBE DOUT fuse_read

* DOUT INTO THE LOGIC
xrcv DOUT 0 0 vddl vddl dout_l sky130_fd_sc_hd__buf_2
cr_dout_l dout_l 0 5f
