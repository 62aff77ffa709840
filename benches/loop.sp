balf_ota loop gains of both integrators in the switched-capacitor network
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../cells/balf_trimdac.spice
.include ../cells/balf_ota.spice
.include ../cells/balf_cmfb.spice
.include ../cells/balf_sc.spice
.include ../cells/balf_comparator.spice

.param vdd=1.8

* Loop gain by Tian's double injection at each OTA output: a series voltage
* probe (E) and a shunt current probe (G) between the OTA's output pin and
* the network, fed from the control sources below, one OTA and one mode
* (differential or common) at a time. The switches sit at static levels, so
* their on-resistance and the real capacitors are in the loop.
*
* DC point: huge inductors hold the summing nodes on vcmi, because they
* float at DC in both phases. cmc has no DC path in the SC CMFB, so a huge
* inductor servoes it to the CMFB's own steady-state relation
* cmc - cmref = outcm - vcm (no charge on Cs moves), and no charge has to be
* guessed. Both inductors are open at every analysis frequency.

* supplies and references
Vdd vdd 0 {vdd}
Vcm vcm 0 {vdd/2}
Vcmi vcmi 0 0.2
Vhi hs 0 {vdd}
Vlo ls 0 0

* probe controls
Vv1p c1vp 0 0 AC 0
Vv1n c1vn 0 0 AC 0
Vi1p c1ip 0 0 AC 0
Vi1n c1in 0 0 AC 0
Vv2p c2vp 0 0 AC 0
Vv2n c2vn 0 0 AC 0
Vi2p c2ip 0 0 AC 0
Vi2n c2in 0 0 AC 0

* filter core at static phase levels
* ph1 and ph2 pick the phase (p1 hold, p2 charge transfer), rsel the range
.subckt filtnet vdd vcm vcmi ph1 ph2 rsel ls c1vp c1vn c1ip c1in c2vp c2vn c2ip c2in
+ v1p v1n outp outn
Ibp1 ibp1 0 1u
Ibn1 vdd ibn1 1u
Ibp2 ibp2 0 1u
Ibn2 vdd ibn2 1u

* static controls through kit cells
Xb1 ph1 0 0 vdd vdd p1 sky130_fd_sc_hd__buf_2
Xi1 p1 0 0 vdd vdd p1b sky130_fd_sc_hd__inv_1
Xb1e ph1 0 0 vdd vdd p1e sky130_fd_sc_hd__buf_2
Xb2 ph2 0 0 vdd vdd p2 sky130_fd_sc_hd__buf_2
Xi2 p2 0 0 vdd vdd p2b sky130_fd_sc_hd__inv_1
Xb2e ph2 0 0 vdd vdd p2e sky130_fd_sc_hd__buf_2
Xbr rsel 0 0 vdd vdd rng sky130_fd_sc_hd__buf_2
Xbl ls 0 0 vdd vdd lo sky130_fd_sc_hd__buf_2

* filter inputs at vcm through the source impedance
Rip vcm inp 10k
Rin vcm inn 10k

* capacitors and switches (q1 follows p1 and q2 follows p2)
Xsc vdd 0 vcm vcmi inp inn s1p s1n v1p v1n s2p s2n outp outn p1 p1b p2 p2b p1e p2e
+ rng lo lo balf_sc

* OTA1, pins a1p a1n, probes into the network side v1p v1n
X1 vdd 0 s1p s1n a1p a1n cmc1 cmref1 ibp1 ibn1 lo lo lo lo lo lo lo lo lo balf_ota
XF1 vdd 0 v1p v1n vcm cmref1 cmc1 p1 p1b p2 p2b balf_cmfb
XK1 vdd 0 v1p v1n lo k1 balf_comparator
E1p v1p a1p c1vp 0 1
E1n v1n a1n c1vn 0 1
G1p 0 v1p c1ip 0 1
G1n 0 v1n c1in 0 1

* OTA2, pins a2p a2n, probes into the filter outputs
X2 vdd 0 s2p s2n a2p a2n cmc2 cmref2 ibp2 ibn2 lo lo lo lo lo lo lo lo lo balf_ota
XF2 vdd 0 outp outn vcm cmref2 cmc2 p1 p1b p2 p2b balf_cmfb
XK2 vdd 0 outp outn lo k2 balf_comparator
E2p outp a2p c2vp 0 1
E2n outn a2n c2vn 0 1
G2p 0 outp c2ip 0 1
G2n 0 outn c2in 0 1

