BALF whole circuit: power-up, untrimmed filtering, calibration, both ranges, full-scale input
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include balf_chip.spice

.param vdd=1.8
.param per={1/32768}
* schedule in clock cycles: reset release, then the untrimmed, 150 Hz, 40 Hz and full-scale windows
* (balf/whole.py fits the first n_untrimmed, n_150 and n_40 cycles of its windows, so its fits
* stay where CI puts them when signoff sim --at sets longer windows)
.param n_rst=3.3 n_untrimmed=147 n_150=146 n_40=100 n_full=39.7
.param t_rst={n_rst*per} t_req={(n_rst+n_untrimmed)*per} t_r40={(n_rst+n_untrimmed+n_150)*per}
.param t_r150={(n_rst+n_untrimmed+n_150+n_40)*per} t_end={(n_rst+n_untrimmed+n_150+n_40+n_full)*per}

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
Vreq req0 0 pwl(0 0 {t_req} 0 {t_req+5n} {vdd})
Xbreq req0 vss vss vdd vdd cal_req sky130_fd_sc_hd__buf_2
Vrange range0 0 pwl(0 {vdd} {t_r40} {vdd} {t_r40+5n} 0 {t_r150} 0 {t_r150+5n} {vdd})
Xbrange range0 vss vss vdd vdd range_sel sky130_fd_sc_hd__buf_2

* input: vin_dc differential (zero here, set with --at for settling runs) until the last range
* change, then 1 Vpp differential at 150 Hz on top, from 10 kOhm a side
.param vin_dc=0
Vinp inp0 0 dc {vdd/2+vin_dc/2} sin({vdd/2+vin_dc/2} 0.25 150 {t_r150} 0 0)
Vinn inn0 0 dc {vdd/2-vin_dc/2} sin({vdd/2-vin_dc/2} -0.25 150 {t_r150} 0 0)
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
save vdd i(vdd) clk rst_n cal_req range_sel inp inn outp outn done xdut.xtop.v1p xdut.xtop.v1n xdut.xtop.s1p xdut.xtop.s1n xdut.xtop.s2p xdut.xtop.s2n xdut.xtop.vcmi xdut.xtop.vcm xdut.cal code1_0 code1_1 code1_2 code1_3 code1_4 code1_5 code1_6 code1_7 code2_0 code2_1 code2_2 code2_3 code2_4 code2_5 code2_6 code2_7
run

* named vectors for the post script
let idd = -i(vdd)
let v1p = v(xdut.xtop.v1p)
let v1n = v(xdut.xtop.v1n)
let s1p = v(xdut.xtop.s1p)
let s1n = v(xdut.xtop.s1n)
let s2p = v(xdut.xtop.s2p)
let s2n = v(xdut.xtop.s2n)
let vcmi = v(xdut.xtop.vcmi)
let vcm = v(xdut.xtop.vcm)
let cal = v(xdut.cal)
set wr_singlescale
set wr_vecnames
wrdata whole.txt vdd idd clk rst_n cal_req range_sel inp inn outp outn v1p v1n s1p s1n s2p s2n vcmi vcm done cal code1_0 code1_1 code1_2 code1_3 code1_4 code1_5 code1_6 code1_7 code2_0 code2_1 code2_2 code2_3 code2_4 code2_5 code2_6 code2_7
.endc
.end
