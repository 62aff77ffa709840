BALF design review
==================

The plan's design review found the faults R1 to R9 by working concrete cases through the plan
by hand; a second review of the plan (cases S1 to S4) came later and was taken along with the
first transistor build. The table keeps each case, what was changed, and the bench or recorded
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
       the step 104.5 to 121.9 uV (clean-clone CI run, 24 December 2026).
   * - R4
     - Charge injected by integrator 1's summing-node switches is not seen by calibration and
       becomes an input offset of delta-q over C5. With C5 = 4 units at 40 Hz it reached
       62 uV sigma.
     - serious
     - At 40 Hz integrator 1 doubles CA and keeps C1 = C5 = 8 units; minimum OTA-side switches
       shared by C1 and C5; every bank unit has its own range switches; delta-q budget 5 aC
       sigma between the sides.
     - ``whole`` measures both ranges and prints the larger offset over five mismatch samples;
       ``runs/r4_switch_mismatch.txt`` gives the threshold spread and gate charge of the
       candidate switch sizes, from which the delta-q of each size follows. Status: met,
       offsets 30.4 to 164.8 uV over both ranges and all corners on the drawn OTA (clean-clone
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
       the kit. Status: met. The estimate is 46.5 uVrms at tt, 43.0 at ss_cold and 53.6 at
       ff_hot against 60 (``signoff sim signoff/balf.toml noise --corner tt,ss_cold,ff_hot
       --samples 0`` with the drawn OTA, 24 December 2026; terms in the noise estimate below).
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
       (clean-clone CI run, 24 December 2026; 0.82 mV and 6.42 mV on the first cut).
   * - R8
     - The LMS step adds one LSB at magnitude 63 and wraps, leaving 12 mV at the filter
       input.
     - moderate
     - The magnitude saturates at 63.
     - ``logic`` bench, now around the real-number model: offsets of +6.5 mV and -6.5 mV at
       an LSB of 91 uV (every step 91 uV) must give codes of +63 and -63; the planted fault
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
       offset budget is 178.5 uV at 150 Hz and 191.0 uV at 40 Hz (see the offset budget below).
       In the model, one part calibrated 200 times with noise and seeds 1 to 200 keeps a
       trimmed offset with a sigma of 9.0, 8.6 and 10.0 uV at the filter input at tt, ss_cold
       and ff_hot, and OTA1's code stays on one value at tt and ff_hot (``make
       model-records``, ``runs/model_records.txt``, 25 December 2026).
   * - S2
     - A host that raises ``cal_req`` right after reset gets a sign decision before the OTAs
       and the CMFB have settled, and the search can end near code 0.
     - serious
     - ``balf_cal`` holds the reset state for 34 cycles after ``rst_n`` rises and serves a
       request that arrives meanwhile when the hold ends (118 cycles to ``done``).
     - ``logic`` bench (request at reset release, 118 cycles) and the ``early`` transistor bench.
       Status: fixed. ``early`` (request at reset release) gives 118 cycles and 26 to 91 uV
       at tt, with the same codes as ``whole`` (``runs/s2_early_request.txt``).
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
       already at 40 Hz during calibration (``runs/whole_long_C_r40.txt``). Status: open.
       At 0 V input, after ``done`` at 150 Hz the output stays within 10 uV of its final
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
       separated in the transistor runs. Tried and reverted: the added half's bottom plate
       on OTA1's output in both ranges (top plate on vcmi in the 150 Hz range), so it carries
       V1's charge when it joins. At tt, nominal, with 0.3 V of input, the move after the
       change fell from 100,980 uV to 985 uV, within 10 uV after 656 cycles
       (``runs/f2_ca_tracking_tt_dc_p03.txt``); OTA1's 150 Hz margin rose to about 88 deg and
       the noise estimate fell to 38.7 to 50.2 uVrms. But start-up took 487 to 490 us (303 to
       404 before), one of five tt samples of ``whole`` failed its untrimmed fit's pole check
       (cause not separated), and the same seeds gave other trim codes (up to 15 steps apart): removing devices
       from ``balf_sc``, which comes before the OTAs in ``balf_top``, appears to shift the
       mismatch draws of every later device (inferred from the netlist's order and the size of
       the moves, not checked device by device), so every record with mismatch samples under
       ``runs/`` would have to be made again. It stays the next
       step for this finding, with the untrimmed fit's window checked against the slower
       start-up. Nominal runs with the range already
       at 40 Hz during calibration show no transient after ``done`` (within 0.1 uV), since the
       nominal part has no offset to trim; the same run with mismatch samples was not made.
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
       CPU-seconds, and that of commit e534d4d in 1903 s with 11,273. Status: wall time met in
       one of three runs, CPU inside the budget.
   * - F5
     - Flicker noise seen by one 244 us decision is frozen into the trim code, and its variance
       falls only logarithmically with a longer decision, so repeats or longer decisions do not
       fit the 128-cycle row.
     - serious
     - Four times the gate area in the folding sinks and 2.25 times in the input pair, at the
       same W/L. Chopping the OTA input between two half-decisions is not built.
     - The ``noise`` bench's decision term (case S1). Status: met. The term is 41.8 uV at the
       filter input at ff_hot (65.5 uV before), which leaves 5 uV of margin in the 40 Hz budget
       and 17 uV in the 150 Hz one.
   * - F3
     - The trim step is a fixed current over the input pair's gm, so it follows absolute
       temperature. With the ladder units at l=16.8 it was 96.3 uV at ss_cold, under the
       100.8 uV that a 6.3 mV range needs, and a code of 24 drifts by 10 to 15 uV/C at the
       filter input.
     - moderate
     - Ladder units at l=15.5, about 8% more reference current, which centres the step in
       the space between the range at 0 C and the 125 uV bound at 70 C. A reference that
       tracks the pair's gm is not built, so the drift stays.
     - ``make trim-pvt`` (``runs/f3_trim_pvt.txt``, drawn OTA extracted, with the larger
       folding sinks and pair, 24 December 2026): the nominal step is 103.5 to 122.9 uV and the
       range at least 6.43 mV over 0, 27 and 70 C, 1.62, 1.8 and 1.98 V and the three process
       corners, about 2% of margin at both ends. The ``drift`` bench (code set at
       27 C, null read again at 0 C and 70 C, box method, twice OTA1's null) prints the
       stretch row. Status: step and range met; drift unmet, 0.41 to 4.21 uV/C over four tt
       samples on the drawn OTA, two of them outside the specification's 2 uV/C stretch row
       (clean-clone CI run, 24 December 2026; 1.1 to 7.9 uV/C on the schematic before the
       larger sinks and pair).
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

Figures from ``signoff sim signoff/balf.toml noise --corner tt,ss_cold,ff_hot --samples 0``
with the drawn OTA's extracted netlist and Co at 1000 units, 24 December 2026, in uVrms at the
output (the CPU time is of one run of three sharing the machine):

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
     - 17.8
     - 19.6
     - 20.1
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
     - 46.5
     - 43.0
     - 53.6
   * - Unit capacitor at the corner (fF)
     - 39.6
     - 46.1
     - 33.8
   * - CPU time of the bench (s)
     - 41.7
     - 35.6
     - 33.7

The poly resistors of the bias divider make their full thermal noise in ``.noise`` (157.7
nV/rtHz at vcm, the same as ideal resistors of the same value), but no flicker noise
(``runs/bias_divider_noise.txt``). Their noise is common to both sides and does not reach the
differential figure.

Offset budget with the decision noise
-------------------------------------

The R3 budget at ff_hot, in uV at the filter input, with OTA1's decision noise from the
``noise`` bench added. The rounding term is a worst case; the others are 3 sigma in
quadrature. The rounding term is the drawn OTA's trim step at ff_hot (121.4 uV in
``signoff run signoff/balf_ota.toml``), the decision noise is from ``signoff sim
signoff/balf.toml noise --corner ff_hot --samples 0`` (24 December 2026), the comparator term is
the comparator bench's sigma over the decision gain at ff_hot from the model's block runs
(F6), and the other terms are the plan's allocations. At the comparator row's 4 mV the term
would be 43.7 uV and the totals 190.8 and 201.4 uV.

