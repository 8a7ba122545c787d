.. ===========================================================================
.. design_notes.rst    design failures met and their fixes
.. ===========================================================================

=========================
frisk-gyrator design notes
=========================

The figures in sections 1 to 8 and 10 come from development runs of the benches
named beside them (`signoff sim` at tt unless a corner is named), on the cells
as they stood at the time, and CI does not repeat them, unless a note names
the sign-off run. The "development sign-off run" is `signoff run
signoff/filter.toml` on the working tree of the commit that brought the
extracted cell into the ladder, made before the detector bench's store pin
(section 2, note 21), so its detector rows were replaced by a `signoff sim`
of that bench. Section 9 gives the CI run's own time.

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

8. **Degeneration device that expands at low overdrive.** The lvt device
   alone gives k near -3 per V^2 at 0.2 V of overdrive with 133 mV across
   it. A longer device (L = 2 to 3.3 to 3.5 um) and 45% more tail current
   narrowed the spread, but V_ctrl is capped near 1.27 V at ss_cold, so k at
   the lowest lock gm and the 1.8 times tuning range pull against each
   other (k from -1.05 to +0.54 per V^2, range 1.38 to 1.60 times, gm bench
   at the three corners). Both rows stand in signoff/pending.
9. **Common-mode offset at ff_hot, band 0.** The p-side reference of the
   old CMFB conducted backwards once vcmfb sat above cp, which gave the 166
   mV offset. A two-stage CMFB on a fixed current, whose sense pairs return
   through the mirror node cx, holds the common mode within 12.8 mV.
10. **CMFB that railed in the gm bench.** Holding the outputs at vcm put the
    new loop's few millivolts of offset on 70 dB of gain. The bench now
    hangs the held outputs from a floating node.
11. **Band-0 common-mode margin of 15 to 25 degrees.** The 0.5 uA mirror
    diode put a pole near 14 MHz. The bleed XCB (1.5 uA) and 9 um Miller
    capacitors give at least 51 degrees.
12. **Node 1 over its capacitance.** 13 um Miller capacitors with the longer
    pair put 2.12 pF of cells on the 2.09 pF of node 1. The 9 um capacitors
    fit, and the cells are now 79% of node 1.
13. **Common-mode limit cycle with long loads.** Loads of L = 3 um cut the
    cell's offset from 2.7 to 1.9 mV, but their 2.4 pF of gate on vcmfb made
    the CMFB slew, and the ladder held a +-0.5 V common-mode limit cycle in
    start-up at ff_hot, band 4. The loads are L = 2 um, and the offset row
    stands in signoff/pending (2.69 mV sigma against 1.4 mV).
14. **Phase figure that hid a lead.** The antisymmetric part of the cell's
    transadmittance showed about 1.9 degrees of lead from the source-node
    capacitance and the longer degeneration device's channel. The pair was
    lengthened to L = 1.2 um for Cgs lag. A spread of -0.41 to +1.07 degrees
    remains, worst at ff_hot, band 0.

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

12. **Reset kick on the output node (DR10).** Holds reset onto the 2.1 pF
    output node kicked it by about 20 mV. They now reset to levels of their
    own from a divider in the tuning netlist, and the node sees gates only.
13. **Late start after reset.** Clamping the charger to a rail during reset
    made the valley cell start up to 8 ns late at ss_cold and read about 5 mV
    wrong. A switch that shorts the amplifier's output to its mirror node
    during reset starts the track from balance.
14. **Divider taps 7 mV off.** Resistors of different lengths carry the
    res_high_po end resistance (about 380 Ohm) unevenly. All 36 units of
    the reset divider are now alike.
15. **Slow chain-bench start.** The integrator, saturated from the operating
    point, took about ten periods to recover. The holds get initial values,
    and each segment of the bench runs ten periods.
16. **Margin against accuracy.** Wider chargers, L = 1 um amplifier devices
    or a 0.25 pF hold cut the tracking-loop margin to 6 to 43 degrees.
    Doubling the amplifier tails restored at least 54 degrees with R C of
    1.0 ns (peak) and 0.75 ns (valley).
17. **Balance point against band.** The mirror diode's density sets how
    close the charger idles to conduction. A wider diode read +0.78% at
    band 4, a narrower one -1.55% at band 2 from over-reading after the
    extreme. The middle value is kept, and the chain's systematic error
    spreads from +0.42% (ss_cold, band 4) to -1.33% (ff_hot, band 2) in the
    tuning bench, against a 0.3% line in the budget.
18. **Mismatch of the detector cells.** The tuning chain's cutoff_mismatch
    is 2.88% at band 4 and -3.36% at band 2 (offset bench, ss_cold, 30
    samples), against 4.70% and 3.69% in the first cut. A development
    Monte Carlo put 4.3 mV sigma on the peak cell and 5.3 mV on the valley
    cell, against 2.2 mV for the integrator and 0.95 mV for the valley
    followers, so the detector amplifiers need about four times their
    device area, or offset cancellation, next.
19. **Offset cancellation in the detector cells.** Each detector amplifier
    now stores its own offset at every reset: its input gate is switched
    from the output node to the sense node, and a current source on the
    amplifier's output (XMA) is diode-connected onto a 0.1 pF store, whose
    held gate then cancels the pair's and mirror's offset while the cell
    tracks. With a 0.1 pF store the offset bench at ss_cold (30 samples)
    gave -2.31% at band 2 and +1.85% at band 4 for cutoff_mismatch
    (|mean| + 3 sigma), against -3.60% and +2.89% before.
20. **Store droop over the long periods.** The store holds through a whole
    read window, and the tuning chain's systematic error grew with the
    period: -7.97% at ff_hot, band 0 against -3.41% before, -2.04% against
    -1.36% at band 2, and no change at band 4 (tuning bench); at tt, band 0
    it was -2.14% against -1.55%. The store's leakage at 85 C is the cause
    suspected from that pattern; which device leaks was not isolated. A
    0.5 pF store cut the excess to -1.18% at ff_hot, band 0, but it does not
    settle within the 14 ns reset at band 4, and cutoff_mismatch at band 4
    became -3.20% (offset bench, ss_cold, 30 samples). The 0.1 pF store is
    kept; no locked row runs the loop at ff_hot, band 0.
21. **Tracking-loop bench with a floating store.** The detector bench takes
    the tracking loop's margin from an operating point, where the offset
    store floats wherever leakage and GMIN put it. The valley cell's loop
    then showed no unity-gain crossing at any load (-999 degrees) in the
    development sign-off run; the store's level there was not read. The bench now
    finds the store's level in a first operating point with the cells in
    reset and pins the store to it through 1 GOhm, which the store's 0.1 pF
    shorts above 2 kHz. The margin reads 57.2 to 61.2 degrees at the three
    corners, and the planted small hold still fails the row (-12.6 degrees
    at ff_hot).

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
the gain, is needed, so settle_slow_hot stays in signoff/pending.

With the new detector cells and transconductor, the sign-off run of commit
5b7f63f settles in 380 cycles at ss, 1.62 V, 85 C, band 2 (186 at band 4),
and also misses the locked settle row at tt, band 2 (248 cycles, where the
first cut took at most 180). There V_ctrl crosses its final value at about
115 cycles, overshoots by 1.16% at 190 and decays with a time constant of
about 150 cycles. At tt, band 0 V_ctrl shows the same overshoot and slow
return and moves 0.68% over the last 16 tuning periods, and at band 1 it
moves 0.86% (loop_stability_typ, whose limit is 0.5%). A
development run of the same circuits with the first cut's sequencer, whose
square wave idles until the last two periods of the preset, settled in 249
cycles, so DR16's change is not the cause. The tail is not yet analysed. A
slow state in the new detector cells' read at the low bands and the fixed
2 uA common-mode loop are the first suspects.

7 Layout of the transconductor
==============================

layout/gm_cell.py draws gm_cell in four rows (loads with the p-side CMFB,
input pairs with the degeneration and n-side CMFB devices, tails, bias); the
first drawing was 181.9 by 73.8 um. The input pairs of segments 2 to 4 are ABBA in two mirrored
halves with a shared centroid, and the tails and loads are ABBA islands, with
dummies at the ends of the pair and tail rows. Segments 0 and 1 are single
devices of two fingers each, drawn opposite ways round, so both outputs get
equal drain columns. `signoff run signoff/gm_cell.toml` ends in SIGNOFF PASS
(zero DRC errors in KLayout and Magic, LVS match, 1027 fF of wiring, CMFB
margin 49.8 to 77.7 degrees on the extraction). The failures met were these.

1. **Finger order of the loads.** Load fingers listed as P P N N did not
   chain their shared columns. ABBA order does.
2. **li.5 at the end of a tap strip.** Narrowing the contact columns to
   0.29 um left the last tap contact 0.06 um from the end of its li strip.
   The li now runs 0.3 um past the tap.
3. **Unlabelled unused ports.** seg_en0 and seg_enb0 reach no device, and the
   match stopped on their missing labels. Each has a labelled met1 pin.
4. **Source-node wiring.** The first drawing put 214 fF of wiring on the
   pair's source nodes sp0 to sp4. Tails directly under the pairs, source
   tracks nearest the devices and one met1 jumper per source net brought it
   to 130 fF. The rest is mostly coupling inside the devices.

The extraction costs the cell phase. The gm bench's net phase error at band 4
is -1.80 degrees at tt, -2.11 at ss_cold and -1.53 at ff_hot on the
extraction, against +0.02, -0.41 and +0.34 on the schematic (gm bench of
signoff/gm_cell.toml with and without --schematic). With every source-node
capacitor removed from the extraction, tt, band 4 read -0.22 degrees. The
extraction also loads the ladder's nodes. The cells' own differential
capacitance on nodes 1 to 4 at tt, band 4 is 2448, 2342, 2262 and 1774 fF
extracted, against 1650, 1915, 1736 and 1250 fF from the schematic (a
development deck of the bare ladder, every node driven in turn). Node 1 needs
2.09 pF in all at gm = 125 uS, so the extracted cells alone exceed it by 17%
and no MIM capacitor could restore the prototype there.

The ladder's gm and capacitors were therefore raised together. The tails
carry 6.75 uA a unit in place of 5 (the tail diode XB4 narrowed from 8 to
5.93 um, the CMFB tail and bleed narrowed to keep their currents, and each
degeneration device widened by 1.35 to keep its overdrive), so gm at band 4
is 168.75 uS, and sizing/ladder.py recomputed the node capacitors from the
extracted cells' share at tt, band 4 (2328, 2294, 2193 and 1698 fF on
nodes 1 to 4). The redraw also moved the load row to the right-hand end,
next to its capacitors, and spaced the output tracks 0.4 um further from
their neighbours, to keep the output nodes' wiring short and uncoupled; that
change's own share of the capacitance was not measured. The cell is now 181.9
by 74.9 um. The redrawn cell still ends in SIGNOFF PASS in
signoff/gm_cell.toml, and signoff/filter.toml now simulates the extraction,
with fingers merged, in every ladder position and every bench.

The extraction's lead then showed in the ladder. With the new capacitors and
no other change, the ladder bench read 1.24 dB of ripple at tt, band 4 at
lock (limit 0.8 dB), and a closed-loop run at tt, band 4 read 1.18 dB, and
0.88 dB at band 2. Series resistors on the node capacitors, which add lead,
made it worse (1.61, 1.82 and 1.99 dB for 0.6, 1.0 and 1.4 times a set of
values computed for 1.8 degrees), which confirmed that the ladder's Q was
low. A resistor in series with each cell's inputs lags with the cell's input
capacitance in proportion to frequency, as the wiring's lead grows. In the
ladder bench at tt, band 4, 200, 400 and 700 Ohm read 0.96, 0.64 and
0.75 dB. Across the three corners and bands 0, 2 and 4, 450 Ohm read 0.49
to 0.80 dB (worst at ff_hot, band 4) and 550 Ohm 0.48 to 0.75 dB (worst at
ss_cold, band 4), so the slow corner peaks with more resistance and the fast
corner flattens with less. Closed-loop runs at 500 Ohm read 0.857 dB at
ss_cold, band 4 (a fail) and at most 0.74 dB elsewhere; at 450 Ohm they read
0.764 and 0.713 dB at ss_cold, bands 2 and 4, and 0.736 and 0.676 dB at
ff_hot. 450 Ohm (poly, W = 1, L = 9.34 um) is kept. The cell's own
gm_phase_error, judged on the extraction alone, does not see the resistors.

