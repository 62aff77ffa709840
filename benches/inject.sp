BALF integrator-1 summing-node injection: charge per cycle into held summing nodes
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../cells/balf_sc.spice
.include ../cells/balf_clkgen.spice

.param vdd=1.8
.param per={1/32768}
.param rngv={vdd}

Vdd vdd 0 {vdd}
Vss vss 0 0

* references and held OTA nodes: summing nodes at vcmi, outputs and input at vcm
Vcm vcm 0 {vdd/2}
Vcmi vcmi 0 0.2
Vs1p s1p vcmi 0
Vs1n s1n vcmi 0
Vs2p s2p vcmi 0
Vs2n s2n vcmi 0
Rv1p vcm v1p 1k
Rv1n vcm v1n 1k
Rop vcm outp 1k
Ron vcm outn 1k
Rip vcm inp 10k
Rin vcm inn 10k

* clock and controls through kit buffers
Vclk clk0 0 pulse(0 {vdd} {per/2} 5n 5n {per/2-5n} {per})
Xbclk clk0 vss vss vdd vdd clk sky130_fd_sc_hd__buf_2
Vrng rng0 0 {rngv}
Xbrng rng0 vss vss vdd vdd rng sky130_fd_sc_hd__buf_2
Vcal cal0 0 0
Xbcal cal0 vss vss vdd vdd cal sky130_fd_sc_hd__buf_2
Xborst cal0 vss vss vdd vdd orst sky130_fd_sc_hd__buf_2

Xclk vdd vss clk cal p1 p1b p2 p2b p1e p1eb p2e p2eb q1 q1b q2 q2b balf_clkgen
Xsc vdd vss vcm vcmi inp inn s1p s1n v1p v1n s2p s2n outp outn p1 p1b p2 p2b p1e p2e rng cal orst balf_sc

.tran 20n {16*per}

.control
set num_threads=1
save i(vs1p) i(vs1n)

* 150 Hz range
run
meas tran qp150 integ i(vs1p) from=183.1u to=488.3u
meas tran qn150 integ i(vs1n) from=183.1u to=488.3u
let dq150_ac = (qn150 - qp150) / 10 * 1e18
let offset150_uv = dq150_ac * 1e-18 / (15 * 39.6e-15) * 1e6
print dq150_ac offset150_uv

* 40 Hz range
alterparam rngv=0
reset
run
meas tran qp40 integ i(vs1p) from=183.1u to=488.3u
meas tran qn40 integ i(vs1n) from=183.1u to=488.3u
let dq40_ac = (qn40 - qp40) / 10 * 1e18
let offset40_uv = dq40_ac * 1e-18 / (8 * 39.6e-15) * 1e6
print dq40_ac offset40_uv
.endc
.end
