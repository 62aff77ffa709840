BALF model parameters: balf_ota with its CMFB, static transfer, transconductance and trim steps
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* balf_ota, balf_cmfb, balf_bias and the kit's models come from the sign-off
* header and netlist, which balf.blocks puts ahead of this deck.

.param vdd=1.8
.param tclk={1/32768}
.param cmcstart=0.6

* supply, bias block and CMFB phases through kit buffers
Vdd vdd 0 {vdd}
Ibias 0 ibias 1u
Xbias vdd 0 ibias vcm vcmi ibp ibn ibp2 ibn2 balf_bias
.nodeset v(vcm)={vdd/2} v(vcmi)={vdd/9}

Vq1 q1s 0 PULSE(0 {vdd} 100n 5n 5n {tclk/2-200n} {tclk})
Vq2 q2s 0 PULSE(0 {vdd} {tclk/2+100n} 5n 5n {tclk/2-200n} {tclk})
Xbq1 q1s 0 0 vdd vdd q1 sky130_fd_sc_hd__buf_2
Xbq2 q2s 0 0 vdd vdd q2 sky130_fd_sc_hd__buf_2
Xiq1 q1 0 0 vdd vdd q1b sky130_fd_sc_hd__inv_1
Xiq2 q2 0 0 vdd vdd q2b sky130_fd_sc_hd__inv_1

* trim code through kit buffers; the control section writes the schedule
Vsign sgns 0 PWL(0 0 1 0)
Vm5 m5s 0 PWL(0 0 1 0)
Vm4 m4s 0 PWL(0 0 1 0)
Vm3 m3s 0 PWL(0 0 1 0)
Vm2 m2s 0 PWL(0 0 1 0)
Vm1 m1s 0 PWL(0 0 1 0)
Vm0 m0s 0 PWL(0 0 1 0)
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

* Input levels as a staircase, each held for a few clock periods, through
* 10 kOhm a side and 30 units onto the OTA's inputs. Another 30 units from
* each output back to the opposite input close the loop, so a level settles
* within a microsecond, whereas the open loop takes about 150 us. v(inp) -
* v(inn) at each output level is then the OTA's own static input.
Vs vs 0 PWL(0 0 1 0)
Bsp sps 0 V = v(vcm) + v(vs)/2
Bsn sns 0 V = v(vcm) - v(vs)/2
Rsp sps sp 10k
Rsn sns sn 10k
XCIP inn sp sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3 m=30 mult=30
XCIN inp sn sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3 m=30 mult=30
XCFP inn outp sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3 m=30 mult=30
XCFN inp outn sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3 m=30 mult=30

* device under test and its CMFB
XO vdd 0 inp inn outp outn cmc cmref ibp ibn sign mag5 mag4 mag3 mag2 mag1 mag0 half quarter balf_ota
XF vdd 0 outp outn vcm cmref cmc q1 q1b q2 q2b balf_cmfb

* next stage: C4 at 40 Hz, 8 units a side
XLP outp 0 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3 m=8 mult=8
XLN outn 0 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3 m=8 mult=8

* Output loads for the transconductance run, open otherwise. At 10 kOhm the
* output stays within a millivolt of zero and the CMFB's switched capacitors,
* which draw a current in proportion to the output, take no part.
Rgp outp vcm 1e15
Rgn outn vcm 1e15

* The inputs float on their capacitors and start at vcmi; cmc starts where a
* first short run leaves it, so the CMFB needs no settling in the others.
.ic v(inp)={vdd/9} v(inn)={vdd/9} v(outp)={vdd/2} v(outn)={vdd/2} v(cmc)={cmcstart}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let vhigh = @vdd[dc]
let clock = @vq1[pulse]
let period = clock[6]

* schedule: input level (in vdd) and signed trim code of each segment
let level = vector(64) * 0
let code = vector(64) * 0
let periods = vector(64) * 0 + 2

* centre pair, the only segments of the transconductance run
let level[0] = 0.002
let periods[0] = 4
let level[1] = -0.002
let n = 2

* trim steps, two levels either side of the null
foreach c 1 -1 63 -63
  let level[n] = 0.05
  let code[n] = $c
  let level[n+1] = -0.05
  let code[n+1] = $c
  let n = n + 2
end

* static transfer at code 0, from past one end of the swing to past the other
let periods[n] = 3
foreach u -1 -0.95 -0.9 -0.85 -0.8 -0.75 -0.7 -0.65 -0.6 -0.5 -0.4 -0.3 -0.2 -0.1 -0.05 -0.02 0.02 0.05 0.1 0.2 0.3 0.4 0.5 0.6 0.65 0.7 0.75 0.8 0.85 0.9 0.95 1
  let level[n] = $u
  let n = n + 1
end

* PWL points: each segment starts with a 5 ns edge and holds to its end
let start = vector(n + 1) * 0
let k = 0
while k < n
  let start[k+1] = start[k] + periods[k]*period
  let k = k + 1
end
let tend = start[n]
let tgm = start[2]
let magnitude = abs(code)
let negative = code lt 0
let points = vector(4*n)

* The first pass runs the centre pair alone and starts the others with cmc
* where it ends. Reset undoes alter, so the second pass writes the schedule again.
let pass = 0
while pass < 2
  let kind = 0
  foreach source vs vsign vm0 vm1 vm2 vm3 vm4 vm5
    if kind eq 0
      let value = level * vhigh
    else
      if kind eq 1
        let value = negative * vhigh
      else
        let weight = 2^(kind - 2)
        let value = (floor(magnitude/weight) - 2*floor(magnitude/(2*weight))) * vhigh
      end
    end
    let k = 0
    while k < n
      let points[4*k] = start[k] + 5e-9*(k gt 0)
      let points[4*k+1] = value[k]
      let points[4*k+2] = start[k+1]
      let points[4*k+3] = value[k]
      let k = k + 1
    end
    alter @{$source}[pwl] = points
    let kind = kind + 1
  end
  if pass eq 0
    save v(cmc)
    tran 1u $&tgm
    let cmcend = v(cmc)[length(v(cmc)) - 1]
    echo "cmc_start_v = $&cmcend"
    alterparam cmcstart = $&cmcend
    reset
    destroy all
  end
  let pass = pass + 1
end

* static transfer and trim steps
save v(vs) v(sgns) v(m5s) v(m4s) v(m3s) v(m2s) v(m1s) v(m0s) v(inp) v(inn) v(outp) v(outn)
tran 1u $&tend 0 2u
let vid = v(inp) - v(inn)
let vod = v(outp) - v(outn)
let trim = (1 - 2*v(sgns)/vhigh) * (32*v(m5s) + 16*v(m4s) + 8*v(m3s) + 4*v(m2s) + 2*v(m1s) + v(m0s))/vhigh
wrdata model_ota_static.txt v(vs) trim vid vod
destroy all

* transconductance
alter rgp = 10k
alter rgn = 10k
let load = @rgp[resistance]
tran 1u $&tgm 0 2u
let vid = v(inp) - v(inn)
let vod = v(outp) - v(outn)
let trim = (1 - 2*v(sgns)/vhigh) * (32*v(m5s) + 16*v(m4s) + 8*v(m3s) + 4*v(m2s) + 2*v(m1s) + v(m0s))/vhigh
wrdata model_ota_gm.txt v(vs) trim vid vod
echo "load_ohm = $&load"
echo "period_s = $&period"
.endc

.end
