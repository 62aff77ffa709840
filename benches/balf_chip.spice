* balf_chip: analog top with the calibration logic

.include ../cells/balf_top.spice
.include ../rtl/balf_cal_cosim.spice

.subckt balf_chip vdd vss inp inn outp outn clk ibias range_sel cal_req rst_n done
+ code1_7 code1_6 code1_5 code1_4 code1_3 code1_2 code1_1 code1_0
+ code2_7 code2_6 code2_5 code2_4 code2_3 code2_2 code2_1 code2_0

Xtop vdd vss inp inn outp outn clk ibias rng cal orst strobe1 strobe2 cmp1 cmp2
+ code1_7 code1_6 code1_5 code1_4 code1_3 code1_2 code1_1 code1_0 quarter1
+ code2_7 code2_6 code2_5 code2_4 code2_3 code2_2 code2_1 code2_0 quarter2 balf_top

Xlogic vdd vss clk rst_n cal_req range_sel cmp1 cmp2
+ code1_7 code1_6 code1_5 code1_4 code1_3 code1_2 code1_1 code1_0
+ code2_7 code2_6 code2_5 code2_4 code2_3 code2_2 code2_1 code2_0
+ quarter1 quarter2 cal orst strobe1 strobe2 done rng balf_cal_cosim
.ends balf_chip
