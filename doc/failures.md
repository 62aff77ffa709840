# Design failures

Each entry is a failure met while designing BALF, with its cause and the fix that was made.
They are grouped by block and kept in the order they were found.

## OTA and trim DAC

- **Folding sinks carried 5.8 uA instead of 5 uA, and cmc sat 92 mV from cmref.** The mirrors
  were scaled by width, and pfet_01v8 and nfet_01v8 thresholds depend on width (narrow-width
  effect). Every mirror is now built from repeated unit instances, and cmc - cmref is 2 mV.
- **OTA1's common-mode loop had 47 degrees of margin in hold.** In p1 the OTA sees only CA and its
  own parasitics. A 12-unit MIM on each output raised the margin to 82 degrees.
- **A bias device of the PMOS cascode branch (XBD1) ran in triode at ss.** The 8/2 PMOS cascodes
  needed about 1.2 V of Vsg at ss, which pulled vcasp down to 0.12 V. The cascodes went to 24/2,
  the bias device to 12/2, and XBD3 from l=16 to l=7. Every tail, cascode and bias device now
  keeps at least 108 mV above Vdsat at ss, 0 C and 70 C, 1.62 V.
- **Gain fell to 56.8 dB at 0.4 V a side (ss, 70 C).** The folding node at 0.40 V left the
  cascodes no room. XBC3 went from l=20 to l=14 (folding node 0.29 to 0.33 V); with the fix above
  the gain is 67.9 dB there.
- **Merging the five folding-sink units into one 10/8 device raised the OTA current from 14.2 to
  16.4 uA.** The threshold depends on width, so a merged device is not the same mirror. Reverted;
  only the tail uses m=8 of the unit geometry, since its own mismatch does not reach the offset.
- **The DAC step was 101.5 uV at tt, leaving almost no margin on the 6.3 mV range.** The ladder
  units went from l=17 to l=16.8, for 102.7 uV and 6.42 mV.
- **The trim range fell under 6.3 mV when cold.** The step is a fixed current over the pair's gm,
  so it follows absolute temperature: 96.3 uV at ss_cold against 102.7 uV at tt with l=16.8, and
  6.3 mV needs at least 100.8 uV. The ladder units went to l=15.5, which puts the nominal step
  at 103.6 to 122.2 uV and the range at 6.44 mV or more over 0 to 70 C, 1.62 to 1.98 V and the
  three process corners (`runs/f3_trim_pvt.txt`). The margins left are about 2% at both ends.
- **The 8-bit code skipped about two and a half half-LSB steps at its major carry.** With the
  quarter cell in, the DC steps of the `ota` bench showed the step from 63 to 64 half-LSB at
  2.5 to 3.0 half-LSB over the corners (DNL 1.49 to 2.01), where the other carries stepped by
  0.8 to 1.3. The ladder alone with every leg's drain at one voltage gave the same, so it is
  the kit's models dividing an equal M-2M ladder unevenly (mag5 takes 50.6% instead of 50%),
  not the steering or the dump level. The old 7-bit code had the same error (0.88 LSB). An
  OTA offset in that gap, about 3.5 mV, would have been left with up to about 120 uV at OTA1.
  XU5b, the lower unit of the MSB leg, went from 2 um to 1.91 um wide, which puts the worst
  carry at 0.30 to 0.39 half-LSB at the three corners (`signoff sim signoff/balf.toml ota
  --corner tt,ss_cold,ff_hot --samples 0`, 25 December 2026).

- **The first gm-tracking reference moved the trim step by about 3% with the transistor
  corner.** Its dV resistor was 0.35 um wide. The kit's res_high_po model takes the poly's
  critical dimension from the transistor corner, and at that width dV was 28.88 mV at tt,
  27.95 mV at ss and 29.88 mV at ff with the resistors at nominal (operating points of the
  reference at 27 C from a scratch deck that is not kept). Over the sign-off and crossed
  corners the step spread from 85.5 to 121.1 uV (the `ota` bench on the OTA's schematic, 0 to
  70 C, 25 December 2026). The resistor is now two 1 um by 44.1 um pieces in series, which
  leaves dV within 1.1% of tt at ss and ff (29.15, 29.47 and 29.80 mV). With it and the
  replica's final 60/6 size, the step spreads from 89.2 to 120.5 uV over the same runs.

