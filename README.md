# frisk-gyrator

frisk-gyrator is a self-tuned, fully differential fourth-order 0.5 dB Chebyshev
gm-C low-pass filter for the receive path of a DMT VDSL line card, on SKY130 at
1.8 V. Its cutoff is programmable to 1.104 x 2^n MHz (n = 0 to 4). The filter
tunes itself without a replica: in tuning mode the ladder is fed a square wave
at its own target cutoff, and the loop holds the output's differential peak at
19 times its differential valley, which puts the -3 dB point on the square
wave's frequency.

The transconductor cell gm_cell is drawn (layout/gm_cell.py), signed off on
its own in signoff/gm_cell.toml, and simulated from its extraction in all
thirteen ladder positions and in every bench of signoff/filter.toml. Every
other analog block is a schematic on the kit's devices, simulated with
junction areas, and the ladder's nodes carry estimated wire loads.

## 1 Block diagram

```
 inp/inn ──►┌───────────┐   ┌──────────────────────────────┐
            │ input_mux ├──►│ ladder: 13 gm_cell, MIM caps ├──┬──► outp/outn
 sq_gen ───►└─────▲─────┘   └──────────────▲───────────────┘  │
   ▲              │ tune_mode              │ vctrl             ▼
   │ sq     ┌─────┴─────────────┐   ┌──────┴──────┐   peak/valley detectors,
   └────────┤ tune_seq (d_cosim)├──►│ vhold 40 pF │   two cells and a mux each
 clk ──────►│ divide, schedule, │   └──────▲──────┘         │
 rst_n ────►│ preset, freeze    │          │ vint           ▼
 tune ─────►└───────────────────┘   ┌──────┴──────────┐  native followers,
 band[2:0] ─► band_dec ─► seg_en ──►│ integrator      │◄─ 9-1-9 string
                                    │ (pairs A and B) │
                                    └─────────────────┘
```

bias_gen, not drawn above, turns the 10 uA ibias pin into the shared bias line
vbn, vcm, the square wave's levels, the buffered vpreset and the integrator's
band-scaled current. band_dec decodes band[2:0] into the segment enables in
kit gates, so an operating point sees the right band.

The IP's pins are given in the following table.

| Pin | Dir | Description |
|---|---|---|
| vdd, vss | supply | Analog supply, 1.62 to 1.98 V |
| vdd_dig | supply | Sequencer supply and the input buffers of clk and the control pins, same range as vdd |
| inp, inn | in | Signal input, common mode vdd/2, driven from 100 Ohm a leg |
| outp, outn | out | Filter output, to a next stage of 0.1 to 0.3 pF a leg |
| ibias | in | 10 uA reference current, sunk by the IP. At 10 uA the pin sits at 0.75 to 0.86 V, which leaves a source on vdd at least 0.76 V of headroom (bias bench at every corner, 0 to 85 C and 1.62 to 1.98 V, sign-off run of commit 9711cd3) |
| clk | in | 35.328 MHz clock |
| rst_n | in | Asynchronous reset, active low. While it is low, V_ctrl is driven from vpreset. Its release starts a tuning phase |
| tune | in | Tuning request, taken on a synchronized rising edge |
| band[2:0] | in | n, 0 to 4. A change starts a tuning phase. A value above 4 is taken as 4 |
| busy | out | High from the start of the preset to the freeze |
| band_err | out | High while band[2:0] is above 4 |

## 2 Results

Every figure below comes from the extracted gm_cell in all thirteen ladder
positions and in the transconductor's own benches; every other block is its
schematic. A row that is not met stands in signoff/pending with its figure
and reason, so the run ends in SIGNOFF OPEN, which is not a sign-off.

The following table gives the locked rows. Each figure comes from the bench
named in its last column, run by `.ci/run` (`signoff run
signoff/filter.toml`) in a fresh clone of commit f9759f8 at the corners
shown (tt, ss_cold at 1.62 V and 0 C, ff_hot at 1.98 V and 85 C). The
ripple is read up to the gain at 0.9 fc itself.

