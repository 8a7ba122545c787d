.. ===========================================================================
.. design_notes.rst    design failures met and their fixes
.. ===========================================================================

=========================
frisk-gyrator design notes
=========================

The figures in sections 1 to 4 come from development runs of the benches
named beside them (`signoff sim` at tt unless a corner is named), on the cells
as they stood at the time, and CI does not repeat them. Section 5 gives the CI
run's own figures.

1 Transconductor and ladder
===========================

Each note gives the failure, its cause and the fix.

1. **Common-mode loop margin of 13 to 15 degrees.** The CMFB diode node carried
   the gates of large, long PMOS loads, so its pole (about 25 MHz) sat below
   the 95 MHz crossover. Narrow L = 1 PMOS for the diode family, long-channel
   sense pairs and 50 fF MIM capacitors from each output to the CMFB node as a
   lead path raised the margin to 47 degrees at tt, band 4.
2. **Tail headroom at ss_cold.** Tails mirrored straight from vbn needed 0.18
   to 0.21 V of saturation voltage. Each cell now makes its own low-density
   tail line (a 2.5 uA copy of vbn into an nfet_01v8 W = 8, L = 2 diode), which
   leaves 167 mV on the tails at ss_cold, band 4, with +-130 mV on each leg.
3. **Negative-resistance load that changed sign with the band.** With the
   cross and diode load pairs in strong inversion, the residual conductance
   was +1.1% at band 4 and -2.5% at band 0, because their gm per uA changes
   with the band current. They now run in weak inversion on a band-scaled
   feed, which gives +1.7% (band 0) and +0.9% (band 4) at tt.
4. **Lead that grew with the band.** The capacitance on the pair's source
   nodes (tail drains and source junctions) shunts the degeneration device,
   so each unit's gm has a zero below its pole and leads in proportion to
   frequency, which gave 1.4 dB of ripple at band 4. Neutralising dummies
   cured band 0 but added 0.5 pF a node. The pair was lengthened from 0.5 to
   0.85 um, so its gate-source lag cancels the lead, and the node capacitors
   were recomputed from the new cell capacitance. Band 4 ripple at lock fell
   to 0.66 to 0.72 dB at the three corners.
5. **Cell parasitics swamping the node capacitors.** Dummies, 80 fF lead
   capacitors and 20 um input units put 1.76 pF of cell capacitance on node 1,
   whose whole budget is 2.09 pF. Inputs of 10 um a unit, no dummies and 50 fF
   lead capacitors brought it to 0.72 pF, and the MIM capacitors take the rest.
6. **Cells that expanded under the tuning wave.** The degeneration device ran
   at about 0.2 V of overdrive, where its triode current rises faster than
   linear with its drain-source voltage, so the cell's gm grew with signal
   (k of -0.7 to -1.3 per V^2) and the loop locked a gm larger than the
   normal-mode one. The tails were cut by 14% so that the pair compresses
   against it, and the degeneration device was narrowed to run at a higher
   overdrive (k of -0.22 at tt, band 4).
7. **Cell phase error that does not predict the ladder.** The gm bench's net
   phase error counts the pair's gate-drain feedthrough as lag, but in the
   ladder that capacitance is reciprocal and cancels between the forward and
   reverse cells of each gyrator. The design was judged on the ladder's ripple
   at lock instead, and the bench's figure is left as it is defined.

2 Detectors and tuning chain
============================

1. **Native device as a charging diode.** A diode-connected nfet_03v3_nvt
   conducts at zero gate-source voltage because its threshold is near zero,
   so the first peak cell followed its input both ways and read 49 mV low. The
   charger is now a standard-threshold device driven by the amplifier.
2. **Charger well on the amplifier output.** The drain junction of a PMOS
   charger whose well sat on the amplifier output was forward biased whenever
   the output fell below the hold, and discharged it by 14 mV a period. Every
   charger well is now on its supply.
3. **Two integrators in the tracking loop.** A high-gain folded-cascode
   amplifier with a dominant pole at its output, driving a common-source
   charger into the hold capacitor, made two integrators in series. The
   charger's gm moves over five decades, so no lead resistor kept the loop
   stable, and the held values landed 4 to 15 mV wrong at band 4. The cells
   now use a moderate-gain (about 40) amplifier whose output node stays fast,
   so the hold capacitor is the loop's only integrator.