make extracted writes the extraction with each device's fingers merged into
one instance (layout/merge_fingers.py). On the first drawing, a closed-loop
run at tt, band 4 with every ladder position extracted took 13 minutes in
place of 20 and moved the cutoff by 0.04% and the ripple by 0.01 dB (+2.84%
and 0.99 dB with Magic's own netlist).

8 Crossings
===========

`signoff sim benches/sweeps/crossings.toml gm detector startup vhold` ran
once at the five crossings (ss at 1.62 V and 85 C, ff at 1.98 V and 0 C, ff
at 1.62 V and 85 C, ss with the passives low, ff with the passives high),
with mismatch left out. The results are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Row
     - Worst figure at the crossings
     - Status
   * - cmfb_phase_margin
     - 47.5 deg (ff, 0 C, band 0)
     - met
   * - nrl_output_conductance
     - 0.084 uS (ff, passives high, band 0)
     - met
   * - detector_phase_margin
     - 48.5 deg (ss, passives low)
     - met
   * - startup
     - 19.98 us (ff, 1.62 V, 85 C, band 4)
     - not met, listed in signoff/pending
   * - gm_compression
     - -1.35 per V^2 (ff, 0 C, band 0)
     - not met, as at the corners
   * - gm_cm_offset
     - -12.8 mV (ff, passives high, band 4)
     - met
   * - gm_tuning_range
     - 1.00 times (ss, 85 C, band 0)
     - not met, as at the corners
   * - gm_phase_error
     - +1.09 deg (ss, 85 C, band 0)
     - not met, as at the corners
   * - hold_leakage
     - 1.24 pA (ff, 1.62 V, 85 C)
     - met
   * - detector_droop
     - 0.021 mV (ff, 1.62 V, 85 C)
     - met

At ss, 1.62 V, 85 C the cell reaches only its nominal gm at the top of the
V_ctrl range, so the loop there has no margin for the capacitors at 1.2.

The closed loop was run once at bands 2 and 4 with nominal capacitors at the
three crossings that CI does not run (`signoff sim
benches/sweeps/crossings.toml loop`, on the schematic circuits of commit
dc2cbba, each crossing at its own temperature). The two crossings that CI
runs as project rows are given from the CI run of commit 5b7f63f. Figures
outside a locked limit are marked "fail"; the settle limit is 200 cycles,
ripple 0.8 dB.

.. list-table::
   :header-rows: 1
   :widths: 26 18 18 18 20

   * - Crossing, band 2 / band 4
     - Settle, cycles
     - Tuned cutoff, %
     - Ripple, dB
     - hd3, dBc
   * - ff, 1.62 V, 85 C
     - 84 / 93
     - -0.63 / -0.30
     - 0.98 fail / 0.885 fail
     - -64.5 / -43.2
   * - ff, passives high
     - 149 / 102
     - -2.24 / +0.46
     - 1.15 fail / 0.52
     - -50.3 / -43.5
   * - ss, passives low
     - 275 fail / 118
     - +3.28 / +0.44
     - 0.84 fail / 0.85 fail
     - -50.8 / -44.4
   * - ss, 1.62 V, 85 C (CI)
     - 380 fail / 186
     - -0.84 / +0.44
     - 0.525 at most
     - -50.7 / -41.5
   * - ff, 1.98 V, 0 C (CI)
     - 124 / 83
     - -3.39 / -0.90
     - 0.797 at most
     - -51.0 / -46.5

The tuning-mode error at ff, 1.62 V, 85 C was +1.84% and +0.38%, and at ss
with the passives low +3.62% and +0.98%. The ripple fails at the crossings
where the resistors and capacitors sit at one extreme and the devices at the
other, or the supply is low with fast devices: the negative-resistance
loads' residual conductance and the cell's phase then move the ladder's Q.

signoff/filter.toml now holds project rows at the three crossings that its
corners reach with `at`: ripple, tuned cutoff and HD3 at ss, 1.62 V, 85 C
and at ff, 1.98 V, 0 C (the runs of settle_slow_hot and
loop_stability_fast_cold), and ripple and HD3 at ff, 1.62 V, 85 C (two more
loop runs). In the development sign-off run of the extracted cell with the
cells' input resistors, the ripple rows failed at all three (0.88 dB at ss,
85 C, band 4; 0.93 dB at ff, 0 C, band 2; 0.92 dB at ff, 1.62 V, 85 C, band
2), and the tuned cutoff (-3.86 to -0.03%) and HD3 (-44.0 dBc at worst) held;
the failing rows stand in signoff/pending. The crossings with the passives
at the opposite extreme need corners of their own, which would put every
locked row at them in CI, so they run in `make crossings` only, and the
crossings entry of signoff/pending carries their figures. On the same
circuits as the development sign-off run, the loop at ss with the passives
low read 0.97 dB of ripple and settled in 233 cycles at band 2 (tuned
cutoff +0.49%), and at ff with the passives high it read 0.82 dB at band 2
and 0.92 dB at band 4 (tuned cutoff -2.94% and +0.34%, HD3 -46.8 dBc). The
run at ss with the passives low, band 4 had not finished after the bench's
30 minutes, while it shared the machine with a CI run; why it ran so long
was not looked into.

9 Simulation time
=================

In a fresh clone of commit 5b7f63f on 8 cores, `.ci/run` took about 64
minutes, against the aim of 30. The spec check of signoff/filter.toml took
3463 seconds and signoff/gm_cell.toml about 4 minutes. The loop bench now
saves only what its measures read (DR21), but the run holds 25 closed-loop
runs of 13,825 to 23,815 timepoints, each 8 to 15 minutes with eight at once,
60 offset samples and 30 cell-offset samples. The first cut's run, with 21
loop runs, took 17 minutes.

The time of one run was analysed on the circuits of commit dc2cbba with the
loop bench's tuning phase cut to 4 us at tt, band 4 (development runs, one
thread each, with other runs sharing the machine). The base case took 240 s
for 7,259 accepted timepoints and 33,471 iterations (4.6 a timepoint), and
in a full tuning run at tt, band 2 ngspice spent 504 of 650 s loading the
devices' models, so the cost is the transistor count times the iterations,
not the matrix solution. Gear
integration took 318 s (47,833 iterations); a slower edge on the digital
bridges (300 ps) gained nothing; reltol = 2e-3 saved 13% but moved V_ctrl
by 0.4 mV, about 0.15% of cutoff, and was not kept. A first-cut closed-loop
run at tt, band 2 under the same load took about 14 minutes, so the
per-run cost has not doubled since the first cut: the CI run is long
because it holds 25 loop runs (now 27, with the crossing rows) of 8 to 15
minutes each, eight at a time, and 90 mismatch samples. A shorter tuning
phase at band 2 (384 clock cycles in place of 512) would save about a
quarter of those runs only once settling stays under 200 cycles there.

In a fresh clone of commit 145852b on 8 cores, `.ci/run` took 36 minutes 7
seconds, of which the spec check of signoff/filter.toml took 2041 seconds
and signoff/gm_cell.toml about 1.5 minutes. It holds 27 closed-loop runs
(the two more are the crossing at ff, 1.62 V, 85 C), now with the extracted
cell in every ladder position. The merged extraction has 59 devices
against the schematic's 57, plus 285 wiring capacitors, and a lone loop run
at tt, band 4 took about 6 minutes; why the whole run got shorter than that
of commit 5b7f63f (loop runs of 8 to 15 minutes eight at a time) was not
analysed. The aim of 30 minutes is still not met.

In a fresh clone of commit a1cecec on 8 cores, `.ci/run` took 35 minutes
49 seconds, of which the spec check of signoff/filter.toml took 2022
seconds; a single-thread development run shared the machine for its last
four minutes. The spec check's runs add up to about 14,200 core-seconds
(27 loop runs 10,500, the 60 offset samples 2,400), so eight cores need at
least 30 minutes for it even when perfectly packed, and the aim of 30
minutes for the whole of CI is still not met. The README gives the time
of the last CI run.

The time step was checked once outside CI at tt, band 4: the loop bench's
tuning phase, run to 10 us with TMAX of 20 us and again with TMAX of 1 ns,
froze V_ctrl at 1124.1 mV and 1123.5 mV (16,332 and 22,021 timepoints). The
0.6 mV difference is worth about 0.2% of cutoff at 380% per volt. The 10 ms
hold was not part of this comparison.

10 Slow tail of V_ctrl at the low bands
=======================================

The settle row at tt, band 2 (248 clock cycles against 200), the V_ctrl
movement at bands 0 and 1 (loop_stability_typ) and the tuning-mode error at
bands 0 and 1 (tuning_mode_error_typ) share one cause, found with short
development benches on the circuits of commit dc2cbba.

The segments of gm_cell that a band switches off keep their pairs' gates on
the ladder's nodes, but their tails are off and their source nodes float. A
single cell at tt, band 2, powered up in a transient, showed segment 3's
source node at 0.611 V after 1 us, 0.666 V after 5 us and 0.706 V after
20 us, creeping towards its operating point of 0.79 V. As the source rises,
the idle pair's gate capacitance falls from that of a channel to that of an
overlap, so the ladder's input and node capacitance fall for tens of
microseconds after power-up: the ladder's input node, driven through
100 kOhm, grew from 14.94 to 17.04 mV of amplitude over 30 us. The loop
follows this drift. In a loop run at tt, band 2, V_ctrl ramped down through
the whole tuning phase while the chain's error stayed at +1 to +2 mV, which
is the overshoot and slow tail of the settle row. Band 4, with no idle
segment, shows none, and every bias node (vcm, vbn, the detector levels, the
integrator's bias and vpreset) stayed flat within the run.

Three attempts to hold the idle sources were recorded, each on a copy of the
circuits of commit dc2cbba, and none was kept:

1. A PMOS switch (W = 0.42, L = 0.15 um) from each idle source to vdd, gate on
   the segment's enable. A loop run at tt, band 2 settled in 102 cycles (248
   before), with 0.014% of V_ctrl movement, -0.68% tuning-mode error and
   -1.76% tuned cutoff, and at band 0 in 197 cycles with 0.13% movement. The
   ripple at band 2, however, rose to 1.11 dB against the 0.8 dB limit (0.64
   before). A bare-ladder .ac at band 2 with V_ctrl fixed at 1.2067 V read
   0.628 dB and 4.485 MHz before, 1.052 dB and 4.362 MHz with the switch.
   With the source held at AC ground, the idle pair's channel couples its
   gate to its drain: the cell's input conductance at 4.4 MHz rose from 7.19
   to 8.59 uS and its output capacitance from 389 to 404 fF. The switch's
   width made no difference.
2. An NMOS clamp holding each idle source one threshold under the inverted
   enable (about 1.2 to 1.3 V). The drift fell to 0.07% over 30 us, and the
   bare ladder's ripple read 1.08 dB.
3. An NMOS switch parking each idle source at vcm. The bare ladder read
   1.73 dB and 4.04 MHz.

Any fixed potential on the idle sources keeps the capacitance from drifting
but adds an idle pair's channel and conductance to the node at a phase that
the ladder was not sized for. The next step is to size the node capacitors
and the negative-resistance loads with the idle segments parked, so that the
ripple holds with the drift gone.

With the redrawn cell (6.75 uA a tail unit) simulated from its extraction,
the cells' input resistors of section 7 and the offset-cancelled detectors,
the development sign-off run settled in 55 cycles at tt, band 2 and at most
179 cycles in every locked settle case, and the tuning-mode error at tt read
+0.08 to +0.52% in bands 0 to 4, so the settle and tuning_mode_error_typ
rows are met. V_ctrl still moves 0.90% at band 0 and 0.59% at band 1 over
the last 16 tuning periods (loop_stability_typ, limit 0.5%), where it
settles in 48 and 236 cycles. Which of the three changes shortened the tail
was not isolated, and the idle sources are still left floating, so
loop_stability_typ stands in signoff/pending with these figures.