| Row | Figure | Limit | Status | Run |
|---|---|---|---|---|
| Tuned cutoff error, typical, bands 0 to 4 | -3.66 to +0.64 % | +-5 % | met | loop, tt |
| Tuned cutoff error, bands 2 and 4, capacitors 0.8 to 1.2 | -1.97 to +3.02 % | +-5 % | met | loop, every corner |
| Cutoff error from detector and integrator mismatch, \|mean\| + 3 sigma | -2.24 to +2.05 % (bands 2 and 4) | 3 % | met | offset, ss_cold, 30 samples |
| Passband ripple to 0.9 fc, bands 2 and 4, next stage 0.1 to 0.3 pF a leg | 0.49 to 0.87 dB | 0.8 dB | not met at band 2 (0.81 to 0.87 dB at every corner) | loop, every corner |
| HD3, 150 mVpp at 1 MHz, band 4 | -46.5 to -42.2 dBc | -40 dBc | met, but the read-out's floor is near (design notes, section 20) | loop, every corner |
| Power while tuning, band 4 | 7.83 mW | 8 mW | met | loop, tt |
| Output noise, 1 kHz to cutoff, band 4 (estimate) | 324 uV | 250 uV (stretch) | not met | loop, tt |
| Settling to 1 % of V_ctrl, bands 2 and 4 | 100 to 191 cycles | 200 cycles | met | loop, every corner |
| Drift in 10 ms after freeze, 85 C | 0.075 to 0.85 % | 1 % | met | loop, ff_hot |
| V_ctrl ripple, last 16 tuning periods, bands 2 and 4 | 0.22 to 0.34 % | 0.5 % | met | loop, every corner |
| V_ctrl ripple, typical, bands 0 to 4 | 0.23 to 0.42 % | 0.5 % | met | loop, tt |
| CMFB phase margin, bands 0 and 4 | 49.7 to 80.3 deg | 45 deg | met | gm, every corner |
| Differential output conductance, bands 0 and 4 | 0.099 to 1.78 uS | above 0 | met | gm, every corner |
| Detector tracking-loop phase margin | 57.2 to 61.2 deg | 45 deg | met | detector, every corner |
| Start-up in reset, 100 ns and 100 us supply ramps, bands 0 and 4 | 0 to 2.08 us | 5 us | met | startup, every corner |
| Model's tuned cutoff against the transistors, bands 2 and 4 | 0.09 to 1.53 % | 2 % | met | model, tt |
| Model Monte Carlo runs tuned within 5 % at 1.62 V, band 4 | 99.95 % | 99 % (stretch) | met | model, tt |
| Sequencer testbench mismatches and unknown outputs after reset | 0 and 0 | 0 | met | logic |
| Routed sequencer: DRC, setup and hold slack at slow and fast with 5 % derate | 0 violations, 6.11 ns, 0.100 ns | 0, 0 ns, 0 ns | met | flow |

The project's own rows, from the same run, are given in the following table.

