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

## 2 Results

Every figure below comes from the extracted gm_cell in all thirteen ladder
positions and in the transconductor's own benches; every other block is its
schematic. A row that is not met stands in signoff/pending with its figure
and reason, so the run ends in SIGNOFF OPEN, which is not a sign-off.

The following table gives the locked rows. Each figure comes from the bench
named in its last column, run by `.ci/run` (`signoff run
signoff/filter.toml`) in a fresh clone of commit a1cecec at the corners
shown (tt, ss_cold at 1.62 V and 0 C, ff_hot at 1.98 V and 85 C). The
ripple is read up to the gain at 0.9 fc itself; the run of commit 145852b
had read the last grid point below it and printed 0.50 to 0.76 dB for the
same response (doc/design_notes.rst, section 11).

| Row | Figure | Limit | Status | Run |
|---|---|---|---|---|
| Tuned cutoff error, typical, bands 0 to 4 | -0.96 to +0.22 % | +-5 % | met | loop, tt |
| Tuned cutoff error, bands 2 and 4, capacitors 0.8 to 1.2 | -3.46 to +3.24 % | +-5 % | met | loop, every corner |
| Cutoff error from detector and integrator mismatch, \|mean\| + 3 sigma | -1.92 to +1.74 % (bands 2 and 4) | 3 % | met | offset, ss_cold, 30 samples |
| Passband ripple to 0.9 fc, bands 2 and 4, next stage 0.1 to 0.3 pF a leg | 0.52 to 0.84 dB | 0.8 dB | not met at band 2 (tt, ff_hot) | loop, every corner |
| HD3, 150 mVpp at 1 MHz, band 4 | -47.5 to -40.8 dBc | -40 dBc | met | loop, every corner |
| Power while tuning, band 4 | 7.69 mW | 8 mW | met | loop, tt |
| Output noise, 1 kHz to cutoff, band 4 (estimate) | 325 uV | 250 uV (stretch) | not met | loop, tt |
| Settling to 1 % of V_ctrl, bands 2 and 4 | 55 to 177 cycles | 200 cycles | met | loop, every corner |
| Drift in 10 ms after freeze, 85 C | 0.12 to 0.32 % | 1 % | met | loop, ff_hot |
| V_ctrl ripple, last 16 tuning periods, bands 2 and 4 | 0.0099 to 0.18 % | 0.5 % | met | loop, every corner |
| V_ctrl ripple, typical, bands 0 to 4 | 0.011 to 0.90 % | 0.5 % | not met at bands 0 and 1 | loop, tt |
| CMFB phase margin, bands 0 and 4 | 50.9 to 79.7 deg | 45 deg | met | gm, every corner |
| Differential output conductance, bands 0 and 4 | 0.099 to 1.78 uS | above 0 | met | gm, every corner |
| Detector tracking-loop phase margin, 30 nA to 2 uA | 57.2 to 61.2 deg | 45 deg | met | detector, every corner |
| Start-up, 100 ns and 100 us supply ramps | 0 to 2.23 us | 5 us | met | startup, every corner |
| Model agreement and yield | not built | 2 %, 99 % | open | none |
| Sequencer bench, reset test, flow | not built | 0 failures, 0 slack | open | none |

The project's own rows, from the same run, are given in the following table.