11 Ripple, the cell benches' nominal and the Monte Carlo run
=============================================================

**The ripple measure under-read the band's edge.** The ripple is the
peak-to-peak gain from 1 kHz to 0.9 fc. benches/measure.py took the points
of the .ac grid (100 a decade) inside that band, so the gain at 0.9 fc
itself was never read, and where the response already falls there, the
figure depended on how near the last grid point lay. A normal-mode .ac of
the whole filter at the V_ctrl held in the CI run of commit 145852b, on a
grid of 200 a decade, read 0.928 dB at ff, 1.62 V, 85 C, band 2, where the
run had printed 0.747 dB for the same load. The measure now interpolates
the gain at both ends of the band, with a test whose flat-then-falling
response the old measure read as 0 dB. Recomputed on the .ac files of that
CI run, the locked ripple row, which judges bands 2 and 4 with nominal
capacitors, fails at band 2 (0.84 dB at tt and ff_hot, 0.80 at ss_cold)
and holds at band 4 (0.54 to 0.80 dB); with the capacitors at either end,
which no row judges, band 4 reaches 1.14 dB at ss_cold with 1.2 and 1.10 dB
at ff_hot with 0.8, and the three crossing rows fail (0.86 to 0.95 dB). The
CI run of commit a1cecec, the first with the new measure, gave the same
figures (ripple 0.52 to 0.84 dB). The response shapes
differ between these: with the capacitors at 1.2 the second peak stands
0.75 to 1.14 dB above the DC gain (the ideal is 0.51), with 0.8 it falls to
-0.06 to -0.35 dB and the edge droops, and at band 2 the edge droops at
every corner.

**Cause.** Development decks of the whole filter in normal mode (the CI
run's deck, V_ctrl forced through 1 kOhm, .ac at 200 points a decade)
separate the capacitors from the lock point. At tt, band 4 the ripple with
the capacitors at 1.0 and V_ctrl at the value locked with 1.2 (1.212 V) is
0.78 dB, and at the value locked with 0.8 (1.154 V) 0.80 dB, against 0.52
dB at its own lock: the shape follows V_ctrl, not the capacitors. The gm
bench's antisymmetric phase of the bare extracted cell at tt, band 4 reads
-3.56, -1.92, -1.32, -0.79 and -0.25 degrees (lead) at V_ctrl 1.10, 1.154,
1.182, 1.212 and 1.25 V. The source nodes' capacitance across the
degeneration device gives a lead of about omega Cs / (2 Gm), about 7
degrees gross at the nominal gm, which the pair's gate-source lag and the
cells' input resistors offset at one lock point only. A larger capacitor
needs a larger Gm, which halves that lead's change per step; the spread of
the capacitors moves the lock gm by about +-8% and the net phase by about
+-0.6 degree, enough to move the ripple by +-0.3 dB. With every wiring
capacitor of the source nodes removed from the extraction, the change of
phase from 1.12 to 1.24 V fell from 2.48 to 1.90 degrees, so the devices'
own junctions and overlaps carry three quarters of it, and the layout
alone cannot close the row. At band 2 the lead and the input resistors'
lag both shrink with frequency while the cell's loss (gout / Gm, 0.57% at
tt) does not, so the edge droops.

Four attempts were recorded, each on development decks of the whole
filter at the V_ctrl held in up to 21 CI runs of commit 145852b (tt in bands 0,
1, 2 and 4 with the capacitors at 1.0, tt bands 2 and 4 at 0.8, tt band 4
at 1.2, ss_cold band 2 at 0.8, ss_cold band 4 at 1.2, ff_hot band 2 at 0.8
and 1.2, ff_hot band 4 at 0.8, and the three crossings of the project
rows):

1. A stronger negative-resistance load: the cross pair widened from 6.9 to
   7.2, 7.5 and 7.8 um in the extraction. Band 2 improved (ff, 0 C: 0.94 to
   0.90, 0.86 and 0.81 dB; tt: 0.83 to 0.80, 0.76 and 0.72 dB), but the
   peaking cases grew (ss_cold band 4 at 1.2: 1.14 to 1.16, 1.19 and
   1.23 dB), and ff_hot band 4 at 0.8 stayed at 1.00 dB or more. The worst
   case over the 15 decks stayed above 1.0 dB.
2. The cross pair at 7.5 um with the cells' input resistors at 400 and
   500 Ohm. The worst case read 1.10 dB (ff_hot band 4 at 0.8) with 400
   Ohm and 1.38 dB (ss_cold band 4 at 1.2) with 500 Ohm.
3. Capacitors from each segment's source nodes to its own drain (40, 80
   and 120 fF for segment 4, in proportion for the others), to add a lag
   in proportion to the degeneration resistance. In the gm bench at tt,
   band 4 they shifted the antisymmetric phase by a constant (+0.17, +0.35
   and +0.52 degrees at 1.182 V) and left its change with V_ctrl as it
   was, because a passive path between a cell's ports is reciprocal and
   cancels between a gyrator's two cells; they were not tried in the
   ladder.

4. Band-switched input resistors: each cell input through 390, 250 and
   460 Ohm of poly in series, the last two shorted at band 4 and the last
   at band 3 by NMOS switches (W = 40, L = 0.15 um) on the segment enables,
   so that band 4 keeps about 450 Ohm, band 3 about 700 and bands 0 to 2
   1100. A sweep of a single resistor had found 1100 Ohm best at band 2
   (0.47 to 0.73 dB over twelve band-2 decks against 0.68 to 0.94) and 700
   at band 3 (0.54 against 0.76 dB). With the switches, bands 0 to 3 read
   0.47 to 0.72 dB, but at band 4 the 26 switches' gate capacitance loaded
   the nodes: the cutoff fell 5.7% at the same V_ctrl, and ss_cold, band 4
   with the capacitors at 1.2 rose to 1.46 dB. Keeping it would need the
   node capacitors resized with the switches in place and smaller switches
   whose resistance spreads less between corners.

None was kept. The ripple rows (the locked ripple and the three crossing
rows) stand in signoff/pending. Closing them needs a cell whose lead does
not follow its degeneration, for example tails of less drain capacitance
under a cascode, or a degeneration that is not a single triode device; the
section 7 sweep of the input resistors was made with the old measure.

**The cell benches held the first cut's gm.** benches/gm.sp and
benches/gm_offset.sp took the nominal gm as 125 uS at band 4, the first
cut's value, after the redraw raised it to 168.75 uS. Every figure that
they read at or around the nominal gm (compression at 0.8 and 1.2 times,
tuning range, phase error, output conductance, offset) was taken at the
wrong lock point. Both now take the sizing's value, and a test ties them to
GM_BAND4 in sizing/ladder.py. The gm bench at the three corners, bands 0
and 4 (`signoff sim signoff/filter.toml gm`), now reads k from -1.09 per
V^2 (ff_hot, band 0, at 0.8 times) to +0.44, against -2.43 before; a net
phase error of -2.16 to +0.44 degrees, against -4.97 to +0.35; and a
tuning range of 1.49 to 1.65 times, against 2.01 to 2.23, below the 1.8
of the plan (frisk-gyrator architecture, section 3). The loop still locks in every CI
case: with the capacitors at 1.2 at ss_cold, band 4 it held V_ctrl at
1.13 V, near the gm bench's 1.2 times point (1.14 V). gm_tuning_range is
now listed in signoff/pending. The common-mode margin and the output
conductance rows still hold (50.9 degrees and 0.099 uS at least).

**Offset of the cell.** At the right nominal the extracted cell's offset
is 2.69 mV sigma at ss_cold, band 4 (gm_offset bench, 30 samples), against
3.59 mV at 125 uS. Two more attempts were made on copies of the extraction
(the first was the long loads of section 1, note 13): the loads at twice
the area (W = 43.8, L = 2.83 um) read 2.05 mV, and at four times (W = 62,
L = 4 um) 1.65 mV, with the common-mode margin at 74.9 and 65.3 degrees.
From the three figures the loads carry 2.46 mV of the 2.69 and the rest of
the cell 1.08 mV, so the row needs loads of about eight times the area, or
degenerated loads. gm_offset_mismatch stays in signoff/pending.

**Monte Carlo run.** `make montecarlo` ran the closed loop at ss_cold,
band 4 with 30 mismatch samples on the circuits of commit 1d4ba41. 28
samples tuned to -0.31 to +3.08% (mean +1.73%, sigma 0.96%, |mean| + 3
sigma 4.62% against 5%). Sample 16 locked at V_ctrl 0.66 V with the cutoff
96.9% low, and sample 24 had not finished after 30 minutes, so the row is
not met. A development rerun of sample 16 with the tuning nodes saved
showed the sequence. In every ss_cold, band 4 run, nominal ones included,
the ladder's output common mode swings between about 0.3 and 1.0 V from
1.6 us to about 3.2 us, across the end of the preset (2.3 us), and the
detectors then read nothing of the filter. In sample 16 the swing lasted
to 4.4 us, the integrator drove V_ctrl from 0.94 to 0.73 V meanwhile, and
below about 0.8 V the cell's gm is near its output conductance, so the
ladder's DC gain and the tuning wave at its output collapse (1 to 5 mV of
differential at 8 us). The detectors' offsets then decide, and the loop
held V_ctrl down. The swing does not appear at tt or ff_hot. A second
development rerun of the nominal ss_cold, band 4 case, with every ladder
node and every cell's vcmfb saved, showed how it starts: the input's
common mode stays at 0.76 to 0.82 V throughout, but as the preset carries
V_ctrl past about 0.8 V (0.95 us) every ladder node's common mode falls to
0.25 to 0.5 V while each cell's vcmfb falls from 1.13 to about 0.6 V, so
the loads are driven harder and still do not hold the nodes; from 1.55 us
the nodes' common modes swing by up to 1 V, and at 3.2 us, with V_ctrl
near 0.91 V, all return to vcm within 10 mV. Its cause is not yet found.
The start-up bench ramps V_ctrl with the supply to 1.07 V and does not
show it; a case that ramps V_ctrl through 0.8 V after the supply would.

