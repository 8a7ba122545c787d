.. ===========================================================================
.. datasheet.rst    frisk-gyrator datasheet
.. ===========================================================================

=======================
frisk-gyrator datasheet
=======================

1 Description
=============

frisk-gyrator is a self-tuned, fully differential fourth-order 0.5 dB
Chebyshev gm-C low-pass filter for the receive path of a DMT VDSL line card,
on SKY130 at 1.8 V. Its cutoff, the -3 dB point relative to the DC gain, is
programmable to 1.104 x 2^n MHz for n = 0 to 4 and is tuned to within +-5%
from 1.62 to 1.98 V and 0 to 85 C by the filter itself, without a replica.

The ladder simulates a doubly terminated C-L-C-L prototype with thirteen
identical transconductor cells (gm_cell) and floating MIM capacitors. Each
cell has five binary segments whose tails are switched in their sources, so
the band sets how many units conduct, and V_ctrl trims every cell through the
gate of its degeneration device. In tuning mode the ladder is fed a
differential square wave that steps from 0 to vdd/9 at the target cutoff.
When the -3 dB point lies on the wave's frequency, the output's fundamental
is 0.9 times its DC component, so the differential peak is 19 times the
differential valley. Peak and valley detectors, a 9-1-9 resistor string and
a two-pair integrator hold that ratio and write V_ctrl onto a 40 pF hold
capacitor. The capacitor returns to a copy of the input pair's source
potential, so the held cutoff follows the supply. A dead-zone detector
restarts the preset when V_ctrl falls below the range where the cells have
gain, so the loop has no second stable state.

The block diagram follows.

::

   inp/inn ──►┌───────────┐   ┌──────────────────────────────┐
              │ input_mux ├──►│ ladder: 13 gm_cell, MIM caps ├──┬──► outp/outn
   sq_gen ───►└─────▲─────┘   └──────────────▲───────────────┘  │
     ▲              │ tune_mode              │ vctrl             ▼
     │ sq     ┌─────┴─────────────┐   ┌──────┴──────┐   peak/valley detectors,
     └────────┤ tune_seq          ├──►│ vhold 40 pF │   two cells and a mux each
   clk ──────►│ divide, schedule, │   └──▲───▲───▲──┘         │
   rst_n ────►│ preset, freeze    │      │   │   └ src_ref     ▼
   tune ─────►│                   │◄─dz──┤   │ vint       native followers,
              └───────────────────┘   dz_det │            9-1-9 string
   band[2:0] ─► band_dec ─► seg_en   ┌───────┴─────────┐       │
                                     │ integrator      │◄──────┘
                                     │ (pairs A and B) │
                                     └─────────────────┘

2 Pins
======

The IP's pins are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 14 8 78

   * - Pin
     - Dir
     - Description
   * - vdd, vss
     - supply
     - Analog supply, 1.62 to 1.98 V.
   * - vdd_dig
     - supply
     - Sequencer supply and the input buffers of clk and the control pins,
       same range as vdd.
   * - inp, inn
     - in
     - Signal input, common mode vdd/2, driven from 100 Ohm a leg.
   * - outp, outn
     - out
     - Filter output, to a next stage of 0.1 to 0.3 pF a leg (0.2 pF
       nominal).
   * - ibias
     - in
     - 10 uA reference current, sunk by the IP. At 10 uA the pin sits at
       0.75 to 0.86 V, which leaves a source on vdd at least 0.76 V of
       headroom (bias bench at every corner, 0 to 85 C and 1.62 to
       1.98 V, sign-off run of commit 9711cd3).
   * - clk
     - in
     - 35.328 MHz clock.
   * - rst_n
     - in
     - Asynchronous reset, active low. While it is low, V_ctrl is driven
       from vpreset. Its release starts a tuning phase.
   * - tune
     - in
     - Tuning request, taken on a synchronized rising edge.
   * - band[2:0]
     - in
     - n, 0 to 4. A change starts a tuning phase. A value above 4 is taken
       as 4.
   * - busy
     - out
     - High from the start of the preset to the freeze.
   * - band_err
     - out
     - High while band[2:0] is above 4.