| Row | Figure | Bound | Status | Run |
|---|---|---|---|---|
| Tuning-mode error, bands 2 and 4, capacitors 0.8 to 1.2 | -0.76 to +3.79 % | +-2 % | not met at ss_cold | loop, every corner |
| Tuning-mode error, typical, bands 0 to 4 | +0.12 to +0.57 % | +-2 % | met | loop, tt |
| Settling at ss, 1.62 V, 85 C | 274 to 326 cycles | 200 cycles | not met | loop, ss_cold at 85 C |
| Ripple, tuned cutoff, HD3 at ss, 1.62 V, 85 C | 0.67 to 0.90 dB; -1.59 to +0.33 %; -46.2 dBc | 0.8 dB, +-5 %, -40 dBc | ripple not met at band 4 | loop, ss_cold at 85 C |
| V_ctrl ripple at ff, 1.98 V, 0 C | 0.0095 to 0.030 % | 0.5 % | met | loop, ff_hot at 0 C |
| Ripple, tuned cutoff, HD3 at ff, 1.98 V, 0 C | 0.86 to 0.95 dB; -3.83 to -0.98 %; -44.6 dBc | 0.8 dB, +-5 %, -40 dBc | ripple not met | loop, ff_hot at 0 C |
| Ripple and HD3 at ff, 1.62 V, 85 C | 0.88 to 0.93 dB; -46.4 dBc | 0.8 dB, -40 dBc | ripple not met | loop, ff_hot at 1.62 V |
| Operating-point V_ctrl against the held V_ctrl | 0.0005 to 0.0017 mV | 0.1 mV | met | loop, every corner |
| Timepoints of one closed-loop run | 14,148 to 23,941 | 25,000 | met | loop, every corner |
| Least mux-to-reset gap, band 4 | 14.18 to 14.28 ns | 13 ns | met | loop, every corner |
| Cell compression k at 0.8 and 1.2 times the nominal gm | -1.09 to +0.44 per V^2 | +-0.5 per V^2 | not met | gm, every corner |
| Cell output common mode against vcm | -12.6 to +2.2 mV | +-20 mV | met | gm, every corner |
| Cell gm at V_ctrl = vdd - 0.35 V | 1.49 to 1.65 times | 1.8 times | not met | gm, every corner |
| Cell net phase error at fc, antisymmetric part | -2.16 to +0.44 deg | +-0.3 deg | not met | gm, every corner |
| Cell input offset, one sigma | 2.69 mV | 1.4 mV | not met | gm_offset, ss_cold, 30 samples |
| Fundamental-to-DC ratio, full against half amplitude, wave at 0.9 to 1.1 | 1.00 to 4.81 % | 1 % | not met | ladder, ss_cold and ff_hot |
| Tuning phases from tune held high | 1 | exactly 1 | met | seq, tt |
| Hold leakage, GMIN included | 0.88 pA | 5 pA | met | vhold, ff_hot |
| Tuning chain integrates toward lock | yes, bands 0, 2, 4 | yes | met | tuning, tt |
| Tuning chain's systematic error at lock (stretch) | -2.00 to +0.59 % | +-0.6 % | not met | tuning, every corner |
| Detector droop over one read window | 0.0004 to 0.035 mV | 0.1 mV | met | detector, every corner |

The cell's own phase error is that of the bare extracted cell; in the ladder
a 450 Ohm resistor at each cell's inputs offsets it (doc/design_notes.rst,
section 7), which the ripple rows judge. The drawn transconductor is also
judged on Magic's own extraction in signoff/gm_cell.toml, whose run in the
same clone ended in SIGNOFF PASS. Its figures, from a run of the same
configuration on the same cell in the working tree, are given in the
following table.

| Row | Figure | Bound | Status | Run |
|---|---|---|---|---|
| DRC, KLayout and Magic | 0 errors | 0 | met | drc |
| LVS against cells/gm_cell.spice | match | match | met | lvs |
| CMFB phase margin, extracted, bands 0 and 4 | 51.0 to 79.7 deg | 45 deg | met | gm, every corner |
| Differential output conductance, extracted, bands 0 and 4 | 0.099 to 1.78 uS | above 0 | met | gm, every corner |

The layout (181.9 by 74.9 um, drawn by layout/gm_cell.py) is shown below.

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

The tests (unit tests, then both sign-off configurations, about 36 minutes on
8 cores):

```
make test
```

Two more targets are run outside CI, and their results are recorded in
doc/design_notes.rst: `make crossings` (each block's shortest bench and the
loop at the crossings of the specified ranges) and `make montecarlo` (the
closed loop at ss_cold, band 4, with 30 mismatch samples). The Monte Carlo
run does not meet its row: one sample of 30 locked 96.9% low and one did
not finish (design notes, section 11).

The committed plot shows V_ctrl during power-up at tt, band 4 (the loop
bench at tt, band 4, 27 C, 1.8 V, as `make tune` runs it, on the circuits
of commit a1cecec, with the extracted gm_cell). The preset brings V_ctrl
to about 1.16 V by 1.6 us, the loop settles at 1.182 V within 59 clock
cycles after the supply reaches 90%, and busy falls at 9.47 us, where the
tuned cutoff is 17.704 MHz (+0.22%).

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