A third rerun saved the cell's bias nodes. The tail line vbt of each cell
rose from 0.16 V at 0.3 us to 0.64 V only at 1.8 us: the 2.5 uA of XB3
charged about 8.5 pF of tail gates (512 um of W at L = 2 um a cell), so
the tails' current, and with it the supply current (1.8 to 3.2 mA), ramped
up for 1.5 us after the supply was up. The common-mode loops draw their own
tails from vbt too, so they were starved while the pairs' tails grew, and
the nodes' common mode fell and then rang as the loops slewed. With XB3 at
four times XB2 (10 uA) and XB4 four times wider (the same current density
as a tail unit), vbt reached 0.61 V by 0.5 us in a rerun of the same case
on a copy of the extraction: the common mode still dipped, from 0.5 to
1.5 us, but was back within 10 mV of vcm by 1.7 us, 0.6 us before tuning
begins, and V_ctrl rose smoothly to its lock. The change costs 7.5 uA a
cell, about 0.16 mW at 1.8 V in all. It was drawn (layout/gm_cell.py: XB3
and XB4 of four fingers each, the cell's size unchanged), and
`signoff run signoff/gm_cell.toml` ended in SIGNOFF PASS with it. In a loop
run on the drawn cell at ss_cold, band 4 (`signoff sim`) the output's
common mode still swung between 0.26 and 1.13 V, but only until 2.3 us,
against 3.2 us before, and the loop settled in 113 cycles against 177. The
CI run of that commit (0b029cf), however, failed the locked settle row at
tt, band 2 (202 cycles against 200, 55 before), and the start-up bench's
slow ramp at ff_hot, band 4 read 4.59 us against 2.23 (limit 5); power rose
from 7.69 to 7.85 mW. Why band 2 at tt settled more slowly was not
analysed in the time left, so the change was taken back, and the cells are
those of commit a1cecec. The swing stays listed in signoff/pending. A
second Monte Carlo run, on the changed cells, was stopped when the change
was taken back; 17 of its 30 samples had finished, all locked, settling in
107 to 187 cycles with the tuned cutoff from -0.58 to +3.48%, and samples 16
and 24 had not yet run.

The same rerun showed that group P's cells read their reset level, not
the output: at ss_cold their levels, vcm +- vdd/18 (+-90 mV), lay above
the output's extremes at lock (+-78 mV), so peak_p held 0.900 to 0.905 V
while outp peaked at 0.885 V. Group P now resets both its cells to vcm.
Loop runs at tt, band 4, ss_cold, band 4 with the capacitors at 1.2 and
ff_hot, band 2 at 0.8 locked within 0.07% of their CI figures (+0.22,
+2.50 and -3.46%), so the old floor did not set the lock in the nominal
runs, but it removes a floor that a smaller output would have locked to.
Sample 16 rerun with the new level locked low as before, because the
common-mode swing, not the floor, drove it there.

12 Loop model
=============

model/loop.py writes the tuning loop as equations, and benches/model.py, the
command bench `model`, simulates every block that they need at its own
corner through the corner's header and netlist. No figure is taken from
another bench or a file.

**Equations.** The filter's normal-mode response H(f) at a set of V_ctrl
values (the whole IP in HOLD, the held node tied through 1 MOhm, as in the
loop bench's .ac) gives the cutoff f_c(V_ctrl) and, from the odd harmonics
of an ideal square wave through H, the small-signal error e(V_ctrl) =
V_valley - V_peak/19 for a 1 V wave. A transient of bias_gen, sq_gen,
input_mux, the ladder and the tuning chain in tuning mode at the
small-signal lock V_1, with the integrator's output held at V_1, gives the
current that the integrator delivers there, and a DC run of the chain gives
its gain G from e to that current. The error that the integrator sees is
then

    e_seen(V) = A (e(V) - e(V_1)) + I(V_1)/G + e_mm,

with A the wave's step (twice its mean in the transient) and e_mm a draw
of the offsets. The loop locks where e_seen falls through zero above the
dead zone, whose edge is taken where the tangent to f_c at lock reaches
zero (the degeneration device's threshold, about 0.73 to 0.90 V in the runs
below). The difference between the transient's own e and A e(V_1) is the
ladder's large-signal term, wave shape and mode loading together, and
I/G minus the transient's e is the chain's systematic error; both are held
constant near lock. The slope S is de_seen/dV over the cutoff's
sensitivity. Settling is a sampled first-order loop: V_ctrl moves each
period by G S_V / (C f0) times the error read d periods earlier, with S_V
the error's slope in volts a volt, C the held node's capacitance from its
admittance at 100 kHz, and d = 0.82 T of detector reads plus the ladder's
group delay at f0 (1.70 to 1.86 periods). It starts at vpreset after 15.4
cycles of power-up and the 64-cycle preset, and is counted to the last exit
from 1% of its value at freeze. Drift is the held node's leakage at lock
(an operating point with the node tied through 1 Ohm, GMIN included) over
10 ms into C, through the sensitivity. The noise is the .noise of the
normal-mode filter at the small-signal lock from 1 kHz to the model's f_c,
an estimate. The Monte Carlo draws 2,000 fixed-seed pairs of offsets at e:
the chain's (followers, string and integrator from twelve copies at DC,
group V's detector cells from twelve valley and twelve peak cells in a
short transient, group P's taken as the same divided by 19) and the
ladder's output offset times 18/19. The ladder's output offset is sixteen
cells' offset currents, each driving the transimpedance from its state to
the output, measured with 1 uA into each state of a nominal ladder (2.0 to
3.9 kOhm at tt, band 4), summed over the 13 cells of netlist/ladder.spice
(case R2.1 of the design review, budget 3 mV). A draw fails outside +-5% or
when it locks below the dead zone's edge.

**Runs.** Each figure below is from `signoff sim signoff/filter.toml model
--corner C --at band=2,4 --at closed_loop=0` on commit affcbe8, and the
closed loop from the same command with closed_loop=1 at tt. The
agreement is the model's tuned cutoff less the loop deck's, in % of the
target. CPU is the ngspice time of one run, without the closed loop.

.. list-table::
   :header-rows: 1
   :widths: 18 12 12 12 12 12 12 10

   * - Corner, band
     - Cutoff, %
     - Settle, cycles
     - Drift, %
     - Noise, uV
     - Yield, %
     - Agreement, %
     - CPU, s
   * - tt, 2
     - -2.07
     - 80
     - 0.039
     - 369
     - 98.2
     - -1.61
     - 98
   * - tt, 4
     - -0.31
     - 80
     - 0.037
     - 331
     - 100
     - -0.54
     - 94
   * - ss_cold, 2
     - -1.63
     - 119
     - 0.034
     - 297
     - 98.1
     -
     - 101
   * - ss_cold, 4
     - +1.07
     - 92
     - 0.031
     - 276
     - 99.95
     -
     - 106
   * - ff_hot, 2
     - -2.55
     - 103
     - 0.104
     - 428
     - 96.65
     -
     - 88
   * - ff_hot, 4
     - -1.31
     - 87
     - 0.110
     - 377
     - 99.95
     -
     - 86

The stretch row model_yield (tt, 1.62 V, band 4) reads 100% (cutoff
+0.25%, 103 s of CPU). At tt the loop deck read -0.45% at band 2 and
+0.22% at band 4; with it a run took 694 and 661 s of CPU. At band 4 the
chain's systematic error is +0.14% at tt, +0.33% at ss_cold and -0.47% at
ff_hot, and at band 2 -1.13 to -2.10%, the largest term of the band-2
cutoff. The ladder's output offset is 3.6 to 3.9 mV at band 4 and 6.6 to
7.4 mV at band 2 (one sigma, against the 3 mV budget), the chain's 2.6 to
3.0 mV, and together they spread the cutoff by 0.84 to 1.49% (one sigma);
band 2 yields 96.65 to 98.2%, which no row judges. The loop's time
constant comes out at 5.0 to 6.9 periods at band 4 and 3.9 to 5.3 at band
2, against the plan's 3.5, because the wave's step reaches only 150 to 190
mV at band 4 (DR24), which lowers S, and G leaves out the detector cells'
own gain (98 uS at DC, against about 88 uS from the offset bench's two
segments). vpreset lands within 1% of the lock at tt, so the model's
settling there is the end of the preset.

At tt, band 2 the loop deck's V_ctrl rose 1.8 mV in the first millisecond
after the freeze and then fell slowly, so its drift read 0.43%, where the
held node's leakage gives the model 0.039%; at band 4 both read 0.04%. The
cause was not looked into. The band-2 agreement (-1.61%) is the nearer to
its 2% limit; the model's transient and responses stand on operating
points, while the loop tunes within 15 us of power-up, when the idle
segments' source nodes still creep (section 10), which is a likely part of
the difference that was not tested.

The planted fault (tests/faults/rstring_middle_unit_long.patch, the
string's middle unit drawn at l = 49.2 um) moves the model's cutoff at tt,
band 4 to -13.1% (`signoff sim` on a patched copy of commit affcbe8), so
model_cutoff fails.

Failures met while building the bench, each with its cause and fix:

1. **Ladder's operating point started from ideal states.** Initial
   conditions from the ideal ladder's periodic state on the ladder's nodes
   pulled its common mode to 0.2 to 0.4 V for the whole tuning-mode
   transient. Without them the ladder reaches its periodic state from its
   operating point within four periods, and the error changes by about
   0.3 mV (0.06%) over the last two.
2. **Test currents that were never off.** ngspice's pwl() in a B source
   extrapolates beyond its first and last points, so the test currents
   into the ladder's states flowed at the nominal step too, which read as
   a -31 mV output offset of the nominal ladder and transimpedances of 21
   to 33 kOhm. Each pwl() now has flat points at both ends.
3. **Floating stores at DC.** With the detector cells idle, their holds and
   offset stores float, so every operating point of a deck that held the
   chain fell back to gmin stepping (11 s for the gain run). The DC decks
   hold the cells in reset, where every node is defined (4.9 s). The
   filter's own decks keep the IP in HOLD, and `noopiter` skips the direct
   attempt that always failed there (8.7 s in place of 16.3 s for five
   responses).
4. **Mismatch copies too slow.** Eight ladders with mismatch took 82 s, 30
   of them in subcircuit expansion, and eight whole chains on their own
   output nodes in one transient 139 s. Sixteen single cells and the
   ladder's transimpedances replace the ladders, and chains at DC with
   detector cells alone in a short transient replace the chains.
5. **Coarse and fine responses side by side.** A coarse response (20
   points a decade) 3 mV from a fine one bent the interpolated slope: 178%
   a volt and a dead-zone edge at 0.54 V at tt, 1.62 V, band 4. Coarse
   points within 40 mV of the fine ones are now left out.
6. **Noise plot lost after saves.** A .noise run after save commands wrote
   no data, and its plot's name followed the number of earlier analyses.
   The .noise now runs first, before any save.
7. **Detector window past the end.** At band 2 the read window's end fell
   a rounding step after the transient's last point. The transient now
   runs two whole periods.
13 Dead-zone flag and the held V_ctrl against the supply
========================================================

**Dead-zone flag.** dz_det (cells/dz_det.spice) flags a V_ctrl in the dead
zone, and the sequencer restarts the preset when the flag is high in TUNE.
A copy of the pair's source (one finger of an input unit, lvt, gate on vcm,
at the pair's 0.32 uA/um) holds node src. Copies of gm_cell's five
degeneration devices stand between node x and src with their gates on the
held node, each switched at its drain by its segment enable, and PMOS legs
feed x 0.125 uA for each degeneration unit that the band enables. While the
replica can carry that current, x sits a few millivolts above src and the
comparator keeps dz low. Once V_ctrl falls so far that the replica's
saturation current is below the legs' current, x rises to vdd and dz goes
high. The trip therefore follows vcm, the corner, the temperature and the
band's own segment mix, at about 0.1 V of overdrive on the replica. Its
inputs are gates only, and the kit's models carry no gate current, so the
flag draws nothing from the held node. Nothing clamps the integrator's
output. The flag takes 9.0 to 12.2 uW.

The dz bench (benches/dz.sp) finds, with the ladder and bias_gen at
operating points, the lock V_ctrl with the capacitors at 0.8 (the lowest
lock of a corner), the flag's trip by bisection, and the cutoff at the trip
with the capacitors at 1.2 (the lowest cutoff there). Its rows hold the
trip at least 100 mV below the lower of vpreset and that lock (dz_margin),
because a flag that is high at the end of the preset would restart it for
ever, and the cutoff at the trip at 10% of the target or more
(dz_trip_cutoff), about three times the floor of 3 to 4% where the cell's
gm meets its output conductance. The runs (`signoff sim signoff/filter.toml
dz`, commit 6bdb5bc) are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - Corner, band
     - Trip, V
     - Lock at 0.8, V
     - vpreset, V
     - Margin, mV
     - Cutoff at trip, %
   * - tt, 0 / 4
     - 0.929 / 0.933
     - 1.141 / 1.155
     - 1.176
     - 212 / 222
     - 21.4 / 22.3
   * - ss_cold, 0 / 4
     - 0.840 / 0.838
     - 1.064 / 1.063
     - 1.054
     - 213 / 216
     - 20.2 / 20.3
   * - ff_hot, 0 / 4
     - 1.027 / 1.029
     - 1.252 / 1.277
     - 1.326
     - 225 / 248
     - 24.7 / 25.3

The first legs gave 0.25 uA a unit. The trip then sat at 19.5 to 37.8% of
the target cutoff, and at ff, 1.98 V, 0 C, band 2 only 124 mV below the lock
(dz bench at the crossings of benches/sweeps/crossings.toml, working tree
before commit 2210be0). Halving the unit current lowered the trip by 22 to
37 mV: 145 mV of margin there, and 15.5% of the target at the trip at ss,
1.62 V, 85 C, band 2, where vpreset lies 115 mV under the lock at 0.8. The
copy's sink is sized for band 4, so in band 0 the finger carries 2 uA more
and the trip moves down by 4 mV at tt.

**Held V_ctrl against the supply.** The hold capacitor returned to vss, so
a supply step after the freeze moved the degeneration device's source and
not its gate. In a development deck of the ladder and bias_gen at the
normal-mode lock, a 1% supply step with V_ctrl fixed moved the cutoff by
2.0 to 2.4% the other way at the three corners. The pair's source moved
0.41 to 0.43 V for each volt of vdd, and the cutoff held for a V_ctrl that
moved 0.45 to 0.49 V, the difference being the degeneration device's body
effect. vhold's
40 pF now returns to its new port ret, which src_ref (cells/src_ref.spice)
drives: four input units (lvt, gate on vcm) at the pair's density, 27 uA,
as a follower of about 2 kOhm. The hold_supply bench
(benches/hold_supply.sp) holds the filter in reset (HOLD, normal mode),
releases the held node at the normal-mode lock, steps vdd by +1% and then
to -1%, and reads the cutoff from .ac runs tied to the V_ctrl after each
step. Its runs (commit 6bdb5bc) read -0.19 and -0.18%/% at tt, -0.24 and
-0.12%/% at ss_cold and -0.09 and -0.08%/% at ff_hot (limit +-0.5%/%), with
V_ctrl following vdd at 0.426 to 0.433. The remainder is the body effect,
which a unity copy of the source does not follow.

The follower's resistance sits in series with the hold capacitor while the
loop tunes. Development runs of the loop at tt, band 4 with an ideal
resistor there (1 Ohm, 1 kOhm and 2.5 kOhm, tuning only) settled in 59, 67
and 74 cycles and stayed stable. With src_ref in place, the loop bench at
tt, band 4 (commit 6bdb5bc) gave the following: tuned cutoff +0.44% (+0.22%
in the CI run of commit a1cecec), settling 76 cycles (59), V_ctrl ripple
over the last 16 periods 0.18% (limit 0.5), drift 0.022%, ripple 0.51 to
0.54 dB, tuning-mode error +0.33%, HD3 -46.2 dBc, noise 324 uV (325) and
power 7.751 mW (7.69), so the flag and src_ref take 0.061 mW. The vhold
bench at ff_hot (commit 6bdb5bc) reads 0.88 pA of hold leakage, as before,
because the flag adds only gates to the held node.

Two costs of the follower were met. First, it sinks only its 27 uA, so the
charge that a rising V_ctrl pushes through the capacitor pulls src up
until the capacitor has charged at about 0.7 V/us. In the acquisition
bench's first version the held node was pushed to vdd - 0.35 V for 6 clock
cycles and fell back to 1.18 V at ss_cold as src recovered; the push now
lasts 20 cycles. The preset's return from the bottom of the dead zone at tt
took about 1.5 us of the 1.8 us preset for the same reason, since V_ctrl stays
at vpreset less the preset path's drop while the capacitor charges (a
development run with src_ref's output and vpreset saved). Second, the
V_ctrl held after the freeze sits 0.9 to 2.1 mV (0.2 to 0.5% of cutoff)
above its mean over the last tuning periods (acquisition runs below), and rises by 0.6 mV during the first
300 ns of HOLD. In the same development run vcm sat 0.1 to 1.5 mV below
its HOLD level during tuning, and src_ref follows vcm; that vcm's return
after the freeze is the cause is likely, but was not shown.

**Acquisition bench.** benches/acquisition.sp starts from the operating
point in band 0, releases reset and changes the band to 4 with the clock
running. 80 clock cycles into that tuning phase a bench conductance of
1 mS pulls the held node to 0.5 V, below the 0.66 V of the Monte Carlo's
false lock, for 12 cycles; the flag restarts the preset. 80 cycles into the
next tuning phase it pushes the held node to vdd - 0.35 V for 20 cycles,
and the loop settles before the freeze. The first two cutoffs are read at
V_ctrl's mean over the 8 tuning periods before the next event, the last at
the value held 200 ns after the freeze, each from a normal-mode .ac with
the held node tied there (benches/acquisition_post.py, with
benches/measure.py's cutoff). The runs (`signoff sim signoff/filter.toml
acquisition --at band=4`, commit 6bdb5bc) are given in the following
table.

.. list-table::
   :header-rows: 1
   :widths: 16 16 16 16 18 18

   * - Corner
     - Band change, %
     - Dead-zone start, %
     - Top start, %
     - Held-node current, % of 20 uA
     - Least V_ctrl in the pull, V
   * - tt
     - +0.12
     - +0.13
     - +0.43
     - 2.8e-6
     - 0.566
   * - ss_cold
     - +1.94
     - +2.03
     - +2.20
     - 2.9e-6
     - 0.565
   * - ff_hot
     - -1.15
     - -1.10
     - -0.66
     - 8.4e-6
     - 0.564

Each run restarted the preset exactly once after the pull. V_ctrl came
within 0.2% of its final value 8 to 60 cycles after the band change's
preset, 16 to 52 after the flag's preset, and 79 to 109 cycles after the
push ended (of 79, 79 and 156 available). A run takes 26,000 to 28,100
timepoints. At tt it took 577 core-seconds while the loop bench at tt,
band 4 took 468 beside it on the same machine, 1.23 times the loop's cost;
with three runs at once the same deck took 777 to 800 core-seconds.

**Planted fault.** tests/faults/dz_replica_on_vss.patch returns the
replica's sources to vss, as a clamp would be referred, so the flag trips
at a fixed 0.49 V. At tt the dz bench read 3.2% of the target at the trip
at band 4 and 9.8% at band 0, against 10% (dz_trip_cutoff). A first
candidate, the replica drawn in standard-threshold devices, raised the trip
by 127 mV and left 95.6 mV of margin at tt, band 4, too near the 100 mV
bound to be a dependable catch.

**Not run.** `make montecarlo` was not rerun with the flag, so whether the
false lock of sample 16 is now caught is not shown by a closed-loop run.
The acquisition, dz and hold_supply benches were not run at the crossings,
except the dz bench at three of them with the first legs. The loop bench
was run at tt, band 4 only.

14 Tail line, start-up and the tuning wave
==========================================

**Design.** Every tail of gm_cell now has its gate on vbt in every band, and
each segment's tails return to vss through an NMOS switch on its seg_en (3 um
a unit, about 5 mV at ss_cold). Segment 0 has one too, on seg_en0, which
band_dec holds high, so that every tail sees the same drop. XB4, XCT0 and XCB
return through XBS at the switches' current density, so the tails, the CMFB
tail and its bleed keep the currents they had. vbt thus carries all of its
9 pF in every band, and a band change leaves its load as it was. Three small
devices charge the line: XU gives kb about 0.5 uA from pb, XK takes twice that
at the line's own level, and while the line is more than about 40 mV low, kb
stays high and the follower XF charges vbt at some 40 uA. At the line's level
kb sits near vss and XF is off, so the booster costs XU's current alone. XH
(gate kb) holds vcmfb low while the line charges, at power-up and after a
band change, so that the loads are on and every node of the ladder comes to
vcm from above.

bias_gen now buffers the square wave's levels and vcm. The divider's taps
rhi, rcm and rlo drive three two-stage amplifiers (NMOS pairs for vhi and
vcm, a PMOS pair for vlo, each degenerated by 60 kOhm of poly for slew into
its 4 pF Miller capacitor) whose output stages carry 10 uA. vhi only sources
and vlo only sinks, because the ladder's input draws its charge from vhi at
each rising edge and while sq is high and returns it to vcm, and the
negative leg does the opposite. A 10 pF capacitor across the levels takes
each edge's charge from both at once, beside the 5 pF that each has to vss.
With the taps driving gates only, the divider draws 17 uA in place of 34 uA.

The loop bench prints two more figures, with a project row for each at bands
2 and 4 at every corner in the locked rows' own runs. cm_excursion_mv is the
output common mode's largest distance from vcm between the end of the last
preset and the freeze (row cm_excursion, +-50 mV). wave_high_error_pct is the
mean of fp - fn over the second half of each high half period of sq in the
last eight tuning periods, against vdd/9, the divider's vcm +- vdd/18 (row
wave_high_error, +-2%). The offset bench now refers its offsets through the
slope of the loop's own wave, the ideal ladder's 6.223 mV/% scaled by the
peak that it reads on its real output node at lock (against the ideal
253.34 mV for the 200 mV step) and by vdd/9 over 200 mV.

**Start-up swing not ended by a fast tail line (DR23).** With the booster
alone, vbt was up 0.5 us after power-up at ss_cold, band 4, but in a
development loop run the output common mode still swung by up to 0.5 V until
2.3 us, and a development deck of the bare ladder (bias_gen and the ladder,
V_ctrl fixed at 1.05 V) rang until 2.6 us whether V_ctrl was ramped in 100 ns
or over 2 us. Saving the cells' nodes showed the cause: when the tails came
on while vcmfb was still high, every node fell to about 0.2 V, and a cell
whose inputs lie more than about 0.2 V below vcm at ss_cold has its tails in
triode, so it stops pulling its output down and its loads lift it. Through
the gyrators' loops this starved the cells in turn, and the common-mode loops,
slewing, sustained a relaxation near 3 MHz. vcm came up slowly as well
(0.35 V at 0.2 us), because the input cells' gates drew up to 38 uA from it
through the swing, but with vcm forced the ladder still rang until 2.5 us. Twice the CMFB's currents made the ringing last
beyond 5 us, and a 330 fF capacitor from the load's common node nrl to vcmfb,
which couples only the common mode, changed nothing. Twice the Miller
capacitors ended it at 1.8 us but add 165 fF to each output, which the node
capacitors do not have to spare. With XH the nodes come from above, where no
tail starves: the bare ladder settled within 20 mV of vcm by about 1.7 us
at ss_cold, band 4, and by 1.6 us at tt, bands 2 and 4.

**Tuning wave sagging under the ladder's charge (DR24).** In a development
deck of bias_gen, sq_gen, input_mux and the ladder at ss_cold, band 4, with
V_ctrl at the lock, the unbuffered levels gave fp - fn of 156 mV in the
settled half of the high half period against 180 mV. Current probes on the
levels showed what the ladder's input takes each period: 105 fC from vhi at
the rising edge and 70 fC more while sq is high, and 160 plus 50 fC into
vlo, so each level carries about 3 uA of mean current and the charge arrives
at each edge. A buffer that holds the mean of vhi at the tap leaves the high half period
below that mean, because the level drops at each edge and the amplifier, far
slower than the wave, restores it over the whole period, so the capacitors
set the error. With 5 pF to vss and 5 pF across the levels the settled level
read -2.4% in the deck above, and 10 pF across brought it to the -1.3% of the
loop runs below. The first amplifiers failed in three ways. Undegenerated
pairs with 3 pF Miller capacitors left the levels 80 mV off 0.8 us after
power-up and still 2 mV off at 3 us. A PMOS pair of W = 2, L = 8 um for vlo
left its tail too little headroom at ss_cold, and vlo was still 2.6 mV off
at 4.9 us. The vhi amplifier's mirror diode (W = 1, L = 2 um) sat 0.22 V
below the gate of an output device of W = 16, L = 0.5 um, which left 3.8 mV
of systematic offset (an operating point of bias_gen alone at ss_cold); an
output device of W = 8, L = 1 um brought it to 0.7 mV.

**vcm moved by the legs' unequal charge.** With vhi and vlo buffered and
vcm still a divider tap, the legs' charge no longer balanced through the
divider: at tt, band 4 the legs took some 0.7 uA more from vcm than they
returned, and vcm sat 9.7 mV low in tuning with a 34 uA divider and 17 mV low
with 17 uA, while it read vdd/2 in normal mode. The cells' common-mode loops
follow vcm, so the tuning mode saw a lower common mode than the normal mode.
In development loop runs at tt, band 4 the tuning-mode error read -1.87% and
-3.71% and the tuned cutoff -1.79% and -3.61% (+0.22% in the sign-off run of
commit a1cecec), and at ss_cold, band 4 the 17 uA divider settled in 245
cycles. vcm now comes from a third amplifier, a copy of the high level's, on
the middle tap, and the figures below return to those of the sign-off run.

**Hold droop at ff_hot, band 2.** The drift row holds (0.77% against 1%),
but it read 0.12 to 0.32% at ff_hot in the sign-off run of commit a1cecec.
Development runs of the loop at ff_hot, band 2 with V_ctrl saved, on the
levels' buffers without the vcm buffer, showed V_ctrl falling 3.7 mV in the
10 ms hold, against 1.5 mV with the cell of commit 26c8d3a. Both lose the
same 0.8 mV from 1 to 10 ms, and the difference arrives in the first 0.3 ms,
while the idle segments' source nodes still creep up (by 38 mV, against 13 mV
on the old cell). Parking the idle tails' sources at vbt or at vdd less a
threshold read 3.8 and 3.7 mV and was not kept. The cause is not found.

**Slower settling with the static four-times line.** That change was not
repeated. The booster draws its current only while the line charges, and on
the new cell the loop at tt, band 2 settles in 49 cycles with V_ctrl within
0.4% of its final value from the end of the preset on. Why the static line
slowed that case was not analysed.

**Band change.** A development loop run at ss_cold on the circuits of commit
ce1d05b (625 core-seconds) started in band 0 and raised band2 at 3.0 us with
the clock running. vbt fell to 0.50 V and was back at 0.63 V by 3.5 us, the
outputs went up to 0.8 V above vcm under XH and came back within 24 mV of it
by 4.5 us, before the restarted preset ended at 4.89 us, and V_ctrl settled
to 1.086 V by about 8 us and held there until the freeze at 12.1 us.

**Runs.** The following table gives the loop bench on the circuits of commit
793f779 (`signoff sim signoff/filter.toml loop`, each corner at its own
temperature and supply, capacitors at 1.0), with the core-seconds of each
run.

.. list-table::
   :header-rows: 1
   :widths: 16 9 9 9 9 10 10 10 9 9

   * - Corner, band
     - Cutoff, %
     - Settle, cycles
     - Ripple, dB
     - HD3, dBc
     - cm_excursion, mV
     - wave_high_error, %
     - Tuning-mode error, %
     - Drift, %
     - Core-s
   * - ss_cold, 4
     - +2.49
     - 71
     - 0.756
     - -46.2
     - -16.9
     - -1.34
     - +2.03
     - 0.077
     - 430
   * - ss_cold, 2
     - -1.35
     - 131
     - 0.836
     - -60.8
     - -13.3
     - +0.15
     - +0.31
     - 0.57
     - 298
   * - tt, 4
     - +0.57
     - 101
     - 0.535
     - -43.9
     - -15.7
     - -0.49
     - +0.66
     - 0.15
     - 455
   * - tt, 2
     - -1.48
     - 96
     - 0.867
     - -48.4
     - -9.4
     - +0.26
     - +0.24
     - 0.62
     - 472
   * - ff_hot, 4
     - -0.51
     - 95
     - 0.754
     - -42.2
     - -31.4
     - -0.35
     - +0.14
     - 0.28
     - 320
   * - ff_hot, 2
     - -1.80
     - 114
     - 0.827
     - -46.0
     - -22.9
     - +0.18
     - +1.05
     - 0.77
     - 355

Power at tt, band 4 is 7.743 mW, against 7.69 mW in the sign-off run of
commit a1cecec: the three buffers draw 39 uA, the boosters 6.8 uA in all, and
the divider 17 uA less than before. At ss_cold, band 4 the same bench on the
cells of commit 26c8d3a had read a common mode from 406 mV below to 214 mV
above vcm after the preset, a differential peak of 179 mV at lock and a
tuned cutoff of +2.13% (development run of the same bench). The ripple at band 2 (0.83 to 0.87 dB) and the
tuning-mode error at ss_cold, band 4 (+2.03%) stay in signoff/pending with
their rows.

The gm bench on the extraction of commit 72ad714 at the three corners,
bands 0 and 4 (six runs, 87 core-seconds in all) read a CMFB margin of 49.7
to 80.3 degrees, an output conductance of 0.099 to 1.78 uS and a common-mode
offset of -12.6 to +2.1 mV, as before, and 170 mV across the tails at
ss_cold, band 4 with each leg 130 mV low. `signoff run
signoff/gm_cell.toml` ended in SIGNOFF PASS on that drawing (CMFB margin
49.7 degrees at worst, 1073 fF of wiring, 181.5 by 77.3 um). The offset
bench at ss_cold without mismatch (`--samples 0`, commit ce1d05b) read a
slope of 5.356 mV/% at band 4 and 5.191 mV/% at band 2 (56 and 48
core-seconds), so its cutoff figures grow by 16 and 20% against the fixed
6.223 mV/%; the 30-sample row was not rerun.

The start-up bench on the circuits of commit 793f779 at the three corners,
bands 0 and 4 (12 values, 54 core-seconds) read 0 to 1.69 us against the
5 us limit (0 to 2.23 us before), and the ladder bench at ss_cold, band 4
with the wave at 1.0 (88 core-seconds) read a ratio change of 3.73%, within
the figures that ladder_swing already lists in signoff/pending.

15 Integration, the held value after the freeze and the run's cost
===================================================================

The dead-zone flag, the source-referred hold, the source-switched tail line,
the buffered wave, the loop model and the sequencer's testbench and flow were
first signed off together in a fresh clone of commit 19bd043 (`.ci/run` on 8
cores). Its spec check met model_agreement (0.05% at band 2, 1.51% at band
4), every tuned_cutoff, cutoff_mismatch (|mean| + 3 sigma 2.24%), settle (197
cycles at most), hd3, power (7.80 mW), startup and every new row, and it
showed the failures below.

1. **A held value read on its return's transient.** drift read 2.23% at
   ff_hot, band 4 and tuning_mode_error_typ 2.47% at tt, band 4. Both compare
   normal-mode responses with the held node tied to the V_ctrl read 200 ns
   after the freeze, and in those runs V_ctrl (against ground) rose by 5 to
   10 mV over the first 200 ns after the freeze and came back within about
   1 us, because the hold capacitor's return, src_ref, follows vcm as the
   mode changes. The charge on the capacitor fixes V_ctrl against its return,
   not against ground. The loop bench now takes the held value as V_ctrl
   less the return at that instant plus the return's settled level at the end
   of the run, which is the level that the operating point gives it. In
   development runs of the loop bench on the working tree before commit
   7df5e3c (band 4 still tuning 256 cycles) drift read 0.005% at tt and
   0.072% at ff_hot, and the tuning-mode error 0.57% and 0.06%. The
   acquisition bench reads its top-start lock as the mean over the last eight
   tuning periods before the freeze, like its other two events, because its
   run ends 400 ns after the freeze.
2. **A planted fault that crashed the bench.** rstring_middle_unit_long was
   not caught, because at tt, band 2 the model found no lock in the usable
   range and the bench exited with an error, which is no catch. A loop with no
   lock now ends, in the model, at the end of the range that its error drives
   V_ctrl to, and the bench prints the cutoff there.
3. **A signed agreement.** The model bench printed the model's cutoff less the
   loop's as model.agreement_pct, which the locked row bounds from above only.
   It now prints the size of the difference, and the signed one beside it
   (model.model_minus_loop_pct).

**Cost.** The spec check of that run took 3,426 s of wall time and 22,041 s
user plus 159 s system CPU on 8 cores, against 15,000 core-seconds. From the
run folders' times its runs split as follows: 27 loop runs 12,745 s, 60
offset samples 2,469 s, nine model runs 2,325 s (the two with the closed loop
1,240 s), three acquisition runs 1,776 s, the ladder bench 722 s, the tuning
bench 454 s, and the other benches 840 s. Three changes shorten the closed
loops, and every row keeps its runs.

- The tuning phase at band 2 is 384 clock cycles (48 periods) in place of 512.
  At tt, band 2 on the circuits of commit 26c8d3a, the loop bench took 16,131
  timepoints in place of 20,351, settled in 56 cycles and tuned to -0.01%
  (-0.45% with 512 cycles).
- The tuning phase at band 4 is 192 clock cycles (96 periods) in place of 256.
  At tt, band 4 on the circuits of commit 19bd043 with the held-value
  correction above, it took 16,016 timepoints in place of 19,695, and the
  tuned cutoff moved from +0.61% to +0.63%. The slowest settling in CI at
  band 4 had been 140 cycles (ss_cold, capacitors at 1.2) and at the slow,
  hot crossing 168 cycles, and the freeze now falls about 267 cycles after the
  supply reaches 90%.
- The closed-loop decks (loop and acquisition) run at reltol 2e-3. In the
  same pair of runs it took 13,818 timepoints in place of 16,016 and moved the
  held V_ctrl by 0.6 mV, the tuned cutoff from +0.63% to +0.80% and HD3 from
  -43.87 to -43.26 dBc. The time-step check of section 9 had moved V_ctrl by
  the same 0.6 mV.
- The offset bench settles for four periods in place of eight before its
  first reading, so a sample runs ten periods in place of fourteen. On two
  fixed-seed samples at ss_cold, band 4 (development runs) the chain's
  cutoff error read +0.352% and +0.444% against +0.357% and +0.438% with
  fourteen periods.

16 Monte Carlo run with the dead-zone flag
==========================================

`make montecarlo` ran the closed loop at ss_cold, band 4 (1.62 V, 0 C,
capacitors at 1.0) with 30 fixed-seed mismatch samples of every block, the
ladder included, on the circuits of commit 7df5e3c with the tuning phase at
192 cycles and reltol 2e-3. Every sample locked: the tuned cutoff ran from
+0.47% to +3.41% (mean +2.09%, sigma 0.86%, |mean| + 3 sigma 4.67% against
the specification's 5%), the held V_ctrl from 1.092 to 1.128 V, settling
from 128 to 157 clock cycles, and the output common mode stayed within 28 mV
of vcm after the preset. Sample 16, which had locked at 0.66 V on the
circuits of commit 1d4ba41, tuned to +1.00%. The nominal run read +2.53%. The
samples' figures are given in the following table (cutoff error in %, held
V_ctrl in V, settling in clock cycles, largest common-mode distance from vcm
after the preset in mV).

.. list-table::
   :header-rows: 1
   :widths: 10 22 22 22 24

   * - Sample
     - Cutoff, %
     - V_ctrl, V
     - Settle, cycles
     - Common mode, mV
   * - nominal
     - +2.53
     - 1.1031
     - 125
     - -16.7
   * - 1
     - +2.78
     - 1.1228
     - 129
     - +16.0
   * - 2
     - +2.91
     - 1.1185
     - 140
     - -12.0
   * - 3
     - +2.72
     - 1.1039
     - 137
     - -17.7
   * - 4
     - +1.69
     - 1.1005
     - 153
     - -13.2
   * - 5
     - +2.40
     - 1.1283
     - 156
     - -10.5
   * - 6
     - +2.29
     - 1.0983
     - 145
     - +17.4
   * - 7
     - +1.61
     - 1.1235
     - 146
     - -14.8
   * - 8
     - +0.83
     - 1.1076
     - 145
     - -20.2
   * - 9
     - +0.59
     - 1.0984
     - 137
     - -11.0
   * - 10
     - +2.62
     - 1.0968
     - 147
     - +16.9
   * - 11
     - +2.08
     - 1.1134
     - 148
     - +9.7
   * - 12
     - +3.41
     - 1.1138
     - 129
     - -16.3
   * - 13
     - +2.75
     - 1.1083
     - 149
     - +23.8
   * - 14
     - +0.47
     - 1.1143
     - 134
     - -17.3
   * - 15
     - +3.33
     - 1.1139
     - 157
     - -27.8
   * - 16
     - +1.00
     - 1.0919
     - 141
     - +19.4
   * - 17
     - +2.04
     - 1.0968
     - 139
     - -21.3
   * - 18
     - +1.17
     - 1.1154
     - 144
     - -12.4
   * - 19
     - +2.13
     - 1.1157
     - 141
     - +18.5
   * - 20
     - +3.36
     - 1.1114
     - 128
     - +17.9
   * - 21
     - +0.49
     - 1.1149
     - 132
     - -24.1
   * - 22
     - +2.02
     - 1.1028
     - 135
     - -14.4
   * - 23
     - +2.88
     - 1.1175
     - 130
     - -19.7
   * - 24
     - +1.67
     - 1.1030
     - 139
     - +19.2
   * - 25
     - +2.09
     - 1.0996
     - 137
     - -25.4
   * - 26
     - +2.89
     - 1.1166
     - 145
     - -14.6
   * - 27
     - +2.66
     - 1.0982
     - 129
     - -10.3
   * - 28
     - +2.67
     - 1.1075
     - 145
     - +17.4
   * - 29
     - +1.75
     - 1.0973
     - 151
     - +16.3
   * - 30
     - +1.32
     - 1.1061
     - 141
     - +14.3

17 Second integration run
=========================

A fresh clone of commit cc22cce (`.ci/run` on 8 cores) took 2,572 s of wall
time and 16,841 s user plus 139 s system CPU for the spec check, against
22,200 s for commit 19bd043. drift (0.07% at ff_hot, band 4) and
tuning_mode_error_typ now held, and every sample of the model's fault left
model_cutoff's range (-95.6 to -12.8%). Two failures were new.

1. **HD3 corrupted by reltol.** hd3 read -37.90 dBc at ff_hot, band 4
   (-42.19 in the run of commit 19bd043), hd3_fast_hot_low -38.82 (-45.85)
   and ss_cold -50.62 (-45.73), while the held V_ctrl of each run lay within
   1 mV of the earlier one. A development run of the loop bench at ff_hot,
   band 4 on the same commit with reltol back at 1e-3 read -42.23 dBc. The
   third harmonic of the 150 mVpp test tone is about 1 mV, at the size of
   the convergence tolerance of 2e-3 on a node near 1 V. The loop deck runs
   at reltol 1e-3 again; the acquisition deck, which reads no distortion,
   keeps 2e-3. A try that stopped the transient after the freeze, set
   reltol to 1e-3 and resumed did not serve: the option kept its value on
   resume, and the stop condition held again at once.
2. **A planted fault that no longer applied.** The patch band2_tune_short
   carried the tuning table's old last line as context and failed to apply
   after band 4's length changed, which the sign-off reports as an error of
   the fault, not a catch. It is rebuilt on the present table, and on a
   patched copy the sequencer's testbench counts 300 mismatches.

18 Reference input starved at ss_cold
=====================================

Every bench that fed ibias used an ideal 10 uA source, which is free to
raise the pin above the supply. bias_gen's series device XP (nfet_01v8,
W = 2, L = 0.15 um, gate on vdd) needed the pin at 2.73 V to pass 10 uA at
ss, 1.62 V, 0 C, where vbn sits at 0.78 V and the device's threshold is
raised by its source voltage. The benches now take the reference from a
PMOS mirror on vdd (benches/ref_source.spice, two pfet_01v8 of W = 32,
L = 4 um, the diode fed 10 uA, so the copy stays within 0.4% of 10 uA for
a pin at 0.7 to 0.9 V at 1.62 V), and the bias bench holds the pin's current within 1% of 10 uA
and its headroom above 0.5 V at each corner with the temperature at 0, 27
and 85 C and the supply at 1.62, 1.8 and 1.98 V (rows ref_current and
ref_headroom, 27 runs a corner). The loop bench's reference ramps with the
supply and has a DC value of 10 uA for its operating point and .ac.

**The fault from the real source.** On the circuits of commit 8b7d589 the
bias bench read -26.5% at ss_cold (7.35 uA, the pin at 1.53 V) and -0.93%
at tt, 0 C, 1.62 V. Development loop runs at ss_cold with the mirror read,
at band 4, 2.39 to 2.43 dB of ripple, a tuned cutoff of +4.29%, a
tuning-mode error of +3.82% and 182 settling cycles, and at band 2, 366
settling cycles and 1.73% of V_ctrl ripple.

**XP is needed at low supply.** With XP removed and the pin on the diode,
the start-up bench at ss_cold, band 4 read 5.91 us on the 100 us ramp
against 5 us (6.32 us with the ideal source, 0 with the old XP). Runs of
the same deck with the supply held at one level after a 100 ns ramp showed
the cause: with the full bias at 1.40 V the ladder's common modes swung
between 0.33 and 0.75 V with a period of about 630 ns and no differential
part, while from 1.45 V up they settled. On the slow ramp the cycle, once
started, lasted until vdd reached about 1.57 V. The old XP, fed from the
ideal source, had held vbn 40 to 90 mV low through that part of the ramp.
XP became an nfet_01v8_lvt of W = 6, L = 0.15 um (section 19 gives its
present size). In a development sweep of the device with the mirror at ss, 0 C it drops 13 mV at 1.62 V, passes
9.6 uA at 1.50 V and 4.6 uA at 1.40 V, and at tt and ff, 0 C it passes
the full current from 1.45 and 1.40 V. Widths of 4 and 6 um both brought the slow
ramp at ss_cold, band 4 to 0 us. The pin then sat at 0.72 to 0.80 V, and
the bias bench read -0.30 to +0.07% and at least 0.82 V of headroom, at
the three corners and at the crossings of temperature and supply (`signoff
sim`, also at the crossing corners of benches/sweeps/crossings.toml, where
the passives do not reach the pin).

**Settling at ss_cold, band 2.** With the new XP and the real source the
loop at ss_cold read 213 cycles at band 2 (limit 200) and 139 at band 4,
against 197 at band 2 on commit 8b7d589 with the ideal source. Decks that
stopped the same run at 8 us and saved the bias lines read the V_ctrl
waveform of the full runs within 1 cycle of settling. From the real source
vbn reaches 0.53 V at 0.3 us, against 0.75 V from the ideal source, which
had charged it from the start of the ramp. vcm, vhi and vlo rise to 1.57,
1.56 and 1.36 V at power-up, because the output stages conduct before
their amplifiers are biased, and slew back over 2.5 to 4 us, so vpreset
comes down late and the preset ends before V_ctrl reaches it. V_ctrl then
falls from -2.3% to -6.8% of its final value in the first 30 cycles of
TUNE and returns with a time constant of about 50 cycles. Two attempts on
the levels' buffers were not kept: in the stopped decks three times the
output stages' sink current read 236 cycles, and that with twice the first
stages' tails 211.
The levels then settled by 2.2 us, but V_ctrl went to the preset, which
lay 52 mV (4.7%) below the lock, and returned from there.

The preset error is the lever. vpreset follows the device corners but not
the lock's own spread: in the loop runs it lay 48 to 52 mV under the lock at
ss_cold, where the loop is slowest, and 21 to 36 mV over it at ff_hot, where
it is fastest. The dz bench put vpreset at 1.054, 1.072, 1.091 and 1.113 V at
ss_cold for 16, 17, 18 and 19 uA into the tracking diode XD (1.177, 1.197,
1.219 and 1.245 V at tt, 1.329, 1.353, 1.380 and 1.415 V at ff_hot). A
stopped deck at ss_cold, band 2 read 165 cycles with 19 uA.

With 18 uA the loop bench (`signoff sim`, each corner at its own
temperature and supply, capacitors at 1.0) read 188 cycles at ss_cold, band
2, 127 at band 4, 108 and 103 at tt and 144 and 103 at ff_hot, with the
tuned cutoff, ripple and held V_ctrl as before. The CI run of that commit
(b622ef2) then failed loop_stability_typ at tt, band 0 (0.535% against
0.5%). There vpreset lay 56 mV over the lock, and V_ctrl, which starts 5.7%
high after the preset, was still settling through the last 16 tuning
periods (from +0.24% at cycle 320 to -0.33% at 440, with the freeze at
843). Loop runs at 17 and 17.5 uA read 0.384% and 0.417% at tt, band 0
(0.358% and 0.364% at band 1), and 198 and 191 cycles at ss_cold, band 2.
XC now gives 17.5 uA, which puts vpreset 21 to 23 mV under the lock at
ss_cold and 59 to 73 mV over it at ff_hot. The two rows now leave 9 cycles
and 0.08% of margin, so a further gain at ss_cold needs a faster loop there
or a preset that tracks the capacitors, not a larger shift.

The start-up, ladder and dz benches at the three corners read as before
with 18 uA (start-up 0 to 1.79 us, dz margin 212.5 to 248.1 mV). The
start-up bench at the five crossing corners, run with 16 uA, which it does
not use, read 0 to 4.68 us, the most at ff, 1.62 V, 85 C, band 4.

**Sign-off run.** A fresh clone of commit 4178868 (`.ci/run` on 8 cores)
ended in SIGNOFF OPEN for signoff/filter.toml and SIGNOFF PASS for
signoff/gm_cell.toml. settle read 100 to 191 cycles (191 at ss_cold, band 2,
131 at band 4), loop_stability_typ 0.23 to 0.42%, the tuned cutoff -3.66 to
+0.64% at tt over the five bands and -1.94 to +3.03% at bands 2 and 4 over
the corners and capacitors, and ripple 0.49 to 0.77 dB at band 4 and 0.81
to 0.87 dB at band 2, which stays in signoff/pending. ref_current read
-0.30 to +0.07% and ref_headroom 0.82 to 1.26 V, with the pin at 0.72 to
0.80 V. The rows that failed are those that signoff/pending lists.
tuning_mode_error now misses at ss_cold, band 4 with the capacitors at 1.2
alone (+2.53%), and settle_slow_hot reads 344 cycles at band 2.

The spec check took 3,668 s of wall time and 23,684 s user plus 172 s
system CPU, and CI 3,814 s in all (signoff/gm_cell.toml 106 s). The run of
commit b622ef2 had taken 4,417 s and 28,422 s. The 27 loop runs of commit
4178868 took about 510 s each with eight at once, against 320 to 390 s for
the same deck in the development runs above with at most six, at the same
timepoint counts. The bias bench's 27 runs take about 6 s in all. At
23,857 CPU-seconds a 2-core machine would need more than three hours for
the spec check alone, against the 120 minutes allowed for the whole of CI,
so that limit is not met. The ci_budget entry of signoff/pending carries
these figures.

19 Start-up with V_ctrl left on the hold capacitor
===================================================

The start-up bench drove V_ctrl from an ideal source that ramped with the
supply to 1.07 V and left the hold out. It now runs the whole IP
(frisk_gyrator, the extracted gm_cell in every ladder position) with rst_n
low and the clock stopped, band set by its pins through 1 kOhm, the inputs
at vdd/2 through 100 Ohm a leg, 0.2 pF on each output and ibias from the
bench mirror, so V_ctrl powers up as the IP leaves it. Development runs are
`signoff sim signoff/filter.toml startup` at the corner named, on the
circuits of commit 4499227 unless a change is named.

**The fault.** The bench read 8.82 us (100 ns ramp) and 6.29 us (100 us
ramp) at ff_hot, band 4, and 1.32 and 19.99 us at ff, 1.62 V, 85 C, band 4,
against 5 us. Band 0 there, tt and ss_cold read 2.10 us at most. Decks that
saved the bias lines showed two causes.

* V_ctrl in the dead zone. In reset V_ctrl sits on the hold capacitor at
  its return, 0.48 V at ff_hot and 0.33 V at ff, 1.62 V, 85 C, where the
  cells have almost no transconductance. At ff_hot the common mode settled
  by 1.7 us after the fast ramp, but the nodes' differential then wandered
  by 5 to 6 mV at about 270 kHz and had not decayed at 10 us. On the slow
  ramp at 1.62 V the common mode fell into a cycle from 72 us (vdd 1.17 V),
  and from 85 us a differential oscillation grew to +-0.84 V, which was
  still running at 110 us. A copy of the decks with the sequencer's preset
  control forced high, so V_ctrl followed vpreset, read 1.66 and 0 us at
  ff_hot, band 4, 1.72 and 0 us at ss_cold, band 4 and 2.08 and 0 us at
  band 0, but still 6.42 us on the slow ramp at ff, 1.62 V, 85 C.
* The bias at low supply. In that last run the common mode, with no
  differential part, cycled from 72 us (1.17 V) to 96.4 us (1.56 V). Decks
  of bias_gen and the ladder alone at ff, 85 C, with V_ctrl at 0.72 vdd
  and the supply held after a 100 ns ramp, mapped where the ladder cycles.
  With XP shorted (the full 10 uA) the common mode swung by 0.9 to 1.0 V at
  1.1, 1.2 and 1.3 V and settled at 1.4 and 1.5 V. With 5 or 7 uA into
  the diode it swung at 1.1 and 1.2 V and settled at 1.3 V, and with 3 uA
  it settled at 1.1 to 1.3 V. XP of W = 6, L = 0.15 um passes 4 uA at
  1.13 V and 7 uA at 1.22 V at ff, 85 C, so the cycle starts near 1.17 V,
  and once started it lasts to about 1.56 V, as at ss, 0 C (section 18).

**XP.** DC sweeps of bias_gen fed from the bench mirror gave the supply at
which the pin's current reaches 9.9 uA at ss, 0 C and 4 uA at ff, 85 C.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - XP
     - 9.9 uA at ss, 0 C
     - 4 uA at ff, 85 C
   * - nfet_01v8, W = 2, L = 0.15 um (first cut)
     - 1.69 V
     - 1.33 V
   * - nfet_01v8_lvt, W = 6, L = 0.15 um
     - 1.52 V
     - 1.13 V
   * - nfet_01v8_lvt, W = 6, L = 1 um
     - 1.51 V
     - 1.20 V
   * - nfet_01v8_lvt, W = 12, L = 2 um
     - 1.49 V
     - 1.19 V
   * - nfet_01v8_lvt, W = 6, L = 2 um
     - 1.54 V
     - 1.23 V
   * - nfet_01v8_lvt, W = 5, L = 2 um
     - 1.56 V
     - 1.25 V
   * - nfet_01v8_lvt, W = 3, L = 1 um
     - 1.57 V
     - 1.25 V

A channel of 1 um or more narrows the spread between the two corners by
about 80 mV. In slow ramps to 1.62 V of the ladder decks above, W = 12,
L = 2 um cycled from 66 to 96 us (6.18 us) at ff, 85 C, and W = 6, L = 1,
W = 6, L = 2 and W = 3, L = 1 um settled (0 us) there and at ss, 0 C. XP is
now an nfet_01v8_lvt of W = 5, L = 2 um, between the last two.

**Preset in reset.** A better bias cannot help the fast ramp at ff_hot,
where the dead-zone ladder rings whatever the ramp. The sequencer's preset
control is now a kit nor2b gate of the logic's preset and the rst_n pin, so
V_ctrl follows vpreset while rst_n is low, with the clock stopped too. The
logic is unchanged, and its outputs stay low in reset as in HOLD. The
benches that held rst_n low to stand for HOLD (hold_supply and the model's
response deck) now hold it high with the clock stopped, where the
sequencer's model starts in HOLD and stays there. The loop, acquisition and
seq decks give rst_n a high DC value for their operating points, and the
seq bench takes the preset's end after its rise.

**Results.** The start-up bench on the mended circuits read 0 to 2.01 us at
tt, 0 to 2.08 us at ss_cold, 0 to 2.00 us at ff_hot and 0 to 1.89 us at ff,
1.62 V, 85 C (the new project row startup_fast_hot_low), each slow ramp
0 us, and 0 to 2.16 us at the five crossing corners of
benches/sweeps/crossings.toml (`signoff sim`, mismatch left out). The bias
bench read -0.35 to +0.06% and at least 0.76 V of headroom at the three
corners and those crossings, with the pin at 0.75 to 0.86 V. The loop at
ss_cold, band 2 read 191 cycles and a tuned cutoff of -1.37%, as before,
the seq bench at tt 64.0 preset cycles, and hold_supply at tt -0.18 %/%.

**Sign-off run.** The CI run of commit fb9b619 failed the model bench in
every run: its response decks include the sequencer, the bench's cell list
in signoff/filter.toml lacked the nor2b cell, and ngspice stopped on an
unknown subcircuit, so the planted fault rstring_middle_unit_long could not
be judged either. Commit 9711cd3 adds the cell. A fresh clone of commit
9711cd3 (`.ci/run` on 8 cores) ended in SIGNOFF OPEN for
signoff/filter.toml, with every planted fault caught, and SIGNOFF PASS for
signoff/gm_cell.toml. startup read 0 to 2.08 us at the three corners and
startup_fast_hot_low 0 to 1.89 us. ref_current read -0.35 to +0.06% and
ref_headroom 0.76 to 1.23 V, with the pin at 0.75 to 0.86 V. The loop runs
took the same timepoint counts as in the run of commit 4178868 to within 6
(14,407 to 23,993), and their figures moved little: settle 100 to 191
cycles, loop_stability_typ 0.23 to 0.42%, the tuned cutoff -3.66 to +0.64%
at tt and -1.97 to +3.02% over the corners and capacitors, and ladder_swing
4.70% (4.67% before). The rows that failed are those that signoff/pending
lists.

The spec check took 6,397 s of wall time and 43,416 s user plus 213 s
system CPU, and CI 6,713 s in all. The 27 loop runs took 654 to 1,220 s
each (22,739 s between them), against about 510 s in the run of commit
4178868 at the same timepoint counts, so this machine ran the same decks
about 1.7 times slower. The start-up bench's eight runs took 370 s, and the
three acquisition runs 2,693 s.

20 Sign-off time, and the HD3 read-out
======================================

**Fault.** The sign-off run of commit 9711cd3 did not land: on the CI
machine the spec check of signoff/filter.toml took 6,958 s of wall time and
46,440 s of user CPU on 8 cores, and CI ran past its 7,200 s. The same decks
had taken 23,857 s of CPU in the run of commit 4178868.

**Cause.** Not the circuits. A 3 us slice of the loop deck at tt, band 4,
run alone, took 25,752 iterations and 5,644 accepted timepoints both on the
present circuits and with bias_gen's XP, the preset gate and the reset
source as in commit 4178868 (25,754 and 5,653). Its analysis took 173 s
alone and 255 s with four other such runs, so the runs slow one another
(1.5 times at five, about 1.7 times at eight), and the machine itself ran
them more slowly than two days before. The loop runs are bound by device
evaluation: 1,236 transistors, 6,940 equations, 76% of the time in loading
the matrix, about 57 timepoints a clock cycle at band 4 while the
sequencer, switches and detectors move on each edge.

**What was tried on the loop deck (3 us slice at tt, band 4, against the
run above).**

.. list-table::
   :header-rows: 1
   :widths: 30 25 45

   * - Change
     - Iterations
     - Effect
   * - bypass = 1
     - 25,872
     - 20% less time, V_ctrl 3 mV apart; on a mismatch sample of the
       offset bench it read -56.8% in place of +0.35%: rejected
   * - trtol = 14
     - 25,752
     - none: the XSPICE devices' xtrtol sets the circuit's trtol
   * - xtrtol = 14 (whole loop runs)
     - 13% fewer
     - HD3 -37.95 in place of -42.24 dBc and the tuned cutoff -0.26 in place
       of -0.38% at ff_hot, band 4: rejected
   * - xtrtol = 30 (whole loop runs)
     - 22% fewer
     - HD3 -17.2 dBc at ff_hot and -19.1 dBc at tt: rejected
   * - method = gear
     - 36,211
     - slower
   * - vntol = 1e-5, abstol = 1e-10
     - 25,279
     - under 2%
   * - clock edges of 1 ns
     - 27,616
     - none
   * - clock from a B source with tanh edges
     - 23,570
     - 8% fewer iterations but 909 rejected steps: not taken

None of these cuts the loop runs by much without moving a figure, so the
loop deck is unchanged.

**Chain benches.** The offset and tuning benches drove node 3 from a PWL
source of 16 periods at 128 points a period. Each corner of a PWL source is
a breakpoint, and a band 4 mismatch sample at ss_cold took 6,689 timepoints
for ten periods, of which its maximum step (a 256th of a period) accounts
for 2,560; a maximum step of a 128th gave 6,041. The wave is periodic, so
model/waveform.py now writes one period of 129 points as pwl() of the
phase, time/tper wrapped into one period, in a B source, whose corners set
no breakpoints, with the ac drive in a series source. The sample then took
2,944 timepoints and 16,508 iterations in place of 27,546, and read a
cutoff error of 0.35091% in place of 0.35197%. Four samples at ss_cold,
band 4 and the tuning bench at tt, bands 2 and 4 (`signoff sim`) moved by
at most 0.003%.

**Order of the runs.** The sign-off starts runs in the order of their rows.
In the run of commit 9711cd3 the three acquisition runs started last, at
4,579 s, and ran alone for their final 480 s. The project rows of
signoff/filter.toml now come in sections with the longest runs first.

**First sign-off run after these (commit aaceff1).** The same machine ran
more slowly still: the 27 loop runs took 829 to 1,290 s each, and the last
run of the spec check, the seq bench's, started only at 5,008 s, since its
row came after the loop model's. The offset bench's 60 runs took 3,887 s
between them in place of 5,923 s, and the tuning bench's seven 799 s in
place of 1,515 s. With the faults still to run, the whole would have taken
about as long as before, so the run was stopped during the spec check's
last run, and its figures were not read.

**Crossing rows out of CI.** The ten project rows of the loop at the
crossings of temperature and supply (ss, 1.62 V, 85 C; ff, 1.98 V, 0 C; ff,
1.62 V, 85 C) took six loop runs, about 5,300 s of CPU. No change to the
loop deck above cut its runs by much without moving a figure, so those
rows were taken out of signoff/filter.toml, and `make crossings`, which
runs the same loop runs and judges the locked rows there, is now the only
place that runs them. This eases a gate for time: signoff/pending keeps
the row crossing_rows with their last figures, and the rows return to CI
once the loop runs fit its time. The start-up row at ff, 1.62 V, 85 C
stays in CI. The seq bench's row now comes first among the project rows'
sections with the acquisition runs.

**Sign-off run.** A fresh clone of commit f9759f8 (`.ci/run` on 8 cores)
ended in SIGNOFF OPEN for signoff/filter.toml, with every failure on the
pending list and every planted fault caught, and SIGNOFF PASS for
signoff/gm_cell.toml. The spec check took 4,099 s, the faults 971 s, and
the filter's sign-off 5,070 s of wall time with 34,428 s user and 209 s
system CPU; CI took 5,395 s in all, against 6,713 s for commit 9711cd3. The
21 loop runs took 657 to 1,041 s each. Every loop figure read as in the run
of commit 9711cd3; cutoff_mismatch read -2.24 to +2.05% and chain_error
-2.00 to +0.59%, as before to the digits given. On 2 cores the run's CPU
alone would take over 4.8 hours, so ci_budget stays open.

**HD3 read-out (open).** The loop deck's grid source, PULSE(0 1 thd3 10n
10n 0 20n 150), was meant to force 10 ns steps through the HD3 sine. A
PULSE whose edges fill its whole period sets breakpoints only around its
first pulse (a bare deck of the source and a resistor took 42 timepoints
over 10 us), so the simulator's error control steps the sine, at up to 140
ns at tt, band 4: 38 timepoints in the 3 us of the sine. measure.harmonic_dbc
interpolates linearly between them, and a pure sine sampled at those
timepoints of the runs at tt, ss_cold and ff_hot, band 4, reads -46.7 to
-76.1 dBc of HD3, mostly -47 to -51 dBc. The hd3 rows read -42.2 to
-46.7 dBc in the run of commit 9711cd3, a few dB above that floor, so they
are not yet a measurement of the circuit alone. Forcing the steps with
a PULSE that has a flat top took 3,238 timepoints over the 3 us in the bare
deck, about a fifth more timepoints for each loop run, and was not taken
while the sign-off does not fit its time. The fix is open in
signoff/pending (hd3_readout).