4. **Charger idling far from its threshold.** With a gain-of-40 amplifier the
   peak cell's output rests at the supply rail between peaks, and the charger
   reached the peak late at band 4 (6.4 mV low). A standard-threshold charger
   against an lvt mirror diode idles in subthreshold at balance, and a wider
   charger (W = 16) removed the slew error; the cell reads within about 3 mV
   at tt in bands 0 to 4.
5. **Valley hold creeping below the valley.** The valley cell's NMOS charger
   carried tens of nA at balance, so the hold crept 6 to 10 mV below the valley
   over a read window at band 0. A wider, longer lvt mirror lowered the
   balance level of the amplifier output below the charger's threshold.
6. **Reset too weak at ss_cold.** A W = 2 um transmission gate could not bring
   0.5 pF to the input within the 14 ns reset at band 4, ss_cold, and the peak
   cell then overshot by 9.7 mV. The reset gates are now W = 8 um.
7. **Charge sharing at the mux.** The integrator's input pairs (W = 120 um,
   L = 2 um) present about 2 pF at their gates. The mux shared that charge
   with the 0.5 pF hold of the next cell at every change, and a peak cell can
   only correct upward, so the chain kept a memory of earlier periods. The
   valley term now passes through matched native followers, as the peak term
   does, so every detector output drives only a follower gate, and both terms
   see the same follower gain (0.80).
8. **Integrator folding devices in triode at band 4.** Folding devices of
   W/L = 0.875 ran at 0.3 V with 0.49 V of overdrive, and the offset moved
   3.5 mV a volt of output. W/L of at least 3.75 at L = 4 fixed it.
9. **Integrator folding nodes at 0.095 V in band 0.** The cascode bias came
   from a diode of the same threshold type as the cascodes. A standard-Vt bias
   diode against lvt cascodes holds the folding nodes at 0.13 to 0.25 V.
10. **Body effect between the integrator's pairs.** The two tails sat at
    different voltages, which gave a gm mismatch and about 1 mV of offset.
    Each pair's well is now tied to its own tail.

11. **Tracking loop margin at microampere charging.** With the hold
    capacitor as the only integrator, the loop's crossover moves with the
    charger's current, and at 1 to 2 uA it passed the amplifier's output pole
    (1 to 10 degrees of margin). The amplifier now senses the charger side of
    a series resistor (3 kOhm in the peak cell, 2.5 kOhm in the valley cell),
    whose zero gives at least 47 degrees from 30 nA to 2 uA at the three
    corners. The resistor costs its drop at the extreme, about 1.5% of cutoff
    at band 4 in the tuning-chain bench.

3 Sequencer and switches
========================

1. **Clock edges skipped with a relaxed XSPICE tolerance.** With
   `.option xtrtol=7` ngspice sometimes dropped the ramp-end breakpoint of the
   clock source, and the step jumped over an edge, so every sequencer output
   moved late by up to that step (0.47 ns once in 30 edges). Decks with the
   sequencer keep XSPICE's own tolerance.
2. **Preset that could not reach the hold capacitor.** With a one-period
   preset (57 ns at band 4) through the T-switch from the unbuffered vpreset
   diode, V_ctrl started the tuning phase near 0 V and the integrator slewed it
   up for 7 us at band 4 and for the whole tuning phase at band 0, where the
   loop froze 68% low. The preset now lasts 64 clock cycles (at least one
   period in every band) from a buffered vpreset.
3. **Simulation time of the closed loop.** Every clock edge costs ngspice 15
   to 40 timepoints, because XSPICE tightens the truncation tolerance and the
   kit gates switch in about 100 ps. The first closed-loop run took more than
   15 minutes for 20 us. Four changes brought a band-4 run to about 19,000
   timepoints: KLU for the transient (1.4 times faster, with the sparse solver
   put back for .noise), `.option xtrtol=7` with the occasional late edge of
   note 1 accepted, a shorter tuning phase (768, 512, 512, 256 and 256 clock
   cycles in bands 0 to 4, in place of 512 cycles or 32 periods), and a
   square wave and detector schedule that idle until the last two periods of
   the preset.
4. **Operating point with the supplies at zero.** The supplies ramp from 0 V
   in the transient, and their PWL value at time zero also set the .op of the
   normal-mode analyses, so the first .ac saw an unpowered filter. The supply
   sources now carry their DC value beside the ramp.

4 Measurement definitions
=========================

1. **Start-up against a moving reference.** After the 90% point of a 100 us
   supply ramp, vdd/2 still moves by 90 mV, so no node that follows vcm can be
   within 20 mV of its final value in under 7.8 us. The start-up bench takes
   each node's common mode against vcm, and counts the time until that
   difference stays within 20 mV of its final value. The CMFB's static offset
   is judged by the gm bench.

