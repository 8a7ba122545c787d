.. ===========================================================================
.. design_review.rst    findings of the plan review and their cover
.. ===========================================================================

=====================================
frisk-gyrator design review findings
=====================================

1 Plan review
=============

The plan was reviewed before any design work, by reading and by arithmetic.
Every finding below was fixed in the plan before the circuits were drawn up,
and none eased a requirement. The table gives, for each finding, the case that
fails, its severity, the fix, and the test or sign-off row that covers it now.
A row that is not yet measured names the row that will cover it, and that row
stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - Terminations swapped (R_S = 1/(2 gm), R_L = 1/gm), every band and
       corner: 1.43 dB of ripple with ideal cells.
     - Serious
     - R_L = R_S/2, one source cell, the load halved by scaling the last
       state, 13 identical cells, capacitors 1.682, 2.378, 2.378 and 1.682
       times gm/omega_p.
     - Unit test tests/test_ladder.py rebuilds the ladder from the netlist's
       cell counts and capacitors (0.51 +- 0.01 dB, f_c/f_p = 1.105); ripple row.
   * - DR2
     - Internal states swing to +372 mV per leg under the tuning wave at
       ss_cold, past the +-130 mV the stack holds.
     - Serious
     - Internal states scaled with repeated cells, so no node swings more
       than the output's 253 mV differential peak.
     - Project row ladder_swing (fundamental-to-DC ratio at full and half
       amplitude agree within 1% at ss_cold, band 4); tuned_cutoff at ss_cold.
   * - DR3
     - Tuning wave puts 67 to 133 mV of DC on every cell, so the loop locks a
       compressed gm and the normal-mode cutoff lands high (+5.6% at k = 2).
     - Serious
     - Node scaling, k <= 0.5 per V^2 at every corner, pair gm at least three
       times the cell gm, gm 125 uS at band 4.
     - Project row gm_compression (large-signal gm at 0, 67 and 133 mV from
       the gm bench); tuned_cutoff.
   * - DR4
     - Excess phase of 0.5 deg alone gives 0.86 dB of ripple at band 4.
     - Serious
     - Residual output conductance 0.5 to 1.5% of gm, netting with the
       excess phase within +-0.3 deg at f_c.
     - Project row gm_phase_error at bands 0 and 4; ripple row.
   * - DR5
     - Settling eased to tuning periods; 440 to 920 clock cycles at band 2.
     - Serious
     - Settling in 35.328 MHz clock cycles, loop time constant about 3.5
       periods in every band, preset tracking the degeneration threshold,
       tuning for 512 cycles or 32 periods.
     - settle row (clock edges from vdd at 90%); loop_stability_typ in all
       five bands.
   * - DR6
     - At band 4 a mux change and the leaving cell's reset fell on one clock
       edge, about 2% of cutoff.
     - Serious
     - Quarter-period schedule by function (groups P and V), both clock
       edges at band 4.
     - Project row mux_reset_gap from the loop transient at band 4;
       tuned_cutoff at band 4.
   * - DR7
     - The loop bench's .ac and .noise solved a fresh operating point with
       the held node set by leakage.
     - Serious
     - Sequencer outputs low in HOLD, band decoded in kit gates, held node
       tied to the transient's final V_ctrl through a noiseless resistor.
     - Project rows op_matches_held_typ and op_matches_held (0.1 mV).
   * - DR8
     - Integrator offset through low-gm degenerated pairs at ss_cold, band 2,
       about 4.5% of cutoff.
     - Serious
     - Fixed-area integrator devices on a bias scaled with 2^n, large and
       long folding and mirror devices.
     - cutoff_mismatch at bands 2 and 4 (30 samples at ss_cold).
   * - DR9
     - Hold drift 0.7 to 1.0% in 10 ms with 20 pF at ff_hot.
     - Serious
     - 40 pF hold capacitor, thin-oxide T-switch with its middle node tied to
       vpreset while frozen, 5 pA budget with GMIN.
     - drift row; project row hold_leakage (vhold bench at ff_hot).

2 Second review of the plan
===========================