.. list-table::
   :header-rows: 1

   * - Term
     - 150 Hz
     - 40 Hz
   * - 2 x OTA1 rounding residual (LSB/2)
     - 121.4
     - 121.4
   * - 2 x DAC step error near the null
     - 23
     - 23
   * - Summing-node injection
     - 25
     - 47
   * - 2 x comparator offset over the decision gain (1.74 mV sigma over 549, F6)
     - 19.0
     - 19.0
   * - 2 x OTA1 decision noise (``decision_noise1_input_uv``)
     - 41.8
     - 41.8
   * - Total (specification: 200)
     - 178.5
     - 191.0

Crossed corners
---------------

``make crossings`` runs each block's shortest bench once, without mismatch, at the crossings
that the specification's ranges allow beyond the three sign-off corners: fast and hot at 1.62 V
(``ff_hot_low``, low R and C), slow transistors with low resistors and capacitors (``ss_cold_lowrc``,
0 C, 1.62 V) and fast transistors with high ones (``ff_hot_highrc``, 70 C, 1.98 V). The OTA is
the drawn one, extracted. In the run of 24 December 2026 at the configuration's default reltol
(``runs/crossings/crossings.txt``) every block works and every figure is inside its row: trim
step 104.7 to 121.8 uV and range at least 6.49 mV, lowest margins 60.4 deg (OTA1), 88.1 deg
(OTA2) and 78.1 deg (common-mode loops), gap at least 12.5 ns with the early phases off at
least 4.3 ns before, comparator decisions within 11.9 ns, and the 150 Hz step's rise 74.71 to
74.77 cycles with its gain within 0.0011 dB. Nothing
needed mending, so no crossing became a project row.