* ADC sampling caps, 2 pF a side
XAP outp 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
XAN outn 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* DC holds, see the top of the deck
L1p vcmi s1p 1e12
L1n vcmi s1n 1e12
L2p vcmi s2p 1e12
L2n vcmi s2n 1e12
E1c c1x 0 vol='v(cmref1) + (v(v1p) + v(v1n))/2 - v(vcm)'
L1c c1x cmc1 1e12
E2c c2x 0 vol='v(cmref2) + (v(outp) + v(outn))/2 - v(vcm)'
L2c c2x cmc2 1e12
.ends filtnet

* the four cases: phase p1 or p2, range 150 Hz or 40 Hz
Xp1_150 vdd vcm vcmi hs ls hs ls c1vp c1vn c1ip c1in c2vp c2vn c2ip c2in
+ v1p_p1_150 v1n_p1_150 outp_p1_150 outn_p1_150 filtnet
Xp1_40 vdd vcm vcmi hs ls ls ls c1vp c1vn c1ip c1in c2vp c2vn c2ip c2in
+ v1p_p1_40 v1n_p1_40 outp_p1_40 outn_p1_40 filtnet
Xp2_150 vdd vcm vcmi ls hs hs ls c1vp c1vn c1ip c1in c2vp c2vn c2ip c2in
+ v1p_p2_150 v1n_p2_150 outp_p2_150 outn_p2_150 filtnet
Xp2_40 vdd vcm vcmi ls hs ls ls c1vp c1vn c1ip c1in c2vp c2vn c2ip c2in
+ v1p_p2_40 v1n_p2_40 outp_p2_40 outn_p2_40 filtnet

.control
set num_threads=1
set units=degrees
save v1p_p1_150 v1p_p1_40 v1p_p2_150 v1p_p2_40 outp_p1_150 outp_p1_40 outp_p2_150 outp_p2_40 e.xp1_150.e1p#branch e.xp1_40.e1p#branch e.xp2_150.e1p#branch e.xp2_40.e1p#branch e.xp1_150.e2p#branch e.xp1_40.e2p#branch e.xp2_150.e2p#branch e.xp2_40.e2p#branch

* one OTA and one mode at a time (sign -1 differential, +1 common),
* voltage run, then current run
foreach ota 1 2
  if $ota = 1
    set vvp = @vv1p[acmag]
    set vvn = @vv1n[acmag]
    set vip = @vi1p[acmag]
    set vin = @vi1n[acmag]
    set node = v1p_
    set ebranch = .e1p#branch
  else
    set vvp = @vv2p[acmag]
    set vvn = @vv2n[acmag]
    set vip = @vi2p[acmag]
    set vin = @vi2n[acmag]
    set node = outp_
    set ebranch = .e2p#branch
  end
  foreach sgn -1 1
    if $sgn < 0
      set mode = pm
    else
      set mode = cmpm
    end
    alter $vvp = 1
    alter $vvn = $sgn
    ac dec 40 1k 1g
    set pv = $curplot
    alter $vvp = 0
    alter $vvn = 0
    alter $vip = 1
    alter $vin = $sgn
    ac dec 40 1k 1g
    set pi = $curplot
    alter $vip = 0
    alter $vin = 0
    let worst = 1000
    foreach case p1_150 p1_40 p2_150 p2_40
      * Tian: T = -(V + I)/(1 + V + I), V the load-side voltage of the
      * voltage run, I the current into the load in the current run
      let vx = {$pv}.$node$case
      let ix = -{$pi}.e.x$case$ebranch
      let tl = -(vx + ix)/(1 + vx + ix)
      let tm = mag(tl)
      let tph = cph(tl)
      * a missing unity crossing must show, not reuse the last case
      let fc = 0
      let phc = -180
      meas ac fc when tm=1 fall=1
      meas ac phc find tph at=fc
      let margin = 180 + phc
      if fc = 0
        let margin = 0
      end
      echo {$mode}{$ota}_{$case}_deg = $&margin
      echo {$mode}{$ota}_{$case}_unity_hz = $&fc
      if margin < worst
        let worst = margin
      end
    end
    set worst$mode$ota = "$&worst"
  end
end

echo "pm1_deg = $worstpm1"
echo "pm2_deg = $worstpm2"
echo "cmpm1_deg = $worstcmpm1"
echo "cmpm2_deg = $worstcmpm2"
.endc

.end
