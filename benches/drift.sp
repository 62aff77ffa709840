balf_ota trimmed offset drift: code set at 27 C, null read again at 0 C and 70 C
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../cells/balf_trimdac.spice
.include ../cells/balf_ota.spice
.include ../cells/balf_cmfb.spice

* The filter's output offset is twice OTA1's residual (integrator 1 has no
* damping), so we trim one OTA the way calibration ends, to the 8-bit code
* nearest its null at 27 C (half-LSB steps), hold that code and read the null
* again at both ends of the temperature range. Process, supply and mismatch
* stay those of the run.

.param vdd=1.8
.param tclk={1/32768}

* supplies and references
Vdd vdd 0 {vdd}
Vcm vcm 0 {vdd/2}
Vcmi vcmi 0 0.2

* bias currents as balf_bias delivers them
Ibp ibp 0 1u
Ibn vdd ibn 1u

* CMFB phases through kit buffers, 5 ns edges, 100 ns gaps
Vq1 q1s 0 PULSE(0 {vdd} 100n 5n 5n {tclk/2-200n} {tclk})
Vq2 q2s 0 PULSE(0 {vdd} {tclk/2+100n} 5n 5n {tclk/2-200n} {tclk})
Xbq1 q1s 0 0 vdd vdd q1 sky130_fd_sc_hd__buf_2
Xbq2 q2s 0 0 vdd vdd q2 sky130_fd_sc_hd__buf_2
Xiq1 q1 0 0 vdd vdd q1b sky130_fd_sc_hd__inv_1
Xiq2 q2 0 0 vdd vdd q2b sky130_fd_sc_hd__inv_1

* trim code through kit buffers
Vsign sgns 0 0
Vm5 m5s 0 0
Vm4 m4s 0 0
Vm3 m3s 0 0
Vm2 m2s 0 0
Vm1 m1s 0 0
Vm0 m0s 0 0
Vhalf hs 0 0
Vquarter qs 0 0
Xbs sgns 0 0 vdd vdd sign sky130_fd_sc_hd__buf_2
Xb5 m5s 0 0 vdd vdd mag5 sky130_fd_sc_hd__buf_2
Xb4 m4s 0 0 vdd vdd mag4 sky130_fd_sc_hd__buf_2
Xb3 m3s 0 0 vdd vdd mag3 sky130_fd_sc_hd__buf_2
Xb2 m2s 0 0 vdd vdd mag2 sky130_fd_sc_hd__buf_2
Xb1 m1s 0 0 vdd vdd mag1 sky130_fd_sc_hd__buf_2
Xb0 m0s 0 0 vdd vdd mag0 sky130_fd_sc_hd__buf_2
Xbh hs 0 0 vdd vdd half sky130_fd_sc_hd__buf_2
Xbq qs 0 0 vdd vdd quarter sky130_fd_sc_hd__buf_2

* differential input: centre + span * triangle, 10 kOhm a side
Vcentre centre 0 0
Vspan span 0 8m
Vtri tri 0 PWL(0 -1 0.15m -1 0.6m 1 1.05m -1)
Bip inps 0 V = v(vcmi) + (v(centre) + v(span)*v(tri))/2
Bin inns 0 V = v(vcmi) - (v(centre) + v(span)*v(tri))/2
Rip inps inp 10k
Rin inns inn 10k

* OTA1 with its CMFB and C4 of the 40 Hz range as the next stage
XO vdd 0 inp inn outp outn cmc cmref ibp ibn sign mag5 mag4 mag3 mag2 mag1 mag0 half quarter balf_ota
XF vdd 0 outp outn vcm cmref cmc q1 q1b q2 q2b balf_cmfb
XLP outp 0 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3 m=8 mult=8
XLN outn 0 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3 m=8 mult=8
.ic v(cmc)=0.6

.control
set num_threads=1
save v(inp) v(inn) v(outp) v(outn)
let vhigh = @vdd[dc]
set lsbguess = 0.1m

* calibration temperature
option temp=27

* null at code 0
tran 2u 1.05m 0.15m
let od = v(outp) - v(outn)
let id = v(inp) - v(inn)
meas tran tup when od=0 rise=1
meas tran tdn when od=0 fall=1
meas tran xup find id at=tup
meas tran xdn find id at=tdn
let xm = (xup + xdn)/2
set x0 = "$&xm"
destroy all

* null at +1 LSB (sign 0 moves the null down)
alter vm0 dc = vhigh
alter vcentre dc = $x0 - $lsbguess
alter vspan dc = 1.5m
tran 2u 1.05m 0.15m
let od = v(outp) - v(outn)
let id = v(inp) - v(inn)
meas tran tup when od=0 rise=1
meas tran tdn when od=0 fall=1
meas tran xup find id at=tup
meas tran xdn find id at=tdn
let xm = (xup + xdn)/2
set xp1 = "$&xm"
destroy all

* null at -1 LSB
alter vsign dc = vhigh
alter vcentre dc = $x0 + $lsbguess
tran 2u 1.05m 0.15m
let od = v(outp) - v(outn)
let id = v(inp) - v(inn)
meas tran tup when od=0 rise=1
meas tran tdn when od=0 fall=1
meas tran xup find id at=tup
meas tran xdn find id at=tdn
let xm = (xup + xdn)/2
set xm1 = "$&xm"
destroy all