A second reading of the plan found three more cases. They are listed in the
following table with the same columns.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R2.1
     - The ladder's own offset reaches the output 2.2 times one cell's input
       offset, and no bench measures it, so a 1% tail and load match can move
       the cutoff by 4% at three sigma.
     - Serious
     - A fixed-seed mismatch bench for the cell offset at ss_cold, held to
       1.4 mV (1 sigma), its value fed to the model.
     - Project row gm_offset_mismatch (gm_offset bench, in signoff/pending),
       and the model bench's ladder-offset term in its Monte Carlo
       (model.ladder_offset_sigma_mv; the model_budgets entry of
       signoff/pending).
   * - R2.2
     - The output pins carry no defined next-stage load, and 0.42 pF per leg
       more than assumed raises the ripple past 0.8 dB.
     - Moderate
     - The next stage is specified as 0.2 pF per leg (0.1 to 0.3 pF), the
       nominal value is taken out of the output capacitor, and the loop bench
       prints the ripple at both load limits.
     - ripple row, judged at 0.1, 0.2 and 0.3 pF in every loop run.
   * - R2.3
     - A tune pin held high until busy falls restarts tuning on every clock
       if the request is a level.
     - Serious
     - A request is a synchronized rising edge of tune, at least two clock
       cycles wide.
     - Project row tune_held_high (seq bench).

3 Changes to the plan since the review
=======================================

The first cut departs from revision 2 of the plan in the points below. They
came from simulation. Their independent review is section 4, findings DR15
to DR18 and DR20. Settling figures are from the
sign-off run of this revision, and the failures that prompted each change
are from development runs of the loop, detector and tuning-chain benches. The following table gives each
change, its reason and the row that covers it.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Change
     - Reason
     - Covered by
   * - Preset lasts 64 clock cycles (at least one period) from a buffered
       vpreset, not one period.
     - One period at band 4 (57 ns) cannot move 40 pF through the T-switch,
       and the loop then started near 0 V and froze 68% low at band 0.
     - settle, tuned_cutoff_typ.
   * - The tuning phase lasts 768, 512, 512, 256 and 256 clock cycles in
       bands 0 to 4 (24, 32, 64, 64 and 128 periods), not 512 cycles or 32
       periods.
     - Simulation time, with every closed-loop run under 25,000 timepoints.
       The loop settles within 180 clock cycles of power-up at bands 2 and 4,
       band 2 keeps 64 periods because it settles slowest at ss_cold, and at
       band 0 the last 16 of 24 periods still hold V_ctrl within 0.5%.
     - settle, loop_stability, loop_stability_typ, timepoints_typ.
   * - The square wave and detector schedule idle until the last two periods
       of the preset. Replaced after DR16: both now run through the whole
       preset.
     - Simulation time; every cell is still reset once before it is read.
     - tune_held_high, mux_reset_gap, tuned_cutoff.
   * - The valley term reaches integrator pair B through two more native
       followers, so both pairs sit near 0.6 V.
     - The integrator's 2 pF input gates shared charge with each detector's
       0.5 pF hold at every mux change, and both terms now see the same
       follower gain (0.80), which the plan's 0.3% follower budget had not.
     - chain_sign, cutoff_mismatch, tuned_cutoff.
   * - Detector cells use a moderate-gain amplifier, a standard-threshold
       charger idling in subthreshold, and a series resistor to the hold
       capacitor, with no separate bleed source.
     - The plan's high-gain amplifier with a dominant pole made two
       integrators in the tracking loop, which rang at band 4.
     - detector_phase_margin, detector_droop, cutoff_mismatch.
   * - The shared bias reaches the cells as the gate line vbn (10 uA in an
       nfet_01v8 W = 4, L = 2), not as a current port named ibias.
     - One line serves every block, and each block mirrors what it needs.
     - Every transistor bench.

4 Review of the first cut
=========================

