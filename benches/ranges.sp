BALF ranges: a step in the 150 Hz range, a reset, then a step in the 40 Hz range
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include balf_chip.spice

.param vdd=1.8
.param per={1/32768}
* schedule in clock cycles
.param t_rst={3.3*per} t_step={45.3*per}
.param t_clear={150*per} t_range={151.3*per} t_rst2={153.3*per} t_step2={195.3*per} t_end={590.3*per}

* supply
Vdd vdd 0 pwl(0 0 20u {vdd})
Vss vss 0 0
Ibias 0 ibias pwl(0 0 20u 1u)

* clock and controls through kit buffers, 5 ns edges
Vclk clk0 0 pulse(0 {vdd} {per/2} 5n 5n {per/2-5n} {per})
Xbclk clk0 vss vss vdd vdd clk sky130_fd_sc_hd__buf_2
* Reset again instead of running a second tran, since the d_cosim logic can't be rerun in one
* session. The reset state shorts the OTA outputs, which clears the 150 Hz step.
Vrst rst0 0 pwl(0 0 {t_rst} 0 {t_rst+5n} {vdd} {t_clear} {vdd} {t_clear+5n} 0 {t_rst2} 0 {t_rst2+5n} {vdd})
Xbrst rst0 vss vss vdd vdd rst_n sky130_fd_sc_hd__buf_2
Vreq req0 0 0
Xbreq req0 vss vss vdd vdd cal_req sky130_fd_sc_hd__buf_2
Vrange range0 0 pwl(0 {vdd} {t_range} {vdd} {t_range+5n} 0)
Xbrange range0 vss vss vdd vdd range_sel sky130_fd_sc_hd__buf_2

* two 0.2 V differential steps with 100 ns edges, from 10 kOhm a side
Vinp inp0 0 pwl(0 {vdd/2} {t_step} {vdd/2} {t_step+100n} {vdd/2+0.1}
+ {t_range} {vdd/2+0.1} {t_range+100n} {vdd/2} {t_step2} {vdd/2} {t_step2+100n} {vdd/2+0.1})
Vinn inn0 0 pwl(0 {vdd/2} {t_step} {vdd/2} {t_step+100n} {vdd/2-0.1}
+ {t_range} {vdd/2-0.1} {t_range+100n} {vdd/2} {t_step2} {vdd/2} {t_step2+100n} {vdd/2-0.1})
Rinp inp0 inp 10k
Rinn inn0 inn 10k

* device under test, loaded by the ADC's 2 pF a side, no NVM load (load_req and the word on vss)
Xdut vdd vss inp inn outp outn clk ibias range_sel cal_req rst_n done
+ code1_7 code1_6 code1_5 code1_4 code1_3 code1_2 code1_1 code1_0
+ code2_7 code2_6 code2_5 code2_4 code2_3 code2_2 code2_1 code2_0
+ vss vss vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss vss load_error balf_chip
XCadcp outp vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
XCadcn outn vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* KLU instead of ngspice's default Sparse 1.3: a quarter to a third less CPU, with the same codes
* and offsets within 1.3 uV at tt (runs/f4_klu.txt); transient only, since KLU breaks .noise
.option klu
.tran 1u {t_end}

.control
set num_threads=1
save clk rst_n range_sel inp0 inn0 inp inn outp outn
run
set wr_singlescale
set wr_vecnames
wrdata ranges.txt clk rst_n range_sel inp0 inn0 inp inn outp outn
.endc
.end
