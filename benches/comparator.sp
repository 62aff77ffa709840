comparator: input-referred offset and decision time
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../cells/balf_comparator.spice
.param vdd=1.8

* strobe every 200 ns, so the input settles between decisions
.param tst=200n vmax=16m tramp=32u
.param t0={4*tst} tdown={t0+tst+tramp} tend={t0+tst+2*tramp}

Vdd vdd 0 {vdd}
Vss vss 0 0
Vst stin 0 pulse(0 {vdd} {tst/2} 5n 5n {tst/2-5n} {tst})
Xbst stin vss vss vdd vdd strobe sky130_fd_sc_hd__buf_2

* Inputs, each the sum of three sources
* Vtrim shifts the differential input by the trip point for the decision run.
* Vstep gives -1 mV, +1 mV and -1 mV to the strobes at 300, 500 and 700 ns,
* each step landing 20 ns after a strobe edge. Vramp then sweeps from -16 mV
* to 16 mV and back, 0.2 mV a strobe.
Vcm cm 0 {vdd/2}
Vtrim cmt cm 0
Vstepp sp cmt pwl(0 -0.5m {tst*1.5+20n} -0.5m {tst*1.5+25n} 0.5m
+ {tst*2.5+20n} 0.5m {tst*2.5+25n} -0.5m {tst*3.5+20n} -0.5m {tst*3.5+25n} 0)
Vstepn sn cm pwl(0 0.5m {tst*1.5+20n} 0.5m {tst*1.5+25n} -0.5m
+ {tst*2.5+20n} -0.5m {tst*2.5+25n} 0.5m {tst*3.5+20n} 0.5m {tst*3.5+25n} 0)
Vrampp dp sp pwl(0 0 {t0} 0 {t0+5n} {-vmax/2} {t0+tst} {-vmax/2} {tdown} {vmax/2} {tend} {-vmax/2})
Vrampn dn sn pwl(0 0 {t0} 0 {t0+5n} {vmax/2} {t0+tst} {vmax/2} {tdown} {-vmax/2} {tend} {vmax/2})

* the OTA outputs it watches, 10 kOhm and 2 pF a side
Rp dp inp 10k
Rn dn inn 10k
Cp inp 0 2p
Cn inn 0 2p
Xdut vdd vss inp inn strobe q balf_comparator

* logic input (estimate)
Cq q 0 10f

.csparam vdd={vdd}
.csparam tst={tst}
.csparam t0={t0}
.csparam tdown={tdown}
.csparam tend={tend}

.control
set num_threads=1
save q strobe dp dn
let tstop = tend + 100n
tran 1n $&tstop
let vh = vdd/2

* The source side is read, since the inputs carry the kickback of each
* decision. The trip lies half a ramp step below the first decision for
* q = 1 and half a step above the first for q = 0, so the halves cancel.
let vd = v(dp) - v(dn)
let tfirst = t0 + 2*tst
meas tran tup when v(q)=$&vh rise=1 from=$&tfirst to=$&tdown
meas tran tdn when v(q)=$&vh fall=1 from=$&tdown to=$&tend
meas tran vup find vd at=$&tup
meas tran vdn find vd at=$&tdn
let trip = (vup + vdn)/2
let offset_mv = 1e3*trip
print offset_mv

* decision run: 1 mV either side of the trip point, +1 mV after -1 mV
* first, then -1 mV after +1 mV
alter vtrim dc = $&trip
let tshort = 4*tst
tran 1n $&tshort
let vh = vdd/2
let tplus = 2.5*tst - 50n
let tminus = 3.5*tst - 50n
meas tran sup when v(strobe)=$&vh rise=1 from=$&tplus
meas tran qup when v(q)=$&vh rise=1 from=$&tplus
meas tran sdn when v(strobe)=$&vh rise=1 from=$&tminus
meas tran qdn when v(q)=$&vh fall=1 from=$&tminus
let rise_ns = 1e9*(qup - sup)
let fall_ns = 1e9*(qdn - sdn)
let decision_ns = rise_ns
if fall_ns > rise_ns
  let decision_ns = fall_ns
end
print decision_ns rise_ns fall_ns
.endc
.end