The first cut was read as netlists and as waveforms of its own sign-off run,
and its changes to the plan were checked by a reviewer who had only the
specification, the plan and the list of changes. The findings are given in
the following table. A row still unmet names its entry in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR10
     - Each detector reset connects a 0.5 pF hold that still holds the last
       extreme to the 2.1 pF output node, so outn steps by -19 or +23 mV and
       the loop locks a kicked waveform (tuned_cutoff_typ -4.27% at band 0,
       +0.26% at band 4).
     - Serious
     - Each cell is reset to a level of its own, never to the input, from a
       36-unit res_high_po divider in the tuning netlist with 1 pF on each
       tap: group V's cells to vcm +- vdd/36, beyond the valleys they read,
       and both of group P's cells to vcm, below the extremes they read. The
       peak cell's port list gains lvl. A development deck at tt, band 4
       found the output node within 0.83 mV of its waveform with no resets
       at all. Group P first reset to vcm +- vdd/18, which at ss_cold lay
       above the output's peak, so its cells held their reset level (design
       notes, section 11).
     - Project rows tuning_mode_error and tuning_mode_error_typ (the loop's
       fundamental over DC against 4/pi |H(f0)|/H(0) of the same run's .ac,
       within +-2% of cutoff); tuned_cutoff_typ.
   * - DR11
     - The chain benches drove the detectors from an ideal waveform through
       1 kOhm and 0.2 pF, so they left out the kick and the node's recovery.
     - Moderate
     - The tuning and offset benches build the output node as the ladder
       does: two cells fed with node 3's lock waveform, the load cell, the
       output capacitor, wire and detector estimates and the next stage.
     - cutoff_mismatch; the tuning bench's systematic error at lock at bands
       2 and 4.
   * - DR12
     - k from -0.62 to +0.96 per V^2 across corners, negative-resistance
       pairs in weak inversion, output common mode moving 20 mV with the
       signal: tuned_cutoff +7.65% at ss_cold, band 4, capacitors 1.2 and
       -7.76% at ff_hot, band 2, capacitors 0.8, hd3 -39.8 dBc at ff_hot.
     - Serious
     - Longer degeneration devices (L = 3.3 to 3.5 um), 45% more tail current,
       a longer input pair (L = 1.2 um). k spanned -1.05 to +0.54 per V^2 on
       the schematic, and spans -2.43 to -0.34 on the redrawn cell's
       extraction (design notes, sections 1 and 7); the rows stand in
       signoff/pending.
     - gm_compression (min -0.5 added) at 0.8 and 1.2 times the nominal gm,
       ladder_swing at ss_cold and ff_hot, tuned_cutoff, hd3.
   * - DR13
     - CMFB current scales with the band: common mode 33 mV low at tt, band
       0, 166 mV off at ff_hot, band 0, start-up 6.9 us there.
     - Serious
     - A two-stage CMFB on a fixed 2 uA in every band, whose sense pairs
       return through a mirror node, with 9 um Miller capacitors. The
       common mode sits within 12.8 mV of vcm and start-up takes at most
       0.85 us at the three corners.
     - Project row gm_cm_offset (+-20 mV, bands 0 and 4, every corner);
       startup.
   * - DR14
     - The start-up criterion judged the common mode only, so a latched
       negative-resistance load would pass.
     - Moderate
     - The start-up bench also holds every ladder node's differential within
       5 mV of its final value.
     - startup.
   * - DR15
     - At ss, 1.62 V, 85 C, band 2 the loop settled in 333 cycles against
       200.
     - Serious
     - Three attempts recorded in the design notes (section 6); none met the
       row without breaking stability at ff, 1.98 V, 0 C.
     - make crossings (loop at ss_hot and ff_cold, bands 2 and 4), outside
       CI for time; crossing_rows in signoff/pending.
   * - DR16
     - Each tuning phase started on the ladder's own start-up, because the
       square wave began two periods before TUNE.
     - Moderate
     - The square wave and the detector schedule run through the whole
       preset.
     - settle; tune_held_high and mux_reset_gap.
   * - DR17
     - An offset between the valley-term followers enters e whole.
     - Moderate
     - Followers and sinks doubled (W = 160 and 80 um), 0.95 mV sigma for the
       valley pair. The detector amplifiers, the larger offset term, now
       cancel their own offset at every reset on a 0.1 pF store (design
       notes, section 2, notes 19 and 20).
     - cutoff_mismatch, whose bench includes the followers and the
       detector cells.
   * - DR18
     - The series resistor's lag (3 kOhm with 0.5 pF) cost about 1.5% of
       cutoff at band 4 and little at band 2.
     - Serious
     - Series resistor 2 kOhm in the peak cell (1.0 ns with 0.5 pF) and
       1.5 kOhm in the valley cell (0.75 ns), with the amplifier tails doubled
       to keep at least 54 deg of margin.
     - The tuning bench's systematic error at bands 2 and 4;
       detector_phase_margin.
   * - DR19
     - The tuning wave's levels are vcm +- vdd/18, so its amplitude follows
       the supply and, with DR12, moves the cutoff.
     - Moderate
     - None yet: the levels still follow the supply. ladder_swing now runs
       the wave at 0.9, 1.0 and 1.1 times and stands in signoff/pending.
     - ladder_swing with the wave at +-10% amplitude.
   * - DR20
     - sizing/size_cells.py disagreed with the netlist, and the plan's table
       gave the tuning lengths in periods.
     - Minor
     - sizing/size_cells.py reads the mirror ratios from the netlist, and a
       unit test fails when a sized device's length or current differs. The
       tuning lengths are stated in clock cycles (768, 512, 512, 256 and 256).
     - tests/test_sizing.py.
   * - DR21
     - The loop bench saved every node (about 1.2 GB a run), and CI took 38
       minutes.
     - Moderate
     - Every deck saves only what its measures read.
     - CI's time, recorded in the design notes.

