* Sequencer in d_cosim between the tester's pins and the drivers of core_rig.spice

* TESTER PINS INTO THE SEQUENCER
atester [clk rst_n mode1 mode0 read dout_l] [d_clk d_rst_n d_mode1 d_mode0 d_read d_dout] tester_in
.model tester_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p

* SEQUENCER
aseq [d_clk d_rst_n d_mode1 d_mode0 d_read d_dout]
+ [d_pd d_sel7 d_sel6 d_sel5 d_sel4 d_sel3 d_sel2 d_sel1 d_sel0 d_tap_hi d_tap_nom d_tap_lo d_srst d_strobe
+ d_trim7 d_trim6 d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_valid] fuse_seq
.model fuse_seq d_cosim simulation="ivlng" sim_args=["$ROOT/build/fuse_seq.vvp"]

* BRIDGES
* 200 ps edges into the kit's buffers; trim and valid are only observed.
acontrol [d_pd d_sel0 d_sel1 d_sel2 d_sel3 d_sel4 d_sel5 d_sel6 d_sel7 d_tap_lo d_tap_nom d_tap_hi d_srst d_strobe]
+ [l_pd l_sel0 l_sel1 l_sel2 l_sel3 l_sel4 l_sel5 l_sel6 l_sel7 l_tap_lo l_tap_nom l_tap_hi l_srst l_strobe] logic_out
aobserve [d_trim0 d_trim1 d_trim2 d_trim3 d_trim4 d_trim5 d_trim6 d_trim7 d_valid]
+ [trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 valid] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=200p t_fall=200p input_load=1f

