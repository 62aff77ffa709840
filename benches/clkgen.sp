clkgen: non-overlap gap and early-phase lead
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../cells/balf_clkgen.spice
.param vdd=1.8

* The phases settle within 100 ns of an edge, so a 2 us clock times them
* exactly as the 32.768 kHz clock does and keeps the fine step affordable.
.param period=2u half={period/2} fclk=32768

Vdd vdd 0 {vdd}
Vss vss 0 0
Vck ckin 0 pulse(0 {vdd} 1u 5n 5n {half-5n} {period})
Xbck ckin vss vss vdd vdd clk sky130_fd_sc_hd__buf_2
Vcal calin 0 0
Xbcal calin vss vss vdd vdd cal sky130_fd_sc_hd__buf_2
Xdut vdd vss clk cal p1 p1b p2 p2b p1e p1eb p2e p2eb q1 q1b q2 q2b balf_clkgen

* switch gate loads: the core's extracted wiring (about 0.2 pF on each phase, 0.17 pF on the early
* phases) and its gates
Cp1 p1 0 1p
Cp1b p1b 0 1p
Cp2 p2 0 1p
Cp2b p2b 0 1p
Cp1e p1e 0 180f
Cp1eb p1eb 0 5f
Cp2e p2e 0 180f
Cp2eb p2eb 0 5f
Cq1 q1 0 0.1p
Cq1b q1b 0 0.1p
Cq2 q2 0 0.1p
Cq2b q2b 0 0.1p

* second full cycle: clk rises at 1 us + period, falls half a period later
.csparam vdd={vdd}
.csparam fclk={fclk}
.csparam tr2={1u+period}
.csparam tf2={1u+period+half}
.csparam tquiet={1u+period+half-200n}
.csparam tend={1u+2*period}
.csparam period={period}

* The edges are timed with a 0.5 ns step limit, because the loose default
* step control moves them by about 1 ns. Supply current at 32.768 kHz is the
* quiet current plus the charge of one full cycle at that rate.
* The early phases fall as a slow ramp. off_lead is the time from an early
* phase reaching 0.5 V, where its switch (source at vcmi, threshold near
* 0.8 V with body effect) is well off, to the main phase's fall at vdd/2.
.control
set num_threads=1
save p1 p2 p1e p2e vdd#branch
tran 0.5n $&tend
let vh = vdd/2
let tr2b = tr2 - 100n
let tf2b = tf2 - 100n
meas tran p2f when v(p2)=$&vh fall=1 from=$&tr2
meas tran p2ef when v(p2e)=$&vh fall=1 from=$&tr2b
meas tran p1r when v(p1)=$&vh rise=1 from=$&tr2
meas tran p1f when v(p1)=$&vh fall=1 from=$&tf2
meas tran p1ef when v(p1e)=$&vh fall=1 from=$&tf2b
meas tran p2r when v(p2)=$&vh rise=1 from=$&tf2
meas tran p2eo when v(p2e)=0.5 fall=1 from=$&tr2b
meas tran p1eo when v(p1e)=0.5 fall=1 from=$&tf2b
let tq0 = tquiet - 300n
meas tran iquiet avg i(vdd) from=$&tq0 to=$&tquiet
meas tran qcycle integ i(vdd) from=$&tr2 to=$&tend
let gap_ns = 1e9*(p1r - p2f)
let gap_fall_ns = 1e9*(p2r - p1f)
let lead1_ns = 1e9*(p1f - p1ef)
let lead2_ns = 1e9*(p2f - p2ef)
let off_lead1_ns = 1e9*(p1f - p1eo)
let off_lead2_ns = 1e9*(p2f - p2eo)
let supply_ua = -1e6*(iquiet + (qcycle - iquiet*period)*fclk)
print gap_ns gap_fall_ns lead1_ns lead2_ns off_lead1_ns off_lead2_ns supply_ua
.endc
.end