- **OTA1's output common mode sat 16 to 20 mV from vcm in one mismatch sample, so `whole`
  missed its start-up row (3355 us) once the offset fix below was in.** cmref came from one sink
  unit into a twin of the output source, while the output source carries five sink units less
  four tail units. That difference multiplies the bias diodes' errors by four and five. cmref
  now comes from a replica of the same sum (five sink units and four tail units into the twin);
  the DC reference error fell from 6.7 to 3.2 mV sigma at tt (`runs/cmfb_reference.txt`), for
  4 uA more per OTA.

- **The first drawn OTA shorted every trim bit to its complement (LVS).** The layout script kept
  one track for each net in a row, and mag5b to halfb have tracks on both sides of the switch
  row, so the second overwrote the first and the inverter drains dropped onto the gate side,
  across their own gate vias. Tracks are now kept by row, side and net, and a net with a track
  on each side takes its gates below and its drains above.
- **The drawn MIM array failed DRC (capm.2b, capm.11).** The units stood 0.9 um apart and 1.15 um
  from the output tracks. The kit wants 1.2 um between bottom plates and 1.34 um from capm to any
  other metal3, so the units went to a 7.4 by 6.0 um pitch with every track at least 1.6 um away.
- **The inverters' 0.15 um gate contacts failed metal1's minimum area (m1.6).** Their contact
  metal is 0.067 um2 against 0.083 um2. Each short gate's contacts get a 0.5 by 0.26 um patch.
- **Turned dummies failed metal2 spacing (m2.2).** A dummy's gate and drain land on the same vss
  track 0.115 um apart. Landings of one net closer than 0.8 um are joined on metal2.
