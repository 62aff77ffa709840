balf_ota open-loop offset and trim DAC step
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../cells/balf_trimdac.spice
.include ../cells/balf_ota.spice
.include ../cells/balf_cmfb.spice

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

* trim code through kit buffers, set from the control block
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
* The triangle rests at -1 while the CMFB settles, then rises and falls,
* so the two crossings straddle the output lag and their mean cancels it.
Vcentre centre 0 0
Vspan span 0 8m
Vtri tri 0 PWL(0 -1 0.15m -1 0.6m 1 1.05m -1)
Bip inps 0 V = v(vcmi) + (v(centre) + v(span)*v(tri))/2
Bin inns 0 V = v(vcmi) - (v(centre) + v(span)*v(tri))/2
Rip inps inp 10k
Rin inns inn 10k

* device under test and its CMFB
XO vdd 0 inp inn outp outn cmc cmref ibp ibn sign mag5 mag4 mag3 mag2 mag1 mag0 half quarter balf_ota
XF vdd 0 outp outn vcm cmref cmc q1 q1b q2 q2b balf_cmfb

* next stage: C4 at 40 Hz, 8 units a side
XLP outp 0 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3 m=8 mult=8
XLN outn 0 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3 m=8 mult=8
.ic v(cmc)=0.6

* Holds for the DC steps: outputs on vcm and cmc on a fixed level. They stay
* open (1e15 Ohm) through the transients.
Vhp hp vcm 0
Vhn hn vcm 0
Vhc hc 0 0.6
Rhp outp hp 1e15
Rhn outn hn 1e15
Rhc cmc hc 1e15

* 1 in a mismatch sample, read by the control block
Vmm mmflag 0 {MC_MM_SWITCH}

.control
set num_threads=1
save v(inp) v(inn) v(outp) v(outn)
let vhigh = @vdd[dc]
let mmflag = @vmm[dc]
set lsbguess = 0.1m
set fullguess = 6.5m

* code 0, wide window
save v(cmc)
tran 2u 1.05m 0.15m
let od = v(outp) - v(outn)
let id = v(inp) - v(inn)
meas tran tup when od=0 rise=1
meas tran tdn when od=0 fall=1
meas tran xup find id at=tup
meas tran xdn find id at=tdn
meas tran cmcup find v(cmc) at=tup
let xm = (xup + xdn)/2
set x0 = "$&xm"
set cmcnull = "$&cmcup"
destroy all

* A mismatch sample serves the offset-sigma row alone: the step and range rows are judged at
* nominal, so a sample prints its offset and stops here (the step over the 30 tt samples, from
* the last run that measured it, is in runs/ota_mismatch_dac.txt).
if mmflag > 0.5
  let offset_mv = -1e3*$x0
  echo "offset_mv = $&offset_mv"
else

* +1 LSB (sign 0 moves outp - outn up, so the null moves down)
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

* -1 LSB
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

* -63 LSB
alter vm5 dc = vhigh
alter vm4 dc = vhigh
alter vm3 dc = vhigh
alter vm2 dc = vhigh
alter vm1 dc = vhigh
alter vcentre dc = $x0 + $fullguess
alter vspan dc = 3m
tran 2u 1.05m 0.15m
let od = v(outp) - v(outn)
let id = v(inp) - v(inn)
meas tran tup when od=0 rise=1
meas tran tdn when od=0 fall=1
meas tran xup find id at=tup
meas tran xdn find id at=tdn
let xm = (xup + xdn)/2
set xm63 = "$&xm"
destroy all

* +63 LSB
alter vsign dc = 0
alter vcentre dc = $x0 - $fullguess
tran 2u 1.05m 0.15m
let od = v(outp) - v(outn)
let id = v(inp) - v(inn)
meas tran tup when od=0 rise=1
meas tran tdn when od=0 fall=1
meas tran xup find id at=tup
meas tran xdn find id at=tdn
let xm = (xup + xdn)/2
set xp63 = "$&xm"

* The offset is the voltage the OTA adds in series with inp, so the
* output nulls at an input of minus the offset.
let offset_mv = -1e3*$x0
let dac_lsb_uv = 1e6*($xm1 - $xp1)/2
let rangep = 1e3*($x0 - $xp63)
let rangen = 1e3*($xm63 - $x0)
let dac_range_mv = rangep
if rangen < rangep
  let dac_range_mv = rangen
end
echo "offset_mv = $&offset_mv"
echo "dac_lsb_uv = $&dac_lsb_uv"
echo "dac_range_mv = $&dac_range_mv"
set lsbtran = "$&dac_lsb_uv"
destroy all

