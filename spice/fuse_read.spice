* Analog core of the fuse read macro

.subckt fuse_read VDD VSS FUSE0 FUSE1 FUSE2 FUSE3 FUSE4 FUSE5 FUSE6 FUSE7
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 TAP_LO TAP_NOM TAP_HI PD SRST STROBE DOUT

* INPUT BUFFERS
xbuf_sel0 VDD VSS SEL0 sel0_buf sel0_bar fuse_buf
xbuf_sel1 VDD VSS SEL1 sel1_buf sel1_bar fuse_buf
xbuf_sel2 VDD VSS SEL2 sel2_buf sel2_bar fuse_buf
xbuf_sel3 VDD VSS SEL3 sel3_buf sel3_bar fuse_buf
xbuf_sel4 VDD VSS SEL4 sel4_buf sel4_bar fuse_buf
xbuf_sel5 VDD VSS SEL5 sel5_buf sel5_bar fuse_buf
xbuf_sel6 VDD VSS SEL6 sel6_buf sel6_bar fuse_buf
xbuf_sel7 VDD VSS SEL7 sel7_buf sel7_bar fuse_buf
xbuf_tap_lo VDD VSS TAP_LO tap_lo_buf tap_lo_bar fuse_buf
xbuf_tap_nom VDD VSS TAP_NOM tap_nom_buf tap_nom_bar fuse_buf
xbuf_tap_hi VDD VSS TAP_HI tap_hi_buf tap_hi_bar fuse_buf
xbuf_pd VDD VSS PD pd_buf pd_bar fuse_buf
xbuf_srst VDD VSS SRST srst_buf srst_bar fuse_buf
xbuf_strobe VDD VSS STROBE strobe_buf strobe_bar fuse_buf

* BIAS AND SENSE
xbias VDD VSS pd_buf pd_bar vclamp fuse_bias
xsense VDD VSS vclamp sl rl srst_buf pd_buf pd_bar out fuse_sense

* FUSE SELECT
xsel0 FUSE0 sl sel0_buf VSS fuse_switch
xsel1 FUSE1 sl sel1_buf VSS fuse_switch
xsel2 FUSE2 sl sel2_buf VSS fuse_switch
xsel3 FUSE3 sl sel3_buf VSS fuse_switch
xsel4 FUSE4 sl sel4_buf VSS fuse_switch
xsel5 FUSE5 sl sel5_buf VSS fuse_switch
xsel6 FUSE6 sl sel6_buf VSS fuse_switch
xsel7 FUSE7 sl sel7_buf VSS fuse_switch

* REFERENCE LADDER AND TAP SELECT
xladder VSS tlo tnom thi sl rl fuse_ladder
xtap_lo tlo rl tap_lo_buf VSS fuse_switch
xtap_nom tnom rl tap_nom_buf VSS fuse_switch
xtap_hi thi rl tap_hi_buf VSS fuse_switch

* RESOLVE
xschmitt VDD VSS out out_n fuse_schmitt
xlatch VDD VSS out_n strobe_buf DOUT fuse_latch

.ends
