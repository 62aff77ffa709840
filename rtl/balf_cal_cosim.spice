* Calibration logic in ngspice: Icarus through d_cosim, kit buffers on every output but load_error

.subckt balf_cal_cosim vdd vss clk rst_n cal_req range_sel cmp1 cmp2 load_req nvm_word_17 nvm_word_16
+ nvm_word_15 nvm_word_14 nvm_word_13 nvm_word_12 nvm_word_11 nvm_word_10 nvm_word_9 nvm_word_8
+ nvm_word_7 nvm_word_6 nvm_word_5 nvm_word_4 nvm_word_3 nvm_word_2 nvm_word_1 nvm_word_0 code1_7
+ code1_6 code1_5 code1_4 code1_3 code1_2 code1_1 code1_0 code2_7 code2_6 code2_5 code2_4 code2_3
+ code2_2 code2_1 code2_0 quarter1 quarter2 cal orst strobe1 strobe2 done rng load_error

* Input thresholds at half the supply
ain [%vd(clk vss) %vd(rst_n vss) %vd(cal_req vss) %vd(range_sel vss) %vd(cmp1 vss) %vd(cmp2 vss)
+ %vd(load_req vss) %vd(nvm_word_17 vss) %vd(nvm_word_16 vss) %vd(nvm_word_15 vss) %vd(nvm_word_14 vss)
+ %vd(nvm_word_13 vss) %vd(nvm_word_12 vss) %vd(nvm_word_11 vss) %vd(nvm_word_10 vss)
+ %vd(nvm_word_9 vss) %vd(nvm_word_8 vss) %vd(nvm_word_7 vss) %vd(nvm_word_6 vss) %vd(nvm_word_5 vss)
+ %vd(nvm_word_4 vss) %vd(nvm_word_3 vss) %vd(nvm_word_2 vss) %vd(nvm_word_1 vss) %vd(nvm_word_0 vss)]
+ [d_clk d_rst_n d_cal_req d_range_sel d_cmp1 d_cmp2 d_load_req d_nvm_word_17 d_nvm_word_16
+ d_nvm_word_15 d_nvm_word_14 d_nvm_word_13 d_nvm_word_12 d_nvm_word_11 d_nvm_word_10 d_nvm_word_9
+ d_nvm_word_8 d_nvm_word_7 d_nvm_word_6 d_nvm_word_5 d_nvm_word_4 d_nvm_word_3 d_nvm_word_2
+ d_nvm_word_1 d_nvm_word_0] balf_cal_in
.model balf_cal_in adc_bridge in_low={vdd/2} in_high={vdd/2}

* Logic, built by make into build/
acore [d_clk d_rst_n d_cal_req d_range_sel d_cmp1 d_cmp2 d_load_req d_nvm_word_17 d_nvm_word_16
+ d_nvm_word_15 d_nvm_word_14 d_nvm_word_13 d_nvm_word_12 d_nvm_word_11 d_nvm_word_10 d_nvm_word_9
+ d_nvm_word_8 d_nvm_word_7 d_nvm_word_6 d_nvm_word_5 d_nvm_word_4 d_nvm_word_3 d_nvm_word_2
+ d_nvm_word_1 d_nvm_word_0]
+ [d_code1_7 d_code1_6 d_code1_5 d_code1_4 d_code1_3 d_code1_2 d_code1_1 d_code1_0 d_code2_7 d_code2_6
+ d_code2_5 d_code2_4 d_code2_3 d_code2_2 d_code2_1 d_code2_0 d_quarter1 d_quarter2 d_cal d_orst
+ d_strobe1 d_strobe2 d_done d_rng d_load_error] balf_cal_logic
.model balf_cal_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/balf_cal_cosim.vvp"]