* DC steps of the 8-bit code. With the outputs held on vcm, the difference of
* the hold currents is gm times the input plus the DAC's current, and each
* step over gm is its input-referred size. The order of the entries is
*   0 to 13    sign 0, m = 0 1 2 3 4 7 8 15 16 31 32 63 64 127 (half-LSB units)
*   14 to 27   the same with sign 1
*   28 to 31   quarter on at m = 0 and 63, sign 0 then sign 1
*   32, 33     code 0 with the input 1 mV above and below the null
compose mlist values 0 1 2 3 4 7 8 15 16 31 32 63 64 127
let mcode = vector(34) * 0
let scode = vector(34) * 0
let qcode = vector(34) * 0
let dvin = vector(34) * 0
let k = 0
while k < 14
  let mcode[k] = mlist[k]
  let mcode[k+14] = mlist[k]
  let scode[k+14] = 1
  let k = k + 1
end
let mcode[29] = 63
let mcode[31] = 63
let scode[30] = 1
let scode[31] = 1
let qcode[28] = 1
let qcode[29] = 1
let qcode[30] = 1
let qcode[31] = 1
let dvin[32] = 1m
let dvin[33] = -1m
let current = vector(34) * 0

* Tight tolerances, because the quarter step is about 2 nA beside the
* branches' microamps.
option reltol=1e-6 abstol=1e-15
save vhp#branch vhn#branch
alter vspan dc = 0
alter vhc dc = $cmcnull
alter rhp = 1m
alter rhn = 1m
alter rhc = 1m
let k = 0
while k < 34
  let m = mcode[k]
  let mag = floor(m/2)
  alter vhalf dc = (m - 2*mag)*vhigh
  alter vm0 dc = (mag - 2*floor(mag/2))*vhigh
  alter vm1 dc = (floor(mag/2) - 2*floor(mag/4))*vhigh
  alter vm2 dc = (floor(mag/4) - 2*floor(mag/8))*vhigh
  alter vm3 dc = (floor(mag/8) - 2*floor(mag/16))*vhigh
  alter vm4 dc = (floor(mag/16) - 2*floor(mag/32))*vhigh
  alter vm5 dc = (floor(mag/32) - 2*floor(mag/64))*vhigh
  alter vsign dc = scode[k]*vhigh
  alter vquarter dc = qcode[k]*vhigh
  alter vcentre dc = $x0 + dvin[k]
  op
  let const.current[k] = i(vhp) - i(vhn)
  destroy all
  let k = k + 1
end

* trim of each entry in V at the input, positive for sign 0
let gm = (current[32] - current[33])/2m
let trim = (current - current[0])/gm

* Known answers. The nominal OTA is symmetric, so its DC null at code 0 must
* sit at 0 V (the transient method reads 6 to 42 uV there at the sign-off
* corners). The DC mag0 step must equal the transient's dac_lsb_uv.
let dc_null_uv = 1e6*($x0 - current[0]/gm)
let dc_lsb_ratio = 1e6*(trim[2] - trim[16])/2/$lsbtran
let gm_us = 1e6*gm
echo "gm_us = $&gm_us"
echo "dc_null_uv = $&dc_null_uv"
echo "dc_lsb_ratio = $&dc_lsb_ratio"

* half and quarter steps against the mag0 step of their own sign
let stepp = trim[2] - trim[0]
let stepn = trim[16] - trim[14]
let ratio = (trim[1] - trim[0])/stepp
echo "half_ratio = $&ratio"
let ratio = (trim[15] - trim[14])/stepn
echo "half_ratio = $&ratio"
let ratio = (trim[28] - trim[0])/stepp
echo "quarter_ratio = $&ratio"
let ratio = (trim[29] - trim[11])/stepp
echo "quarter_ratio = $&ratio"
let ratio = (trim[30] - trim[14])/stepn
echo "quarter_ratio = $&ratio"
let ratio = (trim[31] - trim[25])/stepn
echo "quarter_ratio = $&ratio"

* DNL at the carries m = 0..1, 1..2, 3..4, ... 63..64 of both signs and
* across zero, in half-LSB steps of the end-point line. Steps keep their
* sign, so a step backwards counts as more than one.
let ideal = (trim[13] - trim[27])/254
let dnl = abs(trim[0] - trim[14])/ideal
foreach low 0 1 3 5 7 9 11
  let up = abs((trim[$low + 1] - trim[$low])/ideal - 1)
  let down = abs((trim[$low + 14] - trim[$low + 15])/ideal - 1)
  if up > dnl
    let dnl = up
  end
  if down > dnl
    let dnl = down
  end
end
let half_lsb_uv = 1e6*ideal
echo "half_lsb_uv = $&half_lsb_uv"
echo "dnl_half_lsb = $&dnl"
end
.endc

.end