- **OTA1's flicker noise, frozen into the trim code by one decision, broke the 40 Hz offset
  budget.** One 244 us decision saw 32.7 uV at 3 sigma at ff_hot. Of that noise the folding
  sinks made 64% and the input pair 32% (`runs/decision_noise_shares.txt`), nearly all flicker.
  Each sink side went from five 2/8 units to ten 2/16 units, the same total W/L at four times
  the gate area, and the pair from 80/2 to 120/3. The CMFB reference sinks followed, so cmref
  still replicates the output branch. A 4/16 unit was considered and dropped, because on the
  2/8 diode it carries 7 to 12% more than two 2/16 units (narrow-width effect,
  `runs/sink_unit_mirror.txt`). The decision noise is now 19.5 to 20.9 uV over tt, ss_cold and
  ff_hot, the trim step at tt moved from 111.1 to 111.3 uV and the offset sigma fell from 0.82
  to 0.70 mV. Pair fingers of 30/3 failed LU.3 (diffusion more than 15 um from the ring's taps),
  so the pair is drawn as six 20/3 fingers a side, and the MIM array moved right by 28 um.
- **The kit has no Magic generator for the reference's 1 um poly resistors.** It generates
  `sky130_fd_pr__res_high_po` only in its fixed widths (0.35, 0.69, 1.41, 2.85 and 5.73 um), and
  a call for the plain device stops with "No import routine". The layout script draws every
  reference resistor with the 0.35 um generator and lifts its width limit for XGR1 and XGR2.
  Magic extracts those two as `sky130_fd_pr__res_high_po` at w=1 and the others as
  `sky130_fd_pr__res_high_po_0p35`, each with its body on the substrate, which the tap rings
  tie to vss, and Netgen matches them to the schematic.

## Offset after calibration

The offset row (200 uV, five mismatch samples a corner) took three attempts at tt:

1. **First cut: 273.6 uV in tt sample 5** (the others 163.5, 147.7, 86.2 and 86.9 uV; full
   sign-off run of the first cut, whose report was not kept). The OTA-side switches of
   integrator 1 turned off on a fast inverter edge, so each split its whole channel charge. Gate
   charge times threshold sigma is about 20 aC a switch (`runs/r4_switch_mismatch.txt`), against
   a 5 aC budget, and calibration runs with those switches idle, so it never sees that charge.
2. **Slow turn-off of the early phases: 71.2, 67.0, 43.0, 19.2 and 116.2 uV** (`signoff sim
   signoff/balf.toml whole --corner tt` on a scratch copy). The early-phase drivers pull down
   through a long NMOS into about 0.1 pF of MIM. At tt an early phase falls from 1.7 V to 0.5 V
   in 5.9 ns and reaches 0.5 V 7.3 ns before its main phase falls (the rows clk_off_lead1 and
   clk_off_lead2 hold at least 2 ns). The start-up row then failed in sample 5, from the CMFB
   reference error above.
3. **Slow turn-off with the replicated CMFB reference: 17.0 to 88.6 uV, start-up 349 to
   387 us** (same command). With p1 also held through calibration (see the clock generator),
   the CI sign-off run gives 13.9 to 109.1 uV over all three corners.

## Clock generator

- **A kit flip-flop clocked by a slow RC-restored phase lost its data (race-through),** so p2
  came back before p1 after calibration. Replaced by two latches on non-overlapping phases.
- **The kit latch (dlxtp_1) flipped its stored value under ngspice's trapezoidal method.** The kit
  cell netlist gives no junction areas, so its storage nodes carry almost no capacitance and the
  loop is far faster than the time step. The latches are now NAND latches of our own transistors
  with junction areas and about 32 fF of MIM on each latch node; the block works with the default
  method at every corner.
- **The non-overlap gap was 9.4 ns at ff_hot.** The gap stages got a longer resistor (200 um);
  the gap is now 12.4 ns at ff_hot and 20.4 ns at ss_cold.

- **Start-up took 1240 us at ff_hot in every sample, against 1000 us.** Both filter phases were
  low through the 34-cycle reset hold, so the sampling capacitors floated on both plates. The
  OTA-side plates drifted from vcmi to 0.38 V, and when p1 restarted they dumped their charge
  into vcmi, which rose by 21 mV above the summing nodes for a few cycles (ff_hot nominal,
  ngspice on a 47-cycle cut of `whole`). p1 and p1e are now held high while calibration is
  latched, so every plate sits on vcm, vcmi or its input; the restart moves the summing nodes
  by less than 5 mV at ff_hot.

- **With the drawn core the early phases turned off after the bottom-plate phases.** The
  ramp driver of p1e and p2e was sized for a 7x7 MIM plus an estimated 20 fF of wire, and the
  core's extraction puts 0.17 pF of wiring on each early phase. In the `clkgen` bench with that
  load the leads fell to -0.7 to -2.0 ns, and in `whole` the part of the trimmed offset that
  OTA1's code does not explain grew to 120 uV in sample 2 at ff_hot and 113 uV at ss_cold (the
  stretch row of 120 uV missed in both), against at most 35 uV with the schematic core. The
  bench now loads each early phase with 180 fF, and the ramp's pull-down (l = 2 um) is 1 um
  wide in place of 0.42 um, so the leads are 5.2 to 10.9 ns at the three corners.

## Comparator

- **The NAND latch's state-dependent input capacitance biased every decision by more than
  1 mV.** Equal buffers now stand between the StrongARM outputs and the latch.
- **Set and reset were briefly active together,** because both StrongARM outputs fall before the
  latch regenerates, which left glitches on q. The first buffers now switch near 0.5 V.
- **Decisions were random under the trapezoidal method.** The latch regenerated within one or two
  0.7 ns steps. About 0.1 pF of MIM on each StrongARM output stretches the decision to a few ns,
  far inside the 1 us budget, and 50 fF on q and qb stops a glitch from a ringing strobe.
