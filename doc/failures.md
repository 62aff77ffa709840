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

## Comparator

- **The NAND latch's state-dependent input capacitance biased every decision by more than
  1 mV.** Equal buffers now stand between the StrongARM outputs and the latch.
- **Set and reset were briefly active together,** because both StrongARM outputs fall before the
  latch regenerates, which left glitches on q. The first buffers now switch near 0.5 V.
- **Decisions were random under the trapezoidal method.** The latch regenerated within one or two
  0.7 ns steps. About 0.1 pF of MIM on each StrongARM output stretches the decision to a few ns,
  far inside the 1 us budget, and 50 fF on q and qb stops a glitch from a ringing strobe.

## Calibration logic

- **The filter restarted 13 to 40 mV away from zero after calibration.** The logic released the
  output short a cycle before `cal` fell, so both OTAs integrated their own offsets onto CA and
  CB with the summing nodes still on vcmi. The short is now released in IDLE, half a cycle after
  `cal` has fallen, and the logic testbench fails if `orst` falls while `cal` is high unless a
  decision follows.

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