3 Modes and timing
==================

The filter has three modes. In normal mode (HOLD) the input mux passes
inp/inn to the ladder, V_ctrl is held on the 40 pF capacitor, every sequencer
output that reaches the analog is low and the clock reaches no analog node.
A tuning phase consists of PRESET, in which V_ctrl is driven from vpreset, a
copy of the degeneration device near its lock, and TUNE, in which the
integrator drives V_ctrl. The square wave and the detector schedule run
through both, and the freeze at the end of TUNE returns the filter to HOLD.
The +-5% holds for a tuning phase run at the present supply and temperature.
The held cutoff follows the supply but not the temperature, so a tuning phase
must be requested after the temperature changes.

While rst_n is low the sequencer stays in HOLD and V_ctrl is driven from
vpreset, with or without the clock, so the filter powers up with its cutoff
near the lock.

A tuning phase starts on the release of rst_n, on a rising edge of tune and
on a change of band[2:0]. A request during a tuning phase restarts it, and a
tune pin held high starts only one phase. The dead-zone flag restarts the
preset when it is high in TUNE, and it is ignored in PRESET and HOLD. If the
clock stops during a tuning phase, V_ctrl integrates its last error and busy
stays high until a later phase ends. The timing in clock cycles is given in
the following table.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12 12

   * - Interval, clock cycles
     - Band 0
     - Band 1
     - Band 2
     - Band 3
     - Band 4
   * - Square-wave period
     - 32
     - 16
     - 8
     - 4
     - 2
   * - Release of rst_n to the start of PRESET
     - 4 to 5
     - 4 to 5
     - 4 to 5
     - 4 to 5
     - 4 to 5
   * - tune or band edge to the start of PRESET
     - 2 to 3
     - 2 to 3
     - 2 to 3
     - 2 to 3
     - 2 to 3
   * - PRESET
     - 64
     - 64
     - 64
     - 64
     - 64
   * - TUNE
     - 768
     - 512
     - 384
     - 256
     - 192
   * - Tuning phase, PRESET and TUNE
     - 832
     - 576
     - 448
     - 320
     - 256

Each detector cell runs a two-period cycle: reset for a quarter period, then
track, and be read for one full period while it still tracks. Group P (the
differential peak) resets over 0.5 T to 0.75 T and is read from 1.25 T, and
group V (the differential valley) resets over 0 to 0.25 T and is read from
0.75 T, with T the square wave's period and t = 0 at its rising edge. At band
4 a quarter period is half a clock cycle, so the sequencer uses both clock
edges there.

4 Operating conditions
======================

The conditions under which the figures below hold are given in the following
table.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Condition
     - Range
     - Nominal
   * - Supply vdd and vdd_dig
     - 1.62 to 1.98 V
     - 1.8 V
   * - Temperature
     - 0 to 85 C
     - 27 C
   * - Reference current into ibias
     - 10 uA
     - 10 uA
   * - Clock
     - 35.328 MHz
     - 35.328 MHz
   * - Next-stage load on each output
     - 0.1 to 0.3 pF
     - 0.2 pF
   * - MIM capacitors of the ladder
     - 0.8 to 1.2 times nominal
     - 1.0

The sign-off corners are tt (1.8 V, 27 C), ss_cold (ss devices, 1.62 V, 0 C,
resistors and capacitors high) and ff_hot (ff devices, 1.98 V, 85 C,
resistors and capacitors low). The loop also runs at three crossings of these
ranges in CI: ss at 1.62 V and 85 C, ff at 1.98 V and 0 C, and ff at 1.62 V
and 85 C. The crossings with the passives at the opposite extreme run outside
CI (`make crossings`).