- **The first drawn comparator had a systematic offset of -2.95 mV** (mean of the 20 tt samples,
  against 0 on the schematic). Its two halves were wired differently: strobe's riser ran beside
  o2's and vdd's beside o1's (o2 to strobe 2.99 fF against 0.88 fF), and x1 and x2 had different
  neighbours. With a vdd riser on each side and the two halves' tracks drawn as mirror images,
  the nominal offset was still 1.9 mV. x1's track lay between vss and tail and x2's between tail
  and the row above, and x1's diffusions faced the vss dummies while x2's faced tail (x1 to vss
  4.80 fF against 3.05 fF, x2 to tail 2.93 fF against 2.05 fF). The x nodes' capacitance decides
  which side starts to regenerate, so every x1 diffusion now faces an x2 one, a vss shield above
  x2 stands for the vss track under x1, and the nominal offset is -0.002 mV.
- **The drawn comparator's dummies failed DRC (m2.2, via2.2).** A dummy's gate, drain and source
  land on one rail track 0.395 um apart, too close for three via2s. They now share one via2 and
  are joined on metal2.
- **XCQ stood 1.27 um from XC1's capm (capm.11).** Magic counts another MIM's bottom plate as
  unrelated metal3, which must keep 1.34 um from capm. The plates now stand 1.6 um apart.

## Calibration logic

- **The filter restarted 13 to 40 mV away from zero after calibration.** The logic released the
  output short a cycle before `cal` fell, so both OTAs integrated their own offsets onto CA and
  CB with the summing nodes still on vcmi. The short is now released in IDLE, half a cycle after
  `cal` has fallen, and the logic testbench fails if `orst` falls while `cal` is high unless a
  decision follows.
- **After `done` the held output took 69 to 129 conversions at 150 Hz to stay within 10 uV of
  its final value** (long runs at the three corners, three samples each, against 72 to 97 for
  the filter's own step from zero to the same value; largest deviations 55 to 139 uV against
  the own step's 38 to 128 uV).
  Integrator 2 carries a charge error every cycle (OTA2's residual offset after its trim, 8 to
  29 uV at its input in the tt samples), which at rest holds V1 twice that error away from the
  output, and the state right after the restart is not zero (V1 3 to 50 uV). The biquad's
  difference equations, started from the simulated state after the restart, follow the
  simulated output within 1.7 uV for 200 cycles (`runs/f2_restart.txt`). Not fixed yet:
  presetting V1 needs the residual, which calibration does not measure, and a finer OTA2 trim
  needs more DAC. An earlier reading of the first-cut runs had put the restart state down to
  the zero-state response; with the present OTA it is not zero, and its source is not
  separated yet. The settling is recorded for the datasheet in the `whole-long` records.
- **A load requested with a two-cycle pulse at reset release was never served.** The
  synchronisers stay in reset until two clock edges after `rst_n` rises, so the pulse had ended
  before `load_req`'s first flop sampled it, as a short `cal_req` would. The logic is unchanged.
  The README now says that a `load_req` raised with the reset release must still be high at the
  third rising edge, and the testbench holds it for five cycles, as it does `cal_req`.
- **A kit buffer on `load_error` moved the fitted offsets of `whole` by up to 5.5 uV.** With the
  load mode's pins tied off, tt sample 1 kept its codes, but its offsets moved from 18.141,
  -11.896 and -18.141 uV (total, 150 Hz, 40 Hz) to 14.034, -14.034 and -12.619 uV. The buffer's
  transistors changed ngspice's time steps from 1.6 us into the supply ramp on, and the fits
  carried that into the offsets. `load_error` drives no block of the chip, so it now leaves
  from its bridge without a buffer. The 19 new input bridges and the unbuffered output change
  nothing: every sample of a `whole` run at tt then gave the same `whole.txt` as before the
  load mode, byte for byte.

## Whole-circuit bench

- **ngspice stopped with "timestep too small" at 55 ns.** The bench's 1 uA bias source pushed into
  the ibias pin while the supply was still 0 V and drove the pin to 7.7 kV at the operating point.
  The bench current now ramps with the supply, as a real bench source would.
- **All five mismatch samples of `whole` timed out after 40 minutes.** A 100 ns step limit gave
  over 300 timepoints a cycle, and ngspice drops trtol to 1 when a d_cosim instance is present.
  The configuration sets xtrtol=7, the benches use a 1 us step limit (the held output agreed
  with the 100 ns run within 0.01 uV over 60 cycles), the cosim view drives its outputs through
  buf_1 cells, and the offsets are taken from a fit of the filter's own settling, which cut the
  bench from 720 to 440 cycles.
- **The step bench would have run at 1.8 V at every corner.** Its deck's own `.param vdd`
  followed the sign-off header's and won. The corner's parameters are now repeated at the end
  of the deck.

- **A pole 3% off the design would have moved the fitted offsets without any sign.** Over the
  bench's windows (62 held samples at 150 Hz, 130 at 40 Hz) the fitted constant moved by about
  2% of the transient, 6 to 9 uV for 300 uV, while the rms residual stayed below 0.1 uV, so the
  residual check could not catch it. Fitting the poles as well was tried and wandered on the
  circuit's windows (tt sample 1 at 150 Hz: -75.5 uV against -51.1 uV settled, where the fit at
  the design poles gives -50.7 uV). The fit now repeats itself with the poles 3% off and fails
  when its value moves by more than the figure needs: 10 uV for the trimmed offsets, 5% for the
  untrimmed one and 2% of the step in `ranges` and `step`.

