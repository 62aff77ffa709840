* balf_chip: analog top with the calibration logic

.include ../cells/balf_top.spice
.include ../rtl/balf_cal_cosim.spice

.subckt balf_chip vdd vss inp inn outp outn clk ibias range_sel cal_req rst_n done
+ code1_7 code1_6 code1_5 code1_4 code1_3 code1_2 code1_1 code1_0
+ code2_7 code2_6 code2_5 code2_4 code2_3 code2_2 code2_1 code2_0
+ load_req nvm_word_17 nvm_word_16 nvm_word_15 nvm_word_14 nvm_word_13 nvm_word_12 nvm_word_11 nvm_word_10 nvm_word_9
+ nvm_word_8 nvm_word_7 nvm_word_6 nvm_word_5 nvm_word_4 nvm_word_3 nvm_word_2 nvm_word_1 nvm_word_0 load_error

Xtop vdd vss inp inn outp outn clk ibias rng cal orst strobe1 strobe2 cmp1 cmp2
+ code1_7 code1_6 code1_5 code1_4 code1_3 code1_2 code1_1 code1_0 quarter1
+ code2_7 code2_6 code2_5 code2_4 code2_3 code2_2 code2_1 code2_0 quarter2 balf_top

Xlogic vdd vss clk rst_n cal_req range_sel cmp1 cmp2 load_req
+ nvm_word_17 nvm_word_16 nvm_word_15 nvm_word_14 nvm_word_13 nvm_word_12 nvm_word_11 nvm_word_10 nvm_word_9
+ nvm_word_8 nvm_word_7 nvm_word_6 nvm_word_5 nvm_word_4 nvm_word_3 nvm_word_2 nvm_word_1 nvm_word_0
+ code1_7 code1_6 code1_5 code1_4 code1_3 code1_2 code1_1 code1_0
+ code2_7 code2_6 code2_5 code2_4 code2_3 code2_2 code2_1 code2_0
+ quarter1 quarter2 cal orst strobe1 strobe2 done rng load_error balf_cal_cosim
.ends balf_chip