* Output levels with real edges. load_error leaves from its bridge without a kit buffer, because
* a buffer there changed the time steps of whole from the supply ramp on and moved the fitted
* offsets of tt sample 1 by up to 5.5 uV. It drives no block of the chip.
aout [d_code1_7 d_code1_6 d_code1_5 d_code1_4 d_code1_3 d_code1_2 d_code1_1 d_code1_0 d_code2_7
+ d_code2_6 d_code2_5 d_code2_4 d_code2_3 d_code2_2 d_code2_1 d_code2_0 d_quarter1 d_quarter2 d_cal
+ d_orst d_strobe1 d_strobe2 d_done d_rng d_load_error]
+ [a_code1_7 a_code1_6 a_code1_5 a_code1_4 a_code1_3 a_code1_2 a_code1_1 a_code1_0 a_code2_7 a_code2_6
+ a_code2_5 a_code2_4 a_code2_3 a_code2_2 a_code2_1 a_code2_0 a_quarter1 a_quarter2 a_cal a_orst
+ a_strobe1 a_strobe2 a_done a_rng load_error] balf_cal_out
.model balf_cal_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ input_load=1f t_rise=5n t_fall=5n

* Kit buffers, so every block downstream sees transistor edges
xbuf_code1_7 a_code1_7 vss vss vdd vdd code1_7 sky130_fd_sc_hd__buf_1
xbuf_code1_6 a_code1_6 vss vss vdd vdd code1_6 sky130_fd_sc_hd__buf_1
xbuf_code1_5 a_code1_5 vss vss vdd vdd code1_5 sky130_fd_sc_hd__buf_1
xbuf_code1_4 a_code1_4 vss vss vdd vdd code1_4 sky130_fd_sc_hd__buf_1
xbuf_code1_3 a_code1_3 vss vss vdd vdd code1_3 sky130_fd_sc_hd__buf_1
xbuf_code1_2 a_code1_2 vss vss vdd vdd code1_2 sky130_fd_sc_hd__buf_1
xbuf_code1_1 a_code1_1 vss vss vdd vdd code1_1 sky130_fd_sc_hd__buf_1
xbuf_code1_0 a_code1_0 vss vss vdd vdd code1_0 sky130_fd_sc_hd__buf_1
xbuf_code2_7 a_code2_7 vss vss vdd vdd code2_7 sky130_fd_sc_hd__buf_1
xbuf_code2_6 a_code2_6 vss vss vdd vdd code2_6 sky130_fd_sc_hd__buf_1
xbuf_code2_5 a_code2_5 vss vss vdd vdd code2_5 sky130_fd_sc_hd__buf_1
xbuf_code2_4 a_code2_4 vss vss vdd vdd code2_4 sky130_fd_sc_hd__buf_1
xbuf_code2_3 a_code2_3 vss vss vdd vdd code2_3 sky130_fd_sc_hd__buf_1
xbuf_code2_2 a_code2_2 vss vss vdd vdd code2_2 sky130_fd_sc_hd__buf_1
xbuf_code2_1 a_code2_1 vss vss vdd vdd code2_1 sky130_fd_sc_hd__buf_1
xbuf_code2_0 a_code2_0 vss vss vdd vdd code2_0 sky130_fd_sc_hd__buf_1
xbuf_quarter1 a_quarter1 vss vss vdd vdd quarter1 sky130_fd_sc_hd__buf_1
xbuf_quarter2 a_quarter2 vss vss vdd vdd quarter2 sky130_fd_sc_hd__buf_1
xbuf_cal a_cal vss vss vdd vdd cal sky130_fd_sc_hd__buf_1
xbuf_orst a_orst vss vss vdd vdd orst sky130_fd_sc_hd__buf_1
xbuf_strobe1 a_strobe1 vss vss vdd vdd strobe1 sky130_fd_sc_hd__buf_1
xbuf_strobe2 a_strobe2 vss vss vdd vdd strobe2 sky130_fd_sc_hd__buf_1
xbuf_done a_done vss vss vdd vdd done sky130_fd_sc_hd__buf_1
xbuf_rng a_rng vss vss vdd vdd rng sky130_fd_sc_hd__buf_1

.ends balf_cal_cosim
