BALF design review
==================

The plan's design review found the faults R1 to R9 by working concrete cases through the plan
by hand; a second review of the plan (cases S1 to S4) came later and was taken along with the
first transistor build. F1 to F7 are later findings, and G1 to G8 come from the review of the plan for the finer trim, the 40 Hz range at C1 = C5 = 15 units and
the range change without its move (G3 to G6 concern the load mode and the gm-tracking trim step,
which come next). The table keeps each case, what was changed, and the bench or recorded
run that covers it. Files under ``runs/`` hold the recorded runs with the command that made each
one; a status names the sign-off run it was read from.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, and status
   * - R1
     - A PMOS input pair at an input common mode of VDD/4 leaves the tail about 50 mV at
       ss, 0 C, 1.62 V, because pfet_01v8 needs about 1.17 V of Vsg there. Gain, gm, the DAC
       step and the calibration gain collapse.
     - serious
     - Input common mode vcmi near 0.2 V, the pair in its own n-well tied to its source,
       low-voltage cascode biasing, gm/ID taken from the real operating point.
     - ``ota`` at every corner; ``runs/r1_ota_headroom.txt`` lists Vds - Vdsat of every tail,
       cascode and bias device at ss 0 C and ss 70 C, 1.62 V. Status: met in the first-cut
       OTA (at least 108 mV above Vdsat at both temperatures); the run predates the CMFB
       reference replica, which adds bias devices but leaves the signal path as it was.
       ``ota`` met at every corner in the sign-off run of 24 December 2026.
   * - R2
     - CA and CB start empty at power-up, so the summing nodes follow the outputs to VDD/2 and
       the PMOS pairs stay off for tens of cycles. A reset that shorts CA or CB repeats it.
     - serious
     - The reset state is the calibration configuration (summing nodes on vcmi, outputs
       shorted), held while ``rst_n`` is low and for 34 cycles after it rises. CA and CB are
       never shorted. The start-up figure also needs both summing-node common modes within
       20 mV of vcmi.
     - ``whole`` prints ``startup_us`` at every corner; ``runs/r2_startup.txt`` records the
       summing-node common modes from the ramp and through the reset after calibration at tt
       and ss_cold. Status: met, 303 to 456 us at the three corners (sign-off run of 24
       December 2026). The first ff_hot runs took 1240 us because the sampling capacitors
       floated through the reset hold; see the failure notes. The record also shows a short
       excursion of OTA1's summing nodes while calibrating (s1p to -92 mV for under a quarter
       cycle), which is not analysed yet.
   * - R3
     - The offset budget at ff_hot summed to 203 to 235 uV against 200 uV once the comparator
       term was doubled like every OTA1 term and the LSB was taken at 70 C.
     - serious
     - Comparator offset sigma at most 4 mV, DAC step error 0.1 LSB sigma near the null, tt LSB
       101 to 103 uV. Budget 161 uV (150 Hz) and 176 uV (40 Hz).
     - ``whole`` at ff_hot over five mismatch samples, printing both codes; ``ota`` at every
       corner for ``dac_lsb_uv``. Status: met, offsets at ff_hot 13.9 to 76.0 uV with both
       codes printed, and ``dac_lsb_uv`` 96.3 to 111.9 uV (sign-off run of 24 December 2026, first
       cut). On the drawn OTA with the larger sinks and pair, ff_hot gives 32.8 to 119.8 uV and
       the step 104.5 to 121.9 uV (clean-clone CI run, 24 December 2026). With the 8-bit
       codes, G7's 40 Hz range and the narrowed MSB unit: offsets at ff_hot 5.2 to 66.1 uV and the step 104.0 to 121.3 uV (clean-clone CI run of commit be4cade, 25 December 2026).
   * - R4
     - Charge injected by integrator 1's summing-node switches is not seen by calibration and
       becomes an input offset of delta-q over C5. With C5 = 4 units at 40 Hz it reached
       62 uV sigma.
     - serious
     - C1 = C5 = 15 units in both ranges, and 40 Hz from CA times 3.75 (G7; before, the 40 Hz
       range doubled CA and kept C1 = C5 = 8 units); minimum OTA-side switches
       shared by C1 and C5; every bank unit has its own range switches; delta-q budget 5 aC
       sigma between the sides.
     - ``whole`` measures both ranges and prints the larger offset over five mismatch samples;
       ``runs/r4_switch_mismatch.txt`` gives the threshold spread and gate charge of the
       candidate switch sizes, from which the delta-q of each size follows. Status: met,
       offsets 1.4 to 67.2 uV over both ranges and all corners with C1 = C5 = 15 units in
       both ranges (clean-clone CI run of commit be4cade, 25 December 2026). Before that, offsets 30.4 to 164.8 uV over both ranges and all corners on the drawn OTA (clean-clone
       CI run, 24 December 2026; 13.9 to 109.1 uV on the first cut) after the early phases got
       slow turn-off drivers. With abrupt edges each minimum
       switch leaves about 20 aC sigma against the 5 aC budget, and tt sample 5 reached 273.6
       uV. A short integrator-1 bench that isolates the injected charge is not built. Holding
       the summing nodes with voltage sources and integrating their current gave 12 to 43 fC
       a cycle with no signal (tt, one seed), which the whole circuit's offsets rule out, so
       that method is not trusted.
   * - R5
     - OTA2's wideband output noise in hold, which the ADC samples, is about gamma kT/C with
       only 3.4 pF on the output, 40 to 51 uVrms alone. The total was 66 to 75 uVrms against
       60.
     - serious
     - Co of 1000 units (about 40 pF) on each output; the noise estimate adds the held-output
       term and uses the corner's unit capacitance.
     - ``noise`` at every corner prints the held-output term apart (``noise_held_uvrms``), from
       ``.noise`` of OTA2 in hold to 100 MHz, and takes the unit capacitance at the corner from
       the kit. Status: met. The estimate is 43.3 uVrms at tt, 39.2 at ss_cold and 49.9 at
       ff_hot against 60 with the drawn OTA and the CA bank of G2 (netlist of commit b82fb49,
       25 December 2026; terms in the noise estimate below), 46.5, 43.0 and 53.6 before it.
       With Co at 500 units it was 54.9, 51.5 and 62.3 uVrms (held term 30.6 to 35.6), because
       OTA2's output noise in hold is about 2.5 times the kT/C of its load. OTA2's margins with
       the larger load are in the ``loop`` rows (case S3).
   * - R6
     - A 50 ns gap built from kit delay cells needs about 180 cells switching every cycle,
       85 to 110 CPU-minutes for one ``whole`` run.
     - serious
     - Gap of at least 10 ns at ss_cold from one RC stage per delay, fewer than 20 kit cells
       switching per edge; ``whole`` length set after a measured short run.
     - ``runs/r6_cpu.txt`` (short ``whole`` runs with their CPU time) and
       ``runs/r6_clkgen_gap.txt`` (gap and lead at every corner). Status: met, gap at least
       12.3 ns at ff_hot and 20.5 ns at ss_cold in the sign-off run of 24 December 2026.
       ``runs/r6_clkgen_gap.txt`` was made before the early phases got their ramp drivers.
   * - R7
     - A DAC step that follows 1/gm leaves no margin between the range at tt and the step
       window at ff_hot.
     - moderate
     - Locked step window 80 to 125 uV, tt target 101 to 103 uV.
     - ``ota`` at every corner (``dac_lsb_uv``) and at tt (``dac_range_mv``); 30 mismatch
       samples for the offset spread. The reference does not track gm yet. Status: met,
       offset sigma 0.70 mV and range 6.96 mV at tt on the drawn OTA with the ladder at l=15.5
       (clean-clone CI run, 24 December 2026; 0.82 mV and 6.42 mV on the first cut). With
       the quarter cell and the narrowed MSB unit: offset sigma 0.62 mV and range 6.86 mV at tt (clean-clone CI run of commit be4cade, 25 December 2026).
   * - R8
     - The LMS step adds one LSB at magnitude 63 and wraps, leaving 12 mV at the filter
       input.
     - moderate
     - The magnitude saturates at full scale: 63 with the 7-bit codes, 127 half-LSB steps
       with the 8-bit codes (G1).
     - ``logic`` bench, now around the real-number model: offsets of +6.5 mV and -6.5 mV at
       an LSB of 91 uV (every step 91 uV) must give codes of +127 and -127 half-LSB steps
       (+63 and -63 with the 7-bit codes), both ways round; the planted fault
       ``lms_no_saturation`` removes the saturation and must fail the bench. Status: met.
   * - R9
     - BALF samples its input, so a tone near a multiple of 32.768 kHz folds into the band and
       pickup at 32.768 kHz becomes an offset that calibration never sees.
     - moderate
     - The datasheet states the attenuation the instrumentation amplifier must give near
       multiples of fs.
     - ``make model-records`` (``runs/model_records.txt``): a 0.1 V tone at 32.818 kHz comes
       out at 50 Hz with a gain of 0.992 at every corner, one at 65.586 kHz the same, and one
       at 32.918 kHz with 0.706 (its folded 150 Hz is the corner). The datasheet states the
       attenuation the IA must give. The one-off ``whole`` run at tt with 100 uV at 32.768 kHz
       (``runs/r9/r9_tone.txt``) keeps the same codes, and the offset moves by the tone's value
       at the sampling instant: 99.8 uV at its peak, 0.3 uV at its zero crossing. Status: done.
   * - S1
     - OTA1's flicker noise seen during a 244 us decision is frozen into the trim code, so a
       calibrated part keeps it as offset (about 90 uV at 3 sigma at the input) and repeated
       calibrations differ. ngspice devices are silent in transient, so ``whole`` can't show
       it.
     - serious
     - Decision noise from ``.noise`` goes into the offset budget at 3 sigma, and OTA1's
       flicker limit follows from the margin left.
     - ``noise`` prints ``decision_noise1_uv`` and ``decision_noise2_uv``: each OTA's own input
       noise from ``.noise``, weighted by |sinc|^2 over the eight-cycle window, with everything
       below 0.05 Hz left to calibration as offset. The folding sinks and the input pair made
       64% and 32% of that noise at ff_hot (``runs/decision_noise_shares.txt``), almost all of
       it flicker. The sinks are now ten 2/16 units a side instead of five 2/8, and the pair is
       120/3 instead of 80/2, with the bias currents and the trim step where they were. At
       3 sigma OTA1 gives 19.5, 18.5 and 20.9 uV at tt, ss_cold and ff_hot (31.0, 29.8 and
       32.7 uV before), so 39.0, 37.1 and 41.8 uV at the filter input, the same as OTA2's.
       OTA1's input flicker from 0.05 to 150 Hz is 5.2 uVrms at tt and 5.6 at ff_hot, inside
       the plan's 15 uVrms (``signoff sim signoff/balf.toml noise --corner C --samples 0`` on
       the extracted OTA, 24 December 2026). Status: met. With the term added, the ff_hot
       offset budget was 178.5 uV at 150 Hz and 191.0 uV at 40 Hz, and with the 8-bit codes
       of G1 and the 40 Hz range of G7 it was 123.4 uV in both; with the gm-tracking reference of
       F3 the largest total is 117.4 uV, at ss_cold (see the offset budget below).
       In the model with the 7-bit codes, one part calibrated 200 times with noise and seeds 1
       to 200 kept a trimmed offset with a sigma of 9.0, 8.6 and 10.0 uV at the filter input at
       tt, ss_cold and ff_hot, with OTA1's code on one value at tt and ff_hot. With the 8-bit
       codes (``make model-records``, ``runs/model_records.txt``, remade 25 December 2026) the
       same part's OTA1 null lies near the quarter-LSB threshold at tt and ff_hot, so the
       decision noise picks either neighbour (codes -23 and -22, -21 and -20 half-LSB) and the
       offset takes two levels about two half-LSB steps apart at the filter input: sigma 44.3,
       7.4 and 36.4 uV, from -64.7 to 88.1 uV in all. Either neighbour is a code that the
       budget's rounding term allows, so the spread adds nothing to that bound, but repeated
       calibrations of such a part differ by up to about 150 uV.
   * - S2
     - A host that raises ``cal_req`` right after reset gets a sign decision before the OTAs
       and the CMFB have settled, and the search can end near code 0.
     - serious
     - ``balf_cal`` holds the reset state for 34 cycles after ``rst_n`` rises and serves a
       request that arrives meanwhile when the hold ends (128 cycles to ``done`` with the
       nine decisions of the 8-bit codes, 118 with the 7-bit ones).
     - ``logic`` bench (request at reset release, 128 cycles) and the ``early`` transistor bench.
       Status: fixed. ``early`` (request at reset release) gave 118 cycles and 26 to 91 uV
       at tt with the 7-bit codes, with the same codes as ``whole``
       (``runs/s2_early_request.txt``), and gives 128 cycles and 4.8 to 29.3 uV (clean-clone CI run of commit be4cade, 25 December 2026) with the 8-bit codes.
   * - S3
     - The OTAs are compensated by their load, and ``loop`` measured only the integrating
       phase, so the lighter load of the hold phase was not checked.
     - serious
     - ``loop`` runs both clock phases and both ranges and prints the lowest margin of each
       OTA and each common-mode loop.
     - ``loop`` at every corner. Status: fixed. On the extracted OTA the lowest margins are 60.3 deg
       (OTA1, 60.3 to 64.1 over the corners), 88.1 deg (OTA2), 78.8 and 90.0 deg (common-mode
       loops), at ff_hot (clean-clone CI run, 24 December 2026); the schematic gave 69.6 deg
       for OTA1.
   * - S4
     - ``done`` stayed high through a second calibration, so a host would take ADC data while
       the filter is stopped.
     - moderate
     - ``done`` falls when a request is accepted and rises when that calibration ends.
     - ``logic`` bench (second request). Status: met.
   * - F1
     - ``whole`` fits its offsets over windows much shorter than the filter's settling, so
       the figures needed checking against settled long runs.
     - checked
     - ``make whole-long`` runs ``whole`` with 334 cycles at 150 Hz and 700 at 40 Hz (same
       seeds) and sets whole's own fits, over CI's windows, beside the mean of the last 16
       held samples of each long window. The fit is repeated with the poles 3% off and fails
       when it moves by more than 10 uV (5% for the untrimmed offset); the trimmed fits also
       fail above 1 uV rms.
     - ``runs/whole_long_tt.txt``, ``runs/whole_long_ff_hot.txt`` and
       ``runs/whole_long_ss_cold.txt``, three samples each, drawn OTA extracted, default
       reltol, 24 December 2026. Status: holds. Fitted and settled values agree within 4.0
       uV in every trimmed window (largest: tt sample 2 at 40 Hz, 70.7 uV fitted, 74.7
       settled); the fits move by 0.5 to 4.2 uV for poles 3% off, with rms residuals of
       0.03 to 0.25 uV. At reltol=2e-3, which the configuration used before, an ff_hot
       sample showed jumps of 8 to 15 uV in the held output and a 40 Hz fit 175 uV off its
       settled value (see the failure notes); the default reltol is back.
   * - F2
     - After ``done`` the held output first moves away from its final value and needs up to
       129 cycles to stay within 10 uV at 150 Hz; a host that reads the ADC at ``done`` sees
       it as offset.
     - moderate
     - Not removed. Two parts make the transient, both through the filter's own dynamics
       (``runs/f2_restart.txt``, tt samples 1 to 3 of the F1 runs): integrator 2 carries a
       charge error every cycle (OTA2's residual offset after its trim, 8 to 29 uV at its
       input), which at rest holds V1 twice that error away from the output, and the state
       right after the restart is not zero (V1 3 to 50 uV, output -3 to -20 uV). Started
       from that state, the biquad's difference equations follow the simulated output within
       1.7 uV for 200 cycles, so no other disturbance enters after the restart. Removing the
       first part needs the residual, which calibration does not measure, or a finer OTA2
       trim; where the restart state comes from (the switches and the output short as they
       open, or the last decision's state) is not separated yet.
     - ``make whole-long`` at every corner (records as for F1), with ``vin_dc`` of +0.3 and
       -0.3 V (``runs/whole_long_C_dc_p03.txt``, ``..._dc_m03.txt``) and with the range
       already at 40 Hz during calibration (``runs/whole_long_C_r40.txt``). At 0 V input, after ``done`` at 150 Hz the output stays within 10 uV of its final
       value after 91 to 116 held samples at tt, 69 to 122 at ss_cold and 90 to 129 at
       ff_hot, against 72 to 97 for the filter's own step from zero to the same value; after
       a change to 40 Hz it takes 113 to 488 samples. With 0.3 V of differential DC input
       (nominal runs, either sign, every corner) the filter's own step from zero to the input
       level dominates: the output overshoots by about 11 mV and still moves about 69 uV a cycle
       334 cycles after ``done``, and a range change moves it by 101 mV, still about 8 uV a cycle
       after 700 cycles. The cause of that move is the range bank of CA: in the 150 Hz range its
       added half is held at its zero-signal charge, and at the change to 40 Hz it shares the
       fixed half's charge, so V1 falls to half, while at rest V1 equals the output in both
       ranges. The biquad's difference equations with V1 halved give a move of 97.4 mV at
       301.7 mV and 6.5 uV a cycle at cycle 700, and 32 uV for a 100 uV output level, settling
       within 10 uV after 393 cycles (``runs/f2_range_change.txt``, made by
       ``runs/f2_range_change.py``). At 0 V input the same sharing acts on the trimmed output
       level, which fits the slow settling after a range change there, but that share was not
       separated in the transistor runs. The fix tried first, the added half's bottom plate on
       OTA1's output in both ranges (top plate on vcmi in the 150 Hz range), cut the move at tt
       from 100,980 uV to 985 uV (``runs/f2_ca_tracking_tt_dc_p03.txt``) but put the bank on
       OTA1's output during calibration (G2) and was reverted. It is now built with G2's
       change: the bottom plate follows OTA1's output only while ``cal`` is low and is parked on
       vcm while ``cal`` is high. The range change's move is gone; the settling after ``done``
       with a DC input (the filter's own step from zero) stays, as does the restart state
       above.
       Since then, ``make whole-long ... LONG_FLAGS=--both-ways``: 700 cycles at 150 Hz, 900 at 40 Hz and
       300 back at 150 Hz with a DC input, nominal part with +0.3 V at each corner
       (``runs/whole_long_C_both_p03.txt``) and two mismatch samples with -0.3 V at tt
       (``runs/whole_long_tt_both_m03.txt``), on the netlist of commit b82fb49. Status: the
       range change is fixed; the settling after ``done`` is open. With +0.3 V the first held
       sample after a change moves by 0.1 to 4.5 uV, the output stays within 22.5 to 49.5 uV of
       the new range's level, and within 10 uV of it after 49 to 384 cycles at 40 Hz and 108 to
       276 back at 150 Hz, against 1946 and 513 for each range's own step. With -0.3 V at tt
       (samples 1 and 2): steps of 2.3 and 3.1 uV, the output within 14.0 and 87.8 uV of the
       40 Hz level and settled after 234 and 505 cycles, and within 10.6 and 122.4 uV of the
       150 Hz level and settled after 2 and 137 cycles on the way back. The two ranges' settled levels differ by up
       to 28 uV, which is what the output moves by. Start-up stays inside its row with the bank
       on vcmi in the 150 Hz range: 306 to 395 us over the 15 samples, 306 to 390 us at ss_cold (clean-clone CI run of commit be4cade, 25 December 2026).
       The earlier records above (``runs/whole_long_C.txt``, ``..._dc_p03.txt``,
       ``..._dc_m03.txt``, ``..._r40.txt``) describe the netlist before G1, G2 and G7.
   * - F4
     - CI's wall time was over its 30-minute aim, and the noise, drift and drawn-OTA benches add to it.
     - moderate
     - KLU in ``whole``, ``ranges`` and ``early`` (a third less CPU with the same codes and
       offsets within 1.3 uV, ``runs/f4_klu.txt``); the 150 Hz and 40 Hz windows of ``whole``
       cut by 14 and 40 cycles and ``ranges`` by 70 cycles where the pole check allows it; the
       untrimmed window kept, since its fit failed the check when cut. reltol=2e-3, which had
       saved a fifth, was dropped for accuracy (F1).
     - ``runs/cpu_table.py`` on the run folders, table in the README. Attempts since: KLU in
       ``step`` (``runs/f4_step_klu.txt``, same figures; 900 s in CI against 1512 s before); the ``ota``
       bench's mismatch samples measure the offset alone (its sigma row is the only one that
       needs them; the DAC step over the 30 samples is kept in ``runs/ota_mismatch_dac.txt``);
       and four simulator settings, none kept (``runs/f4_options.txt``): ``bypass=1`` broke
       every fit, ``xtrtol=14`` moved two trim codes at ff_hot, a 3 us step limit and gear
       integration cut nothing. The clean-clone run of
       commit 00e4fab (25 December 2026) used 13,775 CPU-seconds (15,554 before) and took
       2246 s of wall time. signoff starts the runs in the order of the locked rows: the 15
       ``whole`` runs (540 to 733 s each) fill two waves, ``ranges`` starts 1326 s in, after
       ``noise``, ``loop``, ``drift`` and ``ota``, and its 851 s run ends the sign-off alone.
       Even started at once, the 40 Hz step alone needs about 440 clock cycles on transistors
       (about 650 s), so the wall time comes under 30 minutes only if ``ranges`` can start
       before the second wave of ``whole`` ends; listed in ``signoff/pending``. Two later
       clean-clone runs (commits 0577ae1 and e3fb820, same circuits and benches) took 2210 s
       with 13,293 CPU-seconds and 2297 s with 14,409: the run times move by several per cent
       from run to run, so the CPU figure sits at the edge of the budget rather than safely
       inside it. With the model, flow and logic benches and two more faults added, the
       clean-clone run of commit fdd17fc took 2120 s with 12,773 CPU-seconds (``whole`` ran
       13% faster than in the run of 00e4fab on the same circuits). ``ranges`` started 1191 s
       in and ended at 1932 s, and the faults ran after it until 2064 s. The next clean-clone
       run (commit c6aa052, documents changed only) gave the same figures in 1766 s with 10,420
       CPU-seconds, and that of commit e534d4d in 1903 s with 11,273. With the locked rows
       reordered (``ranges`` and ``step`` first) and the 8-bit codes of G1, the clean-clone run
       of commit be4cade took 2080 s with 14,246 CPU-seconds: ``ranges`` ran from the start to
       905 s and no longer ends the sign-off, the last ``whole`` run ended at 1679 s, and the
       project's ``early`` rows, which start after every locked row, ran until 1906 s with the
       faults after them until 2012 s. 14,246 CPU-seconds need 1781 s on 8 cores even when
       packed without a gap, so the wall time can come under 30 minutes only with less CPU
       time, not by order alone. The next run (commit 5cf1640, ``early``'s rows first among the
       project's rows) took 2050 s with 14,872 CPU-seconds, ``early`` ending at 1899 s. With the
       trim DAC's reference and the load mode, the run of commit ccf28c0 took 2008 s with 14,500
       CPU-seconds (``whole`` 9,801, its last run ending at 1743 s, ``early`` at 1841 s and the
       faults at 1937 s), and that of commit 765f694 (review mends, the same figures) 2107 s
       with 15,156. The run of commit 37907f3, the first with the drawn comparator and core and
       four configurations, took 2850 s with 19,807 CPU-seconds, ``whole`` about 40% more a run
       than before for a reason not found. On a machine about 2.3 times slower a run, the run
       of commit 90acdf9 took 7702 s and failed when five ``whole`` runs passed their 40-minute
       time-out; xtrtol=14 with chgtol=1e-13 halved a ``whole`` run but moved trim codes by up
       to four steps (``runs/f4_options_drawn.txt``). With the filter's sign-off started first,
       the tests and the drawn blocks' sign-offs beside it, and time-outs at 60 minutes for
       ``whole`` and 90 for ``ranges``, the run of commit 5804d59 on such a machine passed in
       6303 s with 48,706 CPU-seconds and the same figures. Status: wall time met in one of the
       thirteen clean-clone runs named here (c6aa052), CPU over the budget in seven of them
       (e3fb820, 5cf1640, ccf28c0, 765f694, 37907f3, 90acdf9 and 5804d59) (G8).
   * - F5
     - Flicker noise seen by one 244 us decision is frozen into the trim code, and its variance
       falls only logarithmically with a longer decision, so repeats or longer decisions do not
       fit the 128-cycle row.
     - serious
     - Four times the gate area in the folding sinks and 2.25 times in the input pair, at the
       same W/L. Chopping the OTA input between two half-decisions is not built.
     - The ``noise`` bench's decision term (case S1). Status: met. The term is 41.8 uV at the
       filter input at ff_hot (65.5 uV before), which left 5 uV of margin in the 40 Hz budget
       and 17 uV in the 150 Hz one; with G1 and G7 the budget was 123.4 uV in both ranges, and
       with F3's reference it is at most 117.4 uV (ss_cold).
   * - F3
     - The trim step is a fixed current over the input pair's gm, so it follows absolute
       temperature. With the ladder units at l=16.8 it was 96.3 uV at ss_cold, under the
       100.8 uV that a 6.3 mV range needs, and a code of 24 drifts by 10 to 15 uV/C at the
       filter input.
     - moderate
     - Ladder units at l=15.5 first, which centred the step between the range at 0 C and the
       125 uV bound at 70 C. Then a reference that tracks the pair's gm: a quarter-size replica
       of the input pair at the pair's current density, its gates 29.5 mV apart across two 1 um
       res_high_po resistors in series that carry 1 uA, feeds the ladder the difference of its drain
       currents, so the input-referred step is about that drop over 256 and no longer follows
       absolute temperature. It still follows ``ibias`` (dV is ibias x R), so the drift figure
       holds for a bias current flat over temperature, as the benches drive it; the datasheet
       gives the integrator that requirement.
     - ``make trim-pvt`` (``runs/f3_trim_pvt.txt``, drawn OTA extracted, 25 December 2026): 89.1
       to 120.3 uV over 0, 27 and 70 C, 1.62 to 1.98 V and the sign-off and crossed resistor
       corners, and 6.45 mV of range at tt (G6). The ``drift`` bench (code set at 27 C, null
       read again at 0 C and 70 C, box method, twice OTA1's null) prints the stretch row.
       Status: met. Drift 0.21 to 0.61 uV/C over four tt samples on the drawn OTA (clean-clone
       CI run of commit ccf28c0, 25 December 2026), against 0.41 to 4.21 uV/C with the fixed
       reference (24 December 2026) and 0.49 to 3.75 uV/C on the 8-bit DAC before the reference
       (commit be4cade). ``make load-mode`` shows the same on the whole filter: codes found at
       27 C and loaded at 0 C and 70 C move the offset by at most 0.94 uV/C (G5).
   * - F6
     - The plan's offset budget takes a decision gain of 790 for the comparator term. With
       the OTA's gm from the model's block runs (59.6 to 71.9 uS) an OTA reaches about 490 to
       570 in its eight-cycle decision on CA, and OTA2, which also drives Co and the ADC, about
       225. At the comparator row's 4 mV sigma the term grows from 30 to 44 uV, and the 40 Hz
       budget at ff_hot sums to 201 uV.
     - moderate
     - None in the circuit. The comparators measure 1.74 mV sigma (tt), which gives 19 uV, and
       OTA2's offset does not reach the output offset. The budget below is recomputed.
     - ``model`` bench block runs (``ota_gm_s`` in each corner's ``model_parameters.txt``);
       ``whole`` over the mismatch samples. Status: budget met with the measured comparator.
   * - F7
     - An input common mode ramping with the supply leaves vcm's divider to charge CA's parked
       banks, so start-up is slower than stated.
     - moderate
     - Documents state the input condition.
     - None yet. Status: open (``signoff/pending``).
   * - G1
     - With the half-LSB cell kept as a bit of the code and no smaller cell, the last LMS
       decision compares at the SAR code itself, so the step always adds a half LSB and the
       worst residual stays a full half LSB (up to 122 uV at the filter input at ff_hot).
     - serious
     - The ladder's Iref/128 termination split into a quarter-LSB cell and a new Iref/256
       termination (one more M-2M stage of 2/15.5 units, one steering pair). The search is
       the sign at code 0, six SAR bits, the half bit as a seventh SAR bit, then one
       sign-sign LMS step of half an LSB decided with the quarter cell on; each code is eight
       bits. XU5b, the MSB leg's lower unit, at 1.91 um against the models' first-split error
       (failure notes).
     - The ``ota`` bench's DC steps and their project rows ``dac_half_ratio``,
       ``dac_quarter_ratio`` and ``dac_dnl``; the ``logic`` bench (saturation at full scale
       both ways, R8); ``whole`` over the mismatch samples; ``runs/f3_trim_pvt.txt`` (step
       103.0 to 122.3 uV, range at least 6.345 mV, DNL at most 0.44 half-LSB over 27 PVT
       points). Status: fixed. ``done`` rises 94 cycles after the request in all 15
       ``whole`` runs and 128 cycles after reset release in ``early``; the half cell's step is
       0.511 to 0.516 and the quarter cell's 0.258 to 0.275 of the mag0 step, with the DNL at the
       carries 0.298 to 0.388 half-LSB over the corners; the logic bench passes; the trimmed
       offsets are 1.4 to 67.2 uV (clean-clone CI run of commit be4cade, 25 December 2026).
   * - G2
     - Keeping CA's added half on OTA1's output to carry V1's charge (the F2 fix) puts it in
       parallel with CA while OTA1 calibrates, which halves the decision gain and doubles the
       comparator term (19 to 38 uV at ff_hot, 71 uV with the larger bank of G7's fix).
     - serious
     - The bank's bottom plate follows OTA1's output only while ``cal`` is low; while ``cal``
       is high it is parked on vcm (XBAv) with its top plate on vcmi, so OTA1 decides on CA
       alone, as before, in both ranges.
     - ``whole`` (offsets and codes over the mismatch samples), ``loop`` (OTA1's margin with
       the bank on its output in both ranges), and the range-change records
       ``runs/whole_long_C_both_p03.txt`` and ``runs/whole_long_tt_both_m03.txt``. Status:
       fixed. OTA1's lowest margin is 60.75 deg (ff_hot, 62.33 deg at tt), with
       the bank on its output in both ranges, and start-up took 306 to 395 us (clean-clone CI run of commit be4cade, 25 December 2026); the range
       changes are in F2.
   * - G3
     - A load mode whose parity has one sense for both codes passes a blank word (all zeros or
       all ones) and loads code 0 or full scale without a flag.
     - serious
     - Even parity on OTA1's nine bits and odd parity on OTA2's, so the all-zeros word fails
       OTA2's check and the all-ones word OTA1's. A word that fails sets ``load_error`` and
       runs a calibration in its place.
     - The ``logic`` bench (both blank words, one bit flipped in each code and in a parity bit)
       and the planted fault ``load_parity_sense`` (OTA2's check made even), which fails it with
       262 failures (``bash tests/logic/run.sh`` on a patched copy, 25 December 2026). Status:
       fixed.
   * - G4
     - Codes loaded outside the calibration frame change while ``cal`` is low, which the
       ``code_hold`` row counts as a failure.
     - serious
     - A load runs inside the calibration frame: ``done`` falls and ``cal`` rises, the codes
       are written at the next rising edge with ``cal`` high, the outputs get the integrator
       reset that ends a calibration, and ``done`` rises four cycles after ``load_req``.
     - The ``logic`` bench (codes change only while ``cal`` is high, the frame's timing, and
       every crossing of requests, resets and the hold), and the load runs of ``make
       load-mode``, whose ``code_changes`` counts every code bit that moves while ``cal`` is
       low on transistors (``runs/load_mode.txt``). Status: fixed.
   * - G5
     - A code found at 27 C and loaded at 70 C carries the trim step's drift: 181 uV at 4.21
       uV/C, so a part can pass 200 uV after its own calibration and fail it after a load.
     - serious
     - The trim step tracks the input pair's gm (F3): the DAC's reference is a replica of the
       pair at its current density, driven by a resistor's drop, so a code keeps its
       correction over temperature.
     - ``make load-mode`` (``runs/load_mode.txt``, 25 December 2026, whole at tt on the drawn
       OTA extracted, mismatch samples 1 to 4): each sample calibrated at 27 C, 15.9 to 32.0
       uV, and its codes loaded through ``load_req`` at 0 C, 4.3 to 46.2 uV, and at 70 C, 16.8
       to 20.3 uV; the largest change from 27 C is 0.94 uV/C, ``done`` rises 4 cycles after the
       request and no code bit moves while ``cal`` is low. Status: fixed.
   * - G6
     - A gm-tracking reference from a res_high_po resistor adds the resistor's own spread
       (about +-12.5% at its corners, +0.5e-3/C), so the step's spread over the corners grows
       from 1.17 to about 1.24 to 1.31 and its largest value moves to ss_cold.
     - moderate
     - The step at tt is centred at 104.7 uV, with the dV resistor 1 um wide against the
       poly's CD, which the kit's models tie to the transistor corner (failure notes).
     - ``make trim-pvt`` with the sign-off corners and the crossed ones, slow transistors with
       low resistors and fast with high (``runs/f3_trim_pvt.txt``, drawn OTA extracted, 25
       December 2026): 89.1 to 120.3 uV over 0, 27 and 70 C and 1.62 to 1.98 V, a spread of
       1.35, largest at ff with high resistors and 70 C (118.4 uV at ss_cold's own corner at 70
       C), and 6.45 mV of range at tt. ``make ota-mismatch-dac`` (``runs/ota_mismatch_dac.txt``):
       98.5 to 110.1 uV over 30 tt samples, 2.8 uV sigma, with the range from 5.98 to 6.75 mV, so
       a sample's own range can be under the nominal 6.3 mV. Status: fixed.
   * - G7
     - Half-size dummies or a CMOS R2 do not cut the summing-node injection: the term is a
       mismatch, a dummy adds its own, half of the minimum switch is below the kit's smallest
       device, and a PMOS at vcmi never conducts.
     - moderate
     - Neither is used. C1 = C5 = 15 units in both ranges, and 40 Hz comes from CA times 3.75
       (738 + 2030 units a side) with C4 and C6 from 30 to 8 units, so the injected charge is
       the same input offset in both ranges instead of 1.875 times larger at 40 Hz.
     - ``model`` (f-3dB of both ranges and the shape row), ``whole`` over the mismatch
       samples, and ``runs/offset_parts.py`` on the sign-off's ``whole`` runs
       (``runs/offset_parts_ci_be4cade.txt``, ``runs/offset_parts_ci_ccf28c0.txt``,
       ``runs/offset_parts_ci.txt``): OTA1's part from V1
       at the strobes, and the rest of each range. Status: fixed. ``offset_trimmed_120`` is met
       at every corner and sample, 1.4 to 67.2 uV (164.8 uV before); f-3dB of the 40 Hz range is
       39.959 to 39.960 Hz and the shape row 0.1193 dB (clean-clone CI run of commit be4cade, 25
       December 2026). From the same runs, OTA1's part is -75.5 to +58.3 uV and the rest -41.1
       to +20.1 uV at 150 Hz and -44.4 to +46.4 uV at 40 Hz; before, the injection part alone
       was about -31 to +42 uV at 150 Hz and 1.875 times that at 40 Hz. The two ranges' rests
       still differ by up to 42.7 uV in one sample, for a reason not separated, and OTA1's part
       holds the comparator term too. With the gm-tracking reference (clean-clone CI run of
       commit ccf28c0, new mismatch draws): 4.1 to 80.1 uV, OTA1's part -53.6 to +53.8 uV, the
       rest -35.3 to +22.2 uV at 150 Hz and -37.7 to +41.9 uV at 40 Hz, and up to 41.0 uV
       between the two ranges' rests. With the comparator and the core drawn and extracted (clean-clone
       CI run of commit 37907f3, new draws again): 13.0 to 152.7 uV, so ``offset_trimmed_120``
       is missed at ff_hot sample 5 and ss_cold sample 2; OTA1's part -50.0 to +39.7 uV and the
       rest -125.0 to +119.0 uV at 150 Hz, the rest following OTA2's code. Dropping the core's
       couplings between distinct nets from its netlist, with the same draws, takes tt sample
       2's rest from 77.7 to 9.1 uV (``runs/drawn_core_rest.txt``). Status of the drawn core:
       open (``offset_stretch_drawn`` in ``signoff/pending``).
   * - G8
     - Extracted arrays and longer calibrations add CPU time to a CI that is already at the
       edge of its 30 minutes.
     - moderate
     - The CPU time of each bench is measured in every clean-clone run (``runs/cpu_table.py``);
       the long records with mismatch samples are made again once, after the
       switched-capacitor core is drawn.
     - README's CI section. Status: open. The clean-clone CI run of commit be4cade (25 December 2026) used 14,246 CPU-seconds, just inside the 14,400 that 30
       minutes on 8 cores give, and took 2080 s of wall time. ``whole`` took 9,493 of them, 633
       s a run on average against 558 in the run of commit fdd17fc: the calibration's ten more
       cycles, the untrimmed window's 40 more (failure notes) and the spread from run to run,
       which took ``ranges`` and ``step``, of the same length as before, 17% and 33% longer in the
       same run. The run of commit 5cf1640 used 14,872 CPU-seconds, over the budget, and took
       2050 s, and those of commits ccf28c0 (gm-tracking reference and load mode) and 765f694
       14,500 and 15,156 CPU-seconds and 2008 and 2107 s. ``ci_wall_time`` stays in ``signoff/pending``; the CPU time has
       to come down before the wall time can.
       With the comparator and the switched-capacitor core drawn, one nominal ``whole`` run at
       tt took 1341 CPU-seconds on Magic's netlist of the core (one device a MIM unit, 10,448
       units) against 608 on the schematic, and 615 with each array's units merged into one
       device with m = N and mf = N (``runs/g8_extraction_cost.txt``); ``make`` merges them
       (``balf.merge_units``) and both configurations simulate the merged netlist, which keeps
       every parasitic capacitor that Magic extracts. The long records were not made again: the
       drawn core's couplings between distinct nets still move the trimmed offset by tens of uV
       in a way that follows the mismatch draw (``runs/drawn_core_rest.txt``), so the circuit is
       not final. Records made before the drawn core say so in their first line.

Noise estimate
--------------

ngspice has no periodic noise analysis and its devices are silent in transient, so the noise
figure is an estimate from ``.noise`` plus sampled kT/C. The ``noise`` bench holds the switches
of the whole 150 Hz network at their p1 or p2 levels, as the loop bench does, with the bias
block, both CMFBs, the comparators, Co and the ADC's 2 pF in place. A 0 V source in series with
each OTA's input is the ``.noise`` input, so ngspice gives the OTA's own input-referred spectrum
and its closed-loop gain. Only the OTA's own transistors (with its DAC) are summed for the OTA
terms, since the switches' noise is the kT/C term.

Each wideband term is taken as sampled: the variance that ``.noise`` gives over the whole
closed-loop bandwidth (to 100 MHz) becomes white noise over 0 to fs/2. OTA1's noise in p1
leaves no charge behind, so OTA1 counts in p2 only. OTA2's output in hold is seen by the ADC
and by C5 and C6. Flicker in band is a slow input error. Every term is shaped by the biquad's
difference equations from its own injection point (OTA1's input error has a gain of 2 at DC,
OTA2's is removed at DC and passes above the band) and integrated from 0.05 Hz to fs/2. Each of
C1, C5, C4 and C6 adds 4 kT/C a cycle (both sides and both phases) with the unit capacitance
measured at the corner.

Figures from ``signoff sim signoff/balf.toml noise`` at tt and at ss_cold and ff_hot, with the
drawn OTA's extracted netlist, on the netlist of commit b82fb49 (25 December 2026), in uVrms at
the output (the CPU time is of one run among others sharing the machine). The CA bank now sits
on OTA1's output in the 150 Hz range too (G2), and OTA1's sampled wideband term fell from 17.8,
19.6 and 20.1 uVrms (24 December 2026) to the figures below, the totals from 46.5, 43.0 and
53.6 uVrms; the larger load on OTA1's output narrowing its closed-loop bandwidth is the likely
cause, not measured separately. The clean-clone CI run of commit ccf28c0, with the trim DAC's
reference in the OTA and its poly resistors counted among the OTA's devices, gave the same
figures to 0.1 uVrms.

.. list-table::
   :header-rows: 1

   * - Term
     - tt
     - ss_cold
     - ff_hot
   * - Sampled kT/C of C1, C5, C4 and C6 (``noise_ktc_uvrms``)
     - 33.9
     - 30.0
     - 39.2
   * - OTA2's output in hold, sampled (``noise_held_uvrms``)
     - 22.2
     - 19.5
     - 26.1
   * - OTA1 wideband, sampled (``noise_ota1_thermal_uvrms``)
     - 4.5
     - 8.6
     - 4.7
   * - OTA2 wideband, sampled (``noise_ota2_thermal_uvrms``)
     - 6.0
     - 5.2
     - 7.0
   * - OTA1 flicker in band (``noise_ota1_flicker_uvrms``)
     - 10.8
     - 10.3
     - 11.5
   * - OTA2 flicker in band (``noise_ota2_flicker_uvrms``)
     - 7.6
     - 7.3
     - 8.1
   * - Total (specification: 60)
     - 43.3
     - 39.2
     - 49.9
   * - Unit capacitor at the corner (fF)
     - 39.6
     - 46.1
     - 33.8
   * - CPU time of the bench (s)
     - 16.8
     - 24.1
     - 18.6

The poly resistors of the bias divider make their full thermal noise in ``.noise`` (157.7
nV/rtHz at vcm, the same as ideal resistors of the same value), but no flicker noise
(``runs/bias_divider_noise.txt``). Their noise is common to both sides and does not reach the
differential figure.

Offset budget with the decision noise
-------------------------------------

The R3 budget in uV at the filter input, with OTA1's decision noise from the ``noise`` bench
added, for the 8-bit codes with the quarter-LSB decision, C1 = C5 = 15 units in both ranges and
CA's bank parked on vcm during calibration (G1, G2, G7), recomputed at each corner for the
gm-tracking reference (F3), which moved the largest step from ff_hot to ss_cold. Both ranges
now have the same terms. The rounding term is a worst case; the others are 3 sigma in
quadrature. Every figure is from the clean-clone CI run of commit ccf28c0 (25 December 2026):
the ``ota`` bench's steps, the ``noise`` bench's decision noise and unit capacitor, and the
``model`` bench's gm.

- Rounding: the last LMS decision compares at the SAR code m plus the quarter cell's step q and
  keeps m or m + 1, so OTA1 ends within max(q, s - q), s being the half-LSB step from m to
  m + 1, and C1 = C5 doubles that at the filter input. At ss_cold the LSB is 114.55 uV, q
  0.269 to 0.274 LSB (30.8 to 31.4 uV) and s 0.515 LSB (59.0 uV), so the term is 2 x 31.4 =
  62.8 uV; at tt 57.6 uV and at ff_hot 52.0 uV (66.3 uV at ff_hot with the fixed reference).
  Taking the worst carry's half-LSB step as s x (1 + DNL), with the DNL row's 0.353 half-LSB at
  ss_cold, the term there is about 98.1 uV.
- Injection: the plan's 25 uV allocation for C5 = 15 units, in both ranges.
- Comparator: OTA1 decides on CA alone. The decision gain is F6's 549 at ff_hot scaled by gm
  over the unit capacitor at each corner (59.6 uS and 33.8 fF at ff_hot, 71.9 uS and 46.1 fF
  at ss_cold, 66.4 uS and 39.6 fF at tt): 486 at ss_cold and 522 at tt. With the comparator
  bench's 1.74 mV sigma the term is 21.5, 20.0 and 19.0 uV.
- Decision noise: ``decision_noise1_input_uv``, 37.1, 39.0 and 41.8 uV at ss_cold, tt and
  ff_hot.

At the comparator row's 4 mV the comparator term would be 49.4 uV and the total 133.3 uV at
ss_cold; at the worst carry the total is 152.8 uV there.

.. list-table::
   :header-rows: 1

   * - Term (both ranges)
     - tt
     - ss_cold
     - ff_hot
   * - 2 x OTA1 rounding residual (quarter-LSB decision, max(q, s - q))
     - 57.6
     - 62.8
     - 52.0
   * - 2 x DAC step error near the null
     - 23
     - 23
     - 23
   * - Summing-node injection
     - 25
     - 25
     - 25
   * - 2 x comparator offset over the decision gain (1.74 mV sigma)
     - 20.0
     - 21.5
     - 19.0
   * - 2 x OTA1 decision noise (``decision_noise1_input_uv``)
     - 39.0
     - 37.1
     - 41.8
   * - Total (specification: 200; stretch row: 120)
     - 113.1
     - 117.4
     - 109.1
   * - Before the gm-tracking reference (largest step at ff_hot)
     -
     -
     - 123.4
   * - Before the 8-bit codes (7-bit codes, C1 = C5 = 8 units at 40 Hz), 150 Hz / 40 Hz
     -
     -
     - 178.5 / 191.0

The budget stacks its worst case with 3-sigma terms, so it is a bound and not a prediction of
the 120 uV row; CI's 15 samples are the evidence for that row (G7's status gives the measured
split of each sample into OTA1's part and the rest).

Crossed corners
---------------

``make crossings`` runs each block's shortest bench once, without mismatch, at the crossings
that the specification's ranges allow beyond the three sign-off corners: fast and hot at 1.62 V
(``ff_hot_low``, low R and C), slow transistors with low resistors and capacitors (``ss_cold_lowrc``,
0 C, 1.62 V) and fast transistors with high ones (``ff_hot_highrc``, 70 C, 1.98 V). The OTA is
the drawn one, extracted. In the run of 25 December 2026 on the netlist of commit ea2dd59 (the
trim DAC's gm-tracking reference of F3 and G6), at the configuration's default reltol
(``runs/crossings/crossings.txt``), every block works: trim step 89.1 to 120.2 uV, inside the
80 to 125 uV row, lowest margins 60.7 deg (OTA1), 88.1 deg (OTA2) and 80.1 deg (common-mode
loops), gap at least 12.5 ns with the early phases off at least 4.3 ns before, comparator
decisions within 11.9 ns, and the 150 Hz step's rise 74.75 to 74.77 cycles with its gain within
0.001 dB. The step now follows the resistor's corner, so the range is 5.43 mV at slow
transistors with low resistors and 5.69 mV at ff_hot_low, under the 6.3 mV that the range row
asks at tt; that is still about nine sigma of the OTA's offset (0.51 to 0.62 mV). The run
shared the machine with ``make load-mode``, so its seconds are not CI's. The run of the same
day on the netlist of commit 5cf1640, before the reference, gave a step of 104.2 to 121.2 uV
and a range of at least 6.40 mV, and the run of 24 December 2026, on the 7-bit DAC, 104.7 to
121.8 uV and at least 6.49 mV. Nothing needed mending, so no crossing became a project row.