* nearest code on a straight DAC line in half-LSB steps, magnitude saturated
* at 127 as the logic does
let halfstep = ($xm1 - $xp1)/4
let code = floor($x0/halfstep + 0.5)
if code > 127
  let code = 127
end
if code < -127
  let code = -127
end
set half27 = "$&halfstep"
set trimcode = "$&code"
let magnitude = abs(code)
let signbit = 0
if code < 0
  let signbit = 1
end
let word = floor(magnitude/2)
alter vsign dc = signbit*vhigh
alter vm5 dc = (floor(word/32) - 2*floor(word/64))*vhigh
alter vm4 dc = (floor(word/16) - 2*floor(word/32))*vhigh
alter vm3 dc = (floor(word/8) - 2*floor(word/16))*vhigh
alter vm2 dc = (floor(word/4) - 2*floor(word/8))*vhigh
alter vm1 dc = (floor(word/2) - 2*floor(word/4))*vhigh
alter vm0 dc = (word - 2*floor(word/2))*vhigh
alter vhalf dc = (magnitude - 2*word)*vhigh
alter vcentre dc = $x0 - code*halfstep
alter vspan dc = 3m
destroy all

* trimmed null at 27 C
tran 2u 1.05m 0.15m
let od = v(outp) - v(outn)
let id = v(inp) - v(inn)
meas tran tup when od=0 rise=1
meas tran tdn when od=0 fall=1
meas tran xup find id at=tup
meas tran xdn find id at=tdn
let xm = (xup + xdn)/2
set x27 = "$&xm"
destroy all

* One sign-sign step of a half LSB, as the logic ends with the quarter cell
* setting its threshold, because the DAC is not a straight line.
let code = $trimcode
if $x27 > $half27/2
  let code = code + 1
end
if $x27 < -$half27/2
  let code = code - 1
end
if code > 127
  let code = 127
end
if code < -127
  let code = -127
end
let centre = $x27 - (code - $trimcode)*$half27
set trimcode = "$&code"
let magnitude = abs(code)
let signbit = 0
if code < 0
  let signbit = 1
end
let word = floor(magnitude/2)
alter vsign dc = signbit*vhigh
alter vm5 dc = (floor(word/32) - 2*floor(word/64))*vhigh
alter vm4 dc = (floor(word/16) - 2*floor(word/32))*vhigh
alter vm3 dc = (floor(word/8) - 2*floor(word/16))*vhigh
alter vm2 dc = (floor(word/4) - 2*floor(word/8))*vhigh
alter vm1 dc = (floor(word/2) - 2*floor(word/4))*vhigh
alter vm0 dc = (word - 2*floor(word/2))*vhigh
alter vhalf dc = (magnitude - 2*word)*vhigh
alter vcentre dc = centre
tran 2u 1.05m 0.15m
let od = v(outp) - v(outn)
let id = v(inp) - v(inn)
meas tran tup when od=0 rise=1
meas tran tdn when od=0 fall=1
meas tran xup find id at=tup
meas tran xdn find id at=tdn
let xm = (xup + xdn)/2
set x27 = "$&xm"
destroy all

* the same code at 0 C
option temp=0
alter vcentre dc = $x27
tran 2u 1.05m 0.15m
let od = v(outp) - v(outn)
let id = v(inp) - v(inn)
meas tran tup when od=0 rise=1
meas tran tdn when od=0 fall=1
meas tran xup find id at=tup
meas tran xdn find id at=tdn
let xm = (xup + xdn)/2
set xcold = "$&xm"
destroy all

* and at 70 C
option temp=70
tran 2u 1.05m 0.15m
let od = v(outp) - v(outn)
let id = v(inp) - v(inn)
meas tran tup when od=0 rise=1
meas tran tdn when od=0 fall=1
meas tran xup find id at=tup
meas tran xdn find id at=tdn
let xm = (xup + xdn)/2
set xhot = "$&xm"

* Filter input offset is minus twice the null; drift by the box method over 0 to 70 C
let trimmed_27_uv = -2e6*$x27
let trimmed_0_uv = -2e6*$xcold
let trimmed_70_uv = -2e6*$xhot
let highest = trimmed_27_uv
if trimmed_0_uv > highest
  let highest = trimmed_0_uv
end
if trimmed_70_uv > highest
  let highest = trimmed_70_uv
end
let lowest = trimmed_27_uv
if trimmed_0_uv < lowest
  let lowest = trimmed_0_uv
end
if trimmed_70_uv < lowest
  let lowest = trimmed_70_uv
end
let drift_uv_per_c = (highest - lowest)/70
let lsb_27_uv = 2e6*$half27
echo "trim_code_half_lsb = $trimcode"
echo "lsb_27_uv = $&lsb_27_uv"
echo "trimmed_0_uv = $&trimmed_0_uv"
echo "trimmed_27_uv = $&trimmed_27_uv"
echo "trimmed_70_uv = $&trimmed_70_uv"
echo "drift_uv_per_c = $&drift_uv_per_c"
.endc

.end