- **With the untrimmed window cut from 107 to 67 cycles, its fit followed the poles.** To save
  CI time the windows were cut (untrimmed 107 to 67 cycles, 150 Hz 150 to 136 from the request,
  40 Hz 140 to 100). On the validation run (tt sample 1) the untrimmed fit moved by 28.5 uV for
  poles 3% off, over the 5% (26.7 uV) that the fit allows, and the bench failed as it should: the
  ideal step alone moves such a fit by about 2.7% over 67 cycles, and OTA2's slower first
  cycles add as much again. The untrimmed window is back at 107 cycles, where the check
  passes (tt samples 1 and 2 in `runs/f4_klu.txt`, and every run of the sign-off that CI made
  last); the 150 Hz and 40 Hz cuts passed their checks and stand. The CPU
  time came instead from the KLU solver (`runs/f4_klu.txt`).

- **With the 8-bit logic and the larger CA bank, two of five tt samples failed the untrimmed fit's
  pole check.** The added devices moved the mismatch draws, and tt samples 1 and 4 came out with
  small untrimmed offsets (12 and 268 uV) beside a restart transient of the size of the OTAs'
  own offsets (about 900 uV at the output in sample 4), so over 107 cycles the fit moved by 3.5
  and 17.6 uV for poles 3% off, over its 3 uV floor and its 5%. A larger bias-divider current
  and the bank left off V1 gave the same failures, so neither the design change nor vcmi's
  settling was the cause. 147 cycles alone left sample 4 at 14.0 uV against 13.4. The window is
  now 147 cycles and its fit leaves out the first 63 held samples after `cal` falls, where the
  restart transient is largest; the fits then move by at most 1.3 and 7.6 uV, and all five tt
  samples pass (`signoff sim signoff/balf.toml whole --corner tt`, 25 December 2026). It costs
  40 cycles in each `whole` run.