| Row | Figure | Bound | Status | Run |
|---|---|---|---|---|
| Tuning-mode error, bands 2 and 4, capacitors 0.8 to 1.2 | -0.39 to +2.52 % | +-2 % | not met at ss_cold, band 4, capacitors at 1.2 | loop, every corner |
| Tuning-mode error, typical, bands 0 to 4 | -0.35 to +0.62 % | +-2 % | met | loop, tt |
| Settling at ss, 1.62 V, 85 C | 162 to 344 cycles | 200 cycles | not met at band 2 | loop, ss_cold at 85 C, CI run of commit 9711cd3; since then only in make crossings |
| Ripple, tuned cutoff, HD3 at ss, 1.62 V, 85 C | 0.88 to 0.97 dB; -2.97 to +1.21 %; -44.3 dBc | 0.8 dB, +-5 %, -40 dBc | ripple not met | loop, ss_cold at 85 C, CI run of commit 9711cd3; since then only in make crossings |
| V_ctrl ripple at ff, 1.98 V, 0 C | 0.22 to 0.28 % | 0.5 % | met | loop, ff_hot at 0 C, CI run of commit 9711cd3; since then only in make crossings |
| Ripple, tuned cutoff, HD3 at ff, 1.98 V, 0 C | 0.82 to 0.94 dB; -4.19 to -0.64 %; -46.7 dBc | 0.8 dB, +-5 %, -40 dBc | ripple not met | loop, ff_hot at 0 C, CI run of commit 9711cd3; since then only in make crossings |
| Ripple and HD3 at ff, 1.62 V, 85 C | 0.84 to 0.93 dB; -45.9 dBc | 0.8 dB, -40 dBc | ripple not met | loop, ff_hot at 1.62 V, CI run of commit 9711cd3; since then only in make crossings |
| Start-up in reset at ff, 1.62 V, 85 C, 100 ns and 100 us ramps, bands 0 and 4 | 0 to 1.89 us | 5 us | met | startup, ff_hot at 1.62 V |
| Operating-point V_ctrl against the held V_ctrl | 0.0005 to 0.0018 mV | 0.1 mV | met | loop, every corner |
| Timepoints of one closed-loop run | 14,407 to 23,993 | 25,000 | met | loop, every corner |
| Output common mode from vcm, preset end to freeze | -33.2 to +11.6 mV | +-50 mV | met | loop, every corner |
| Ladder input's high level against vdd/9 | -1.37 to +0.23 % | +-2 % | met | loop, every corner |
| Least mux-to-reset gap, band 4 | 14.15 to 14.23 ns | 13 ns | met | loop, every corner |
| Cell compression k at 0.8 and 1.2 times the nominal gm | -1.10 to +0.45 per V^2 | +-0.5 per V^2 | not met | gm, every corner |
| Cell output common mode against vcm | -12.6 to +2.1 mV | +-20 mV | met | gm, every corner |
| Cell gm at V_ctrl = vdd - 0.35 V | 1.49 to 1.65 times | 1.8 times | not met | gm, every corner |
| Cell net phase error at fc, antisymmetric part | -2.15 to +0.18 deg | +-0.3 deg | not met | gm, every corner |
| Cell input offset, one sigma | 2.32 mV | 1.4 mV | not met | gm_offset, ss_cold, 30 samples |
| Fundamental-to-DC ratio, full against half amplitude, wave at 0.9 to 1.1 | 0.97 to 4.70 % | 1 % | not met | ladder, ss_cold and ff_hot |
| Tuning phases from tune held high | 1 | exactly 1 | met | seq, tt |
| Hold leakage, GMIN included | 0.88 pA | 5 pA | met | vhold, ff_hot |
| Tuning chain integrates toward lock | yes, bands 0, 2, 4 | yes | met | tuning, tt |
| Tuning chain's systematic error at lock (stretch) | -2.00 to +0.59 % | +-0.6 % | not met | tuning, every corner |
| Detector droop over one read window | 0.0004 to 0.035 mV | 0.1 mV | met | detector, every corner |
| Model's tuned cutoff without the closed loop, bands 2 and 4 | -2.19 to +0.52 % | +-5 % | met | model, every corner |
| Tuned cutoff after a band change, a dead-zone start and a top start | -0.46 to +2.53 % | +-5 % | met | acquisition, every corner |
| Held node's current against the integrator's at lock | 8.5e-6 % at most | 1 % | met | acquisition, every corner |
| Dead-zone trip below the preset and the lock, and cutoff at the trip | 212.5 to 248.1 mV; 20.1 to 25.2 % | 100 mV; 10 % | met | dz, every corner |
| Held cutoff's change for each 1 % of vdd | -0.25 to -0.08 %/% | +-0.5 %/% | met | hold_supply, every corner |
| Current that ibias takes from a PMOS mirror on vdd, 0 to 85 C, 1.62 to 1.98 V | -0.35 to +0.06 % | +-1 % | met | bias, every corner |
| Headroom left to that source, vdd less the pin | 0.76 to 1.23 V | 0.5 V | met | bias, every corner |

