BALF early calibration request: cal_req raised with rst_n, 100 us after the supply is up
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include balf_chip.spice

* Second review, case S2: a host releases rst_n 100 us after the supply is up and requests
* calibration at once. The logic holds the reset state for 34 cycles and serves the request
* after it; the run then filters at 150 Hz with no input to measure the trimmed offset.

.param vdd=1.8
.param per={1/32768}
* schedule: supply up at 20 us, reset release and request together at 120 us
.param t_rst={120u} t_end={182*per}

* supply ramp
Vdd vdd 0 pwl(0 0 20u {vdd})
Vss vss 0 0

* bench bias current, pushed into the pin, ramped with the supply
Ibias 0 ibias pwl(0 0 20u 1u)

* clock and controls through kit buffers, 5 ns edges
Vclk clk0 0 pulse(0 {vdd} {per/2} 5n 5n {per/2-5n} {per})
Xbclk clk0 vss vss vdd vdd clk sky130_fd_sc_hd__buf_2
Vrst rst0 0 pwl(0 0 {t_rst} 0 {t_rst+5n} {vdd})
Xbrst rst0 vss vss vdd vdd rst_n sky130_fd_sc_hd__buf_2
Vreq req0 0 pwl(0 0 {t_rst} 0 {t_rst+5n} {vdd})
Xbreq req0 vss vss vdd vdd cal_req sky130_fd_sc_hd__buf_2
Vrange range0 0 dc {vdd}
Xbrange range0 vss vss vdd vdd range_sel sky130_fd_sc_hd__buf_2

* input at zero differential, from 10 kOhm a side
Vinp inp0 0 dc {vdd/2}
Vinn inn0 0 dc {vdd/2}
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
save vdd clk rst_n cal_req outp outn done xdut.cal code1_0 code1_1 code1_2 code1_3 code1_4 code1_5 code1_6 code1_7 code2_0 code2_1 code2_2 code2_3 code2_4 code2_5 code2_6 code2_7
run

* named vectors for the post script
let cal = v(xdut.cal)
set wr_singlescale
set wr_vecnames
wrdata early.txt vdd clk rst_n cal_req outp outn done cal code1_0 code1_1 code1_2 code1_3 code1_4 code1_5 code1_6 code1_7 code2_0 code2_1 code2_2 code2_3 code2_4 code2_5 code2_6 code2_7
.endc
.end