- **With reltol=2e-3 the held output jumped and two trim codes moved.** The looser tolerance
  had cut a `whole` run by a fifth and moved two tt samples by at most 2.3 uV. A long run at
  ff_hot (1149 cycles) showed single-cycle jumps of 8 to 15 uV in the held output of sample 2,
  in V1 and the output together, right after a phase edge, where OTA1's summing node kicked to
  about five times its usual excursion. A jump 79 cycles into the 40 Hz window moved that fit to
  -28 uV against 146 uV settled, with an rms residual of 2.8 uV, just inside the fit's 3 uV
  tolerance. The same runs gave code1 = -6 and code2 = -3 where the default reltol gives -7 and
  -4. Both solvers showed it (KLU and Sparse 1.3); with the default reltol (1e-3) the same two
  samples ran 1149 cycles without a jump. The configuration is back at the default reltol, and
  the CPU time it costs comes back from KLU (`runs/f4_reltol.txt`, `runs/f4_klu.txt`). The
  trimmed fits now allow 1 uV rms instead of 3 uV, four times the largest residual of the
  long runs at the default reltol (0.25 uV, `runs/whole_long_*.txt`); a 5 uV jump in a window fails them, while a 3 uV jump still passes and can move
  the 40 Hz fit by tens of uV (a listed miss in `tests/test_whole.py`).

- **Looser simulator settings broke the fits or moved trim codes.** To bring CI under its time,
  `bypass=1` (devices whose voltages hardly moved are not evaluated again) cut the device load
  by a third, but every `whole` fit failed on its free response (rms residual 14.4 and 18.6 uV
  at tt against 0.05 to 0.26 uV). `xtrtol=14` cut the Newton iterations by 28%, but at ff_hot
  moved the same two trim codes by one step as reltol=2e-3 had, and ff_hot sample 2's offset by
  29 uV. A 3 us step limit and gear integration cut nothing. None is used
  (`runs/f4_options.txt`); `step` got the KLU solver (`runs/f4_step_klu.txt`), and the `ota`
  bench's mismatch samples now measure the offset alone.

- **CI did not finish within its 7200 s on a slower machine.** Every `whole` run took 2160 s or
  more, against 917 to 1020 s before, and five of the 15 passed their 40-minute time-out (the
  clean-clone run of commit 90acdf9 took 7702 s). Looser settings on the drawn core were tried
  again: xtrtol=14 with chgtol=1e-13 halved a `whole` run's CPU time, but moved trim codes by up
  to four steps and took tt sample 2 to 264 uV against the offset row's 200 uV
  (`runs/f4_options_drawn.txt`). Not used. CI now starts the filter's sign-off first and runs
  the tests and the drawn blocks' sign-offs beside it on two cores, where they had run ahead of
  it for about 600 s; the time-outs of `whole` and `ranges` are now about 1.5 times their
  longest runs on that machine (60 and 90 minutes). On a machine as slow, the clean-clone run of
  commit 5804d59 passed in 6303 s with the same figures; its longest `whole` run took 2655 s,
  past the old time-out.

## Ranges and step benches

- **The 40 Hz half of `ranges` ran with dead logic.** The bench ran a second `tran` in the same
  ngspice session, and a d_cosim instance can't be rerun ("This VVP simulation has already run
  and can not be reused"). The bench is now one transient: a 150 Hz step, a short reset that
  clears the filter through the output short, then a 40 Hz step.
- **`step` found 311 input steps at ff_hot.** The step was read at the filter's input pins, after
  the 10 kOhm source resistors, where the sampling kickback crosses the mid level. Both benches
  now read the step at the source.
- **Cut to 340 cycles after the 40 Hz step, `ranges` found no 90% crossing.** The 40 Hz
  output had reached 176 mV of the 200 mV step (88%) when the run ended; its 10-90% rise is
  about 281 cycles, so the 90% point lies about 340 cycles after the step. The run now ends 395
  cycles after the 40 Hz step (590.3 cycles in all, 660.3 before the cut); the 150 Hz half was
  cut from 200 to 150 cycles and still holds its rise of 74.8 cycles.