5 Error budget of the tuned cutoff
==================================

The two worst tuned_cutoff cases of the first cut were split into three
terms, each from its own short run of the first cut's circuits (`signoff sim`
of the loop, ladder and offset benches at the corner named). The ladder's
large-signal term is the ladder bench's fundamental-to-DC ratio under the
tuning wave, at the V_ctrl where its small-signal response puts f0 at -3 dB,
against the 0.9003 of a linear ladder, referred to cutoff at 4.95% of |H(f0)|
for each 1% of cutoff. The chain's term is the offset bench without mismatch
(ideal waveform through 1 kOhm and 0.2 pF). The rest is what the loop run
leaves, which holds the detector kick and the other differences between
tuning and normal mode. The loop's own tuning-mode error is given beside it.
The budget is given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22

   * - Term, % of cutoff
     - ss_cold, band 4, capacitors 1.2
     - ff_hot, band 2, capacitors 0.8
   * - Tuned cutoff error (loop)
     - +7.65
     - -7.76
   * - Ladder, large signal (ratio 0.764 and 1.215)
     - +3.31
     - -6.05
   * - Tuning chain at lock (offset bench)
     - +2.10
     - +0.97
   * - Rest: reset kick and mode differences
     - +2.24
     - -2.68
   * - Loop's tuning-mode error, for comparison
     - +7.00
     - -7.49

The ladder's large-signal term is the largest in both cases and changes sign
between them, so the cell's curvature (DR12) was mended first. At half the
tuning-wave amplitude the ratio was 0.891 and 1.069, so the curvature alone
does not explain the ff_hot case, where the ladder overshoots to a valley of
-23 mV.

6 Settling at the slow, hot crossing
====================================

At ss, 1.62 V and 85 C the loop needs 324 to 333 clock cycles at band 2
against the 200 allowed. The preset leaves V_ctrl 164 mV (13.6%) under its
lock there, because vpreset follows the process but hardly the temperature
(preset error at band 2 in the ladder bench: -152 mV at ss, 85 C, -78 mV at
ss_cold, -9 mV at tt, +19 mV at ff_hot, +58 mV at ff, 0 C), and the loop then
closes the gap with a time constant of about 97 clock cycles (12 periods).
Three attempts were recorded, each a loop run at ss, 1.62 V, 85 C, band 2,
on the first cut's detectors and cell:

1. The square wave and the detector schedule run through the whole preset
   (DR16). Settling took 324 cycles. This change was kept.
2. The integrator's reference from a constant-gm loop (a current near
   1/(mu R^2), T^1.1 at a fixed resistance). Settling took 326 cycles, with
   the same V_ctrl waveform, because the kit's slow corner pairs the slow
   devices with high resistance, so the reference gave 10.7 uA at ss, 85 C
   (the same as before), 7.9 uA at ss_cold and 16.8 uA at ff_hot. It was
   removed. Feeding the preset's tracking diode from the same reference put
   vpreset 430 mV high at tt and was removed too.
3. Twice the integrator current in bands 0 to 2. Settling took 202 cycles
   at ss, 85 C, band 2, but the loop rang at ff, 1.98 V, 0 C, band 2 (V_ctrl
   ripple 1.52% against 0.5%, settling 556 cycles). It was removed.

The loop gain differs by about four times between these two crossings: the
cutoff's slope against V_ctrl falls with mobility, the weak-inversion
integrator's gm falls as 1/T, and the tuning wave's amplitude follows the
supply (DR19). A current that rises with temperature and does not follow the
resistor corner, or a loop filter zero that keeps the margin at four times
the gain, is needed, so settle_slow_hot stays in signoff/pending with its best
figure from the design as built.

7 Simulation time
=================

In CI, in a fresh clone on 8 cores, `.ci/run` took about 17 minutes, of which
the sign-off run's spec check took 808 seconds. Its slowest bench run is the
closed loop at tt, band 0, which took about 4.5 minutes for 23,763
timepoints. A closed-loop run at band 4 takes about 17,000 timepoints.

The time step was checked once outside CI at tt, band 4: the loop bench's
tuning phase, run to 10 us with TMAX of 20 us and again with TMAX of 1 ns,
froze V_ctrl at 1124.1 mV and 1123.5 mV (16,332 and 22,021 timepoints). The
0.6 mV difference is worth about 0.2% of cutoff at 380% per volt. The 10 ms
hold was not part of this comparison.