The cell's own phase error is that of the bare extracted cell; in the ladder
a 450 Ohm resistor at each cell's inputs offsets it (doc/design_notes.rst,
section 7), which the ripple rows judge. The drawn transconductor is also
judged on Magic's own extraction in signoff/gm_cell.toml, whose run in the
same clone ended in SIGNOFF PASS. Its figures are given in the following
table.

| Row | Figure | Bound | Status | Run |
|---|---|---|---|---|
| DRC, KLayout and Magic | 0 errors | 0 | met | drc |
| LVS against cells/gm_cell.spice | match, 59 devices and 19 ports | match | met | lvs |
| CMFB phase margin, extracted, bands 0 and 4 | 49.7 to 80.3 deg | 45 deg | met | gm, every corner |
| Differential output conductance, extracted, bands 0 and 4 | 0.100 to 1.78 uS | above 0 | met | gm, every corner |

The layout (181.5 by 77.3 um, drawn by layout/gm_cell.py) is shown below.

![gm_cell layout](doc/gm_cell_layout.png)

## 3 Use

The project needs the sign-off command `signoff` on the PATH, with ngspice 45,
Verilator and Icarus Verilog, Yosys, Magic, Netgen, KLayout and the SKY130 PDK
under `$PDK_ROOT`. Only a run that ends in `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that every failure stands in signoff/pending.

The main job sets up Python, builds the sequencer, tables, stimuli, the
drawn cell and its extraction (fingers merged, as the ladder simulates it)
from source, runs one closed-loop tuning at typical, band 4,
prints the tuned cutoff (fc_mhz and cutoff_error_pct among the figures), and
plots V_ctrl to doc/vctrl_tt_band4.png (committed as generated by
benches/plot_vctrl.py from that run):

```
make tune
```

The tests (unit tests, then both sign-off configurations, 90 minutes on 8
cores in the CI run of commit f9759f8):

```
make test
```

Two more targets are run outside CI, and their results are recorded in
doc/design_notes.rst: `make crossings` (each block's shortest bench and the
loop at the crossings of the specified ranges) and `make montecarlo` (the
closed loop at ss_cold, band 4, with 30 mismatch samples). The last Monte
Carlo run, on the circuits of commit 7df5e3c, locked every sample, with
|mean| + 3 sigma of 4.67% against 5% (design notes, section 16). It has not
been run on the present reference input and preset.

The committed plot shows V_ctrl during power-up at tt, band 4, drawn by
benches/plot_vctrl.py from the loop bench's run at tt, band 4, 27 C, 1.8 V
(the settings of `make tune`) in the CI run of commit 9711cd3, with the
extracted gm_cell. Reset presets V_ctrl from 0.05 us, and it reaches 1.29 V
by the release of reset at 0.28 us. The tuning phase's preset starts at
0.41 us, while vpreset still sits high after power-up, and brings V_ctrl
from 1.59 V down to 1.25 V by its end at 2.23 us. The loop then settles at
1.186 V within 103 clock cycles after the supply reaches 90%, and busy falls
at 7.66 us, where the tuned cutoff is 17.776 MHz (+0.64%).

![V_ctrl at tt, band 4](doc/vctrl_tt_band4.png)

## 4 Layout of the project

| Folder | Contents |
|---|---|
| cells/ | one leaf block a file, hand-written SPICE |
| netlist/ | ladder, detectors, tuning chain, sequencer wrapper and top level |
| benches/ | ngspice decks and their Python measures |
| rtl/ | tune_seq in SystemVerilog and its d_cosim build |
| layout/ | gdstk script of gm_cell and the finger merge of its extraction |
| sizing/ | gm/ID tables, device sizing and the ladder prototype |
| model/ | ideal ladder waveforms for the tuning-chain benches |
| signoff/ | configurations, the locked limits and the pending list |
| doc/ | design review findings, design notes and plots |
| tests/ | unit tests, their inputs (cases/) and the planted faults (faults/) |