- **A range change with a DC input moved the output by a third of its level.** With 0.3 V of
  differential input the output moved by 101 mV after the change to 40 Hz and was still moving
  8 uV a cycle 700 cycles later. The added half of CA is held at its zero-signal charge in the
  150 Hz range and shares the fixed half's charge when it joins, so V1 falls to half of a
  value that equals the output at rest; the difference equations with V1 halved give 97.4 mV
  (`runs/f2_range_change.txt`). Not fixed yet. Keeping the added half's bottom plate on OTA1's
  output in both ranges cut the move to 985 uV at tt (`runs/f2_ca_tracking_tt_dc_p03.txt`), but
  it slowed the start-up by about 100 us, one `whole` sample at tt failed its untrimmed fit's
  pole check, and the trim codes of the same seeds moved by up to 15 steps, by all appearances
  because the removed switches shift the mismatch draws of every device after `balf_sc` (not
  checked device by device), which would void every record with mismatch samples. It was reverted until those records can be made again.
  It is now in, with the bank parked on vcm while `cal` is high (design review, G2), together
  with the 8-bit codes and the larger bank that move the draws anyway. With 0.3 V of input the
  first sample after either change moves by at most 4.5 uV and the output stays within
  49.5 uV of the new range's level at every corner, and with -0.3 V on two tt samples by at
  most 3.1 uV and 122.4 uV (`runs/whole_long_C_both_p03.txt`, `runs/whole_long_tt_both_m03.txt`). Start-up
  stayed at 306 to 395 us over the three corners' mismatch samples.

## Noise

- **The noise estimate is 62.3 uVrms at ff_hot against 60 uVrms** (54.9 at tt, 51.5 at
  ss_cold). The largest terms are the sampled kT/C (39.2 uVrms, as planned) and OTA2's output
  noise in hold as the ADC samples it (35.6 uVrms, where the plan allowed 20). OTA2's output
  noise in hold is about 2.5 times the kT/C of its load. Summed by device from the tt run's
  spectra, the folding sinks make 68% of its variance, the input pair 26% and the output
  sources 6%. Fixed by Co of 1000 units a side (about 40 pF): with it and the larger sinks and
  pair that the decision noise asked for, the estimate is 46.5, 43.0 and 53.6 uVrms at tt,
  ss_cold and ff_hot, the held term 22.2 to 26.1 (`signoff sim signoff/balf.toml noise
  --corner tt,ss_cold,ff_hot --samples 0`, 24 December 2026).
- **The noise bench's operating point failed at ff_hot under the sign-off settings.** With the
  HSPICE-compatible behaviour that signoff sets, every gmin and source step failed, ngspice fell
  back to a transient operating point, and each `.noise` run took about four minutes. A
  `.nodeset` on the divider's outputs fixed it (about 18 CPU seconds for the whole bench), and
  the bench now fails when the log shows a transient operating point.
- **OTA1's decision noise broke the 40 Hz offset budget.** The input noise that one 244 us
  decision sees was 32.8 uV at 3 sigma at ff_hot (65.6 uV at the filter input), which brought
  the ff_hot budget to 205 uV at 40 Hz (195.7 uV at 150 Hz). Larger folding sinks and a larger
  input pair (see the OTA section) lowered it to 20.9 uV, and the budget to 194.7 uV at 40 Hz
  with the trim step of the drawn OTA at ff_hot.

## Planted faults

- **`dac_sign_swapped` stopped being caught once the benches simulated the drawn OTA.** The
  patch swapped the sign switches' gates in the schematic only, and every bench now takes the
  OTA from the netlist extracted from its layout, so the clean-clone CI run of 24 December
  2026 ended in `SIGNOFF FAIL` (no item of `spec:dac_lsb` went from pass to fail). The patch
  now makes the same slip in the layout script too, as a slip carried from one view into the
  other, and the fault rebuilds the layout; with it the `ota` runs give no DAC step at any
  corner, and the clean-clone CI runs of commits 00e4fab and 0577ae1 (25 December 2026) caught
  it.
- **`lms_no_saturation` stopped applying once the load mode was added.** The module's opening
  comment was rewritten to cover loads, and the patch's first hunk edits a line of it, so
  `git apply` refused the patch. The patch now makes the same change on the new comment and
  still gives the same 9 failures of the logic testbench.


## Real-number model