5 Review of the corners work
============================

The corners work was read as netlists, design notes and waveforms of its own
clean-clone sign-off run, and one more reviewer, who had only the
specification, the plan and the landed design, worked cases through it by
reading and arithmetic. The findings continue the numbering and are given in
the following table. A row still unmet names its entry in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR22
     - Below about 0.8 V the cell's gm falls to its own output conductance
       and the loop has a second stable state: one Monte Carlo sample at
       ss_cold, band 4 locked at V_ctrl 0.66 V, 96.9% low.
     - Serious
     - dz_det, a replica of the degeneration device at a copy of the pair's
       source in the band's own segment mix, flags V_ctrl in the dead zone,
       and the sequencer restarts the preset when the flag is high in TUNE.
       Nothing clamps the integrator's output.
     - Acquisition bench rows acquisition_low_start, acquisition_high_start
       and acquisition_limiter_current at every corner, band 4; dz bench
       rows dz_margin and dz_trip_cutoff with the planted fault
       dz_replica_on_vss; the sequencer's testbench (the flag in every
       state); `make montecarlo` (design notes, section 16).
   * - DR23
     - The cells' tail line charged slowly at power-up and collapsed at a
       band change, and at ss_cold, band 4 the output common mode swung from
       406 mV below to 214 mV above vcm after the preset.
     - Serious
     - Segments switched in the tails' sources, so the tail line carries the
       same load in every band, a booster that charges the line within about
       0.5 us, and a device that holds each cell's loads on while it charges,
       so that every node comes to vcm from above.
     - Project row cm_excursion (+-50 mV from the end of the preset to the
       freeze) in every locked loop run, and acquisition_band_change at
       every corner.
   * - DR24
     - vhi and vlo were unbuffered divider taps, so the tuning wave sagged
       under the ladder's input charge (179 mV at the output at ss_cold,
       band 4, against 228 mV), and the offset bench divided by a fixed
       slope.
     - Moderate
     - vhi, vlo and vcm buffered, with 10 pF across the levels. The offset
       bench refers its offsets through the slope of the loop's own wave at
       its corner.
     - Project row wave_high_error (+-2% of vdd/9) in every locked loop run;
       cutoff_mismatch.
   * - DR25
     - C_hold returned to vss, so 1% of supply after the freeze moved the
       cutoff 2.4%.
     - Serious
     - C_hold returns to src_ref, a follower copy of the pair's source
       potential.
     - Project row hold_supply (hold_supply bench, +-0.5% for each 1% of
       supply) at every corner.
   * - DR26
     - The sign-off run held about 14,200 core-seconds and took 36 minutes on
       8 cores; the model's and acquisition runs were still to come.
     - Moderate
     - One acquisition run a corner that tunes from both ends and changes
       the band, tuning phases cut from 512 to 384 clock cycles at band 2 and
       from 256 to 192 at band 4, a shorter offset bench, and CI prints its
       wall time and the CPU seconds of each sign-off run. The run still
       takes more than 15,000 core-seconds.
     - CI's printed time, recorded in the design notes (sections 15 and 17);
       the ci_budget entry of signoff/pending.
   * - DR27
     - The extracted cells carry most of each node's capacitance, so the
       response's shape rests on the cells' own capacitance: 0.84 dB of
       ripple at tt and ff_hot, band 2, and 0.86 to 0.95 dB at three
       crossings.
     - Serious
     - None yet. A cell with a smaller parasitic share (smaller tails at a
       higher density, or a cascode under the pair) has not been drawn.
     - The ripple rows, in signoff/pending with their attempts.
   * - DR28
     - No bench printed the figures that the model needs.
     - Moderate
     - The model's command bench simulates its blocks through the corner's
       header and netlist, and only its agreement rows run a closed loop.
     - model_agreement, and the project row model_cutoff at every corner,
       which the planted fault rstring_middle_unit_long moves.
   * - DR29
     - ibias fed from a mirror on vdd at ss_cold takes 7.35 uA, and
       band 4 ripples 2.4 dB.
     - Serious
     - XP an nfet_01v8_lvt of W = 6 um, and 17.5 uA into the preset diode.
     - Rows ref_current, ref_headroom and settle.
   * - DR30
     - In reset V_ctrl sits in the dead zone, and the ladder rings at
       ff_hot and at ff, 1.62 V, 85 C.
     - Serious
     - Reset presets V_ctrl. XP an lvt device of W = 5, L = 2 um.
     - Rows startup and startup_fast_hot_low.