- **Repeated calibrations in the model ended one code off, up to 201 uV at the filter input.**
  The first model added the OTA's sampled thermal noise (the closed loop's variance, about
  71 uV rms at tt) afresh in every clock phase, also in the open-loop calibration, where the
  OTA averages its own noise over the decision instead. That made the decision noise about
  seven times too large, and in the 200 calibrations of one part the LMS step took the wrong
  side a few times (the first `make model-records` run, 25 December 2026). The block runs now
  also give each OTA's thermal density from `.noise`, and in calibration the model draws the
  average of that density over each phase.
- **The logic bench's comparator offsets of 4 mV moved OTA2's codes.** The first typed-in
  parameters had a gm of 40 uS, so OTA2, which also drives Co and the ADC's load, reached a
  decision gain of only 134. The typed-in file now carries the tt block runs' figures (gm
  66.4 uS, gain about 225), and the bench's 4 mV offsets hold again.

## Switched-capacitor core

- **In the first drawn core, cal and calb were one net.** CA's bank switches to its output
  stand as turned nfets under turned pfets, both rows dropping their gates into the channel
  between them, and XBAv's nfet (cal) and pfet (calb) took their gates from the same end. The
  two metal2 drops, 0.045 um apart, overlapped between the two gate tracks. The pfets now take
  their gates from the nfets' far end.
- **The south pfet rows' wells were left floating.** Their vdd tracks lie south of the rows,
  so the tap pin was put on each ring's bottom side, but the kit's guard ring generator covers
  only its top side with metal1, and the via found local interconnect alone. Every ring is now
  tied from its top side, and a drop crosses its own ring where the rail's track lies beyond.
- **CAx's bank riser failed metal4 spacing (m4.2, met4.2).** It climbed to its track 0.53 um
  from one of the array's own risers of the same net. It now continues that riser, and the
  layout script checks risers of one net for spacing too.
- **The first extraction had 36 fF from lx6n into right1p and 10 fF from outn into CAx's
  bank.** Both were metal3 buses side by side over 360 and 109 um. The first is a path from
  the other side's output into integrator 1's summing node, about 6% of C5 with the wrong
  sign, and the second one of 1.6% of C5 in the 40 Hz range. The ratio array's top-plate buses
  are now parted from its bottom-plate buses by a vss bus with a free place on either side,
  and a vss shield runs between CB's output bus and CAx's bus. The two couplings are now
  2.6 fF and 0.06 fF.
- **With the drawn core, `startup` failed at tt sample 5.** When cal fell at the end of the
  reset hold (about 1.22 ms), OTA1's output common mode jumped by about 17 mV for some 15 ns
  and vcm dipped by 3.3 mV, which left the 20 mV band. The extraction showed the cause. The
  cal and calb risers on the west side ran for 850 um next to vcm's (69.7 fF to cal), vcmi's
  and v1's risers (11 and 16 fF to calb), and calb's track lay beside vcm's in the bank
  switches' channel. rngb's track ran for 290 um beside the ratio array's rx6 bus (25 fF), and
  the output shorts' orst track lay next to outn alone (2.8 fF against 0.1 fF on outp). Now
  cal and calb rise outermost, beyond the vss riser, vss tracks part the control tracks from
  the analog ones in each shared channel, the east vcm riser moved from the block's edge,
  next to orstb, to the west side of vss, and the south half's turned rows and the output
  shorts were drawn so that each p net has the same control-line neighbours as its n net. The
  largest coupling of an analog net to a control line is now 1.26 fF (vcm to cal), and no p
  and n pair differs by more than 0.15 fF. In the nominal `whole` run at tt the start-up takes
  371 us (372 us before) and the offsets after calibration are 8.0 uV in the 40 Hz range and
  -0.4 uV in the 150 Hz range (11.4 and -0.9 uV before), and over the five tt samples the
  start-up takes 361 to 399 us (`signoff sim signoff/balf.toml whole --corner tt` on commit
  9917790).
