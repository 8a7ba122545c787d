# frisk-gyrator

frisk-gyrator is a self-tuned, fully differential fourth-order 0.5 dB Chebyshev
gm-C low-pass filter for the receive path of a DMT VDSL line card, on SKY130 at
1.8 V. Its cutoff is programmable to 1.104 x 2^n MHz (n = 0 to 4). The filter
tunes itself without a replica: in tuning mode the ladder is fed a square wave
at its own target cutoff, and the loop holds the output's differential peak at
19 times its differential valley, which puts the -3 dB point on the square
wave's frequency.

All analog blocks are first-cut schematics on the kit's devices, simulated with
junction areas and estimated wire loads. Nothing is drawn yet.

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

No block is drawn yet, so every figure is from the schematic. A row that is
not met stands in signoff/pending with its figure and reason, so the run ends
in SIGNOFF OPEN, which is not a sign-off.

The following table gives the locked rows. Each figure comes from the bench named in its last column, run by `signoff run signoff/filter.toml` on the schematics at the corners shown (tt, ss_cold at 1.62 V and 0 C, ff_hot at 1.98 V and 85 C).

| Row | Figure | Limit | Status | Run |
|---|---|---|---|---|
| Tuned cutoff error, typical, bands 0 to 4 | -4.27 to +0.26 % | +-5 % | met | loop, tt |
| Tuned cutoff error, bands 2 and 4, capacitors 0.8 to 1.2 | -7.76 to +7.65 % | +-5 % | 4 of 18 runs outside | loop, every corner |
| Cutoff error from detector and integrator mismatch, \|mean\| + 3 sigma | 3.69 % (band 2), 4.70 % (band 4) | 3 % | not met | offset, ss_cold, 30 samples |
| Passband ripple, next stage 0.1 to 0.3 pF a leg | 0.40 to 0.66 dB | 0.8 dB | met | loop, every corner |
| HD3, 150 mVpp at 1 MHz, band 4 | -50.7 to -39.8 dBc | -40 dBc | not met at ff_hot | loop, every corner |
| Power while tuning, band 4 | 4.45 mW | 8 mW | met | loop, tt |
| Output noise, 1 kHz to cutoff, band 4 (estimate) | 295 uV | 250 uV (stretch) | not met | loop, tt |
| Settling to 1 % of V_ctrl, bands 2 and 4 | 50 to 180 cycles | 200 cycles | met | loop, every corner |
| Drift in 10 ms after freeze, 85 C | 0.18 to 0.29 % | 1 % | met | loop, ff_hot |
| V_ctrl ripple, last 16 tuning periods | 0.017 to 0.31 % | 0.5 % | met | loop, every corner |
| CMFB phase margin, bands 0 and 4 | 54.7 to 91.9 deg | 45 deg | met | gm, every corner |
| Differential output conductance, bands 0 and 4 | 0.013 to 1.77 uS | above 0 | met | gm, every corner |
| Detector tracking-loop phase margin, 30 nA to 2 uA | 47.8 to 56.6 deg | 45 deg | met | detector, every corner |
| Start-up, 100 ns and 100 us supply ramps | 0 to 6.90 us | 5 us | not met at ff_hot, band 0, slow ramp | startup, every corner |
| Model agreement and yield | not built | 2 %, 99 % | open | none |
| Sequencer bench, reset test, flow | not built | 0 failures, 0 slack | open | none |

The project's own rows, from the same run, are given in the following table.

| Row | Figure | Bound | Status | Run |
|---|---|---|---|---|
| Operating-point V_ctrl against the held V_ctrl | 0.0003 to 0.0016 mV | 0.1 mV | met | loop, every corner |
| Timepoints of one closed-loop run | 12,919 to 23,763 | 25,000 | met | loop, every corner |
| Least mux-to-reset gap, band 4 | 14.06 to 14.20 ns | 13 ns | met | loop, every corner |
| Cell compression k | -0.62 to +0.96 per V^2 | 0.5 per V^2 | not met | gm, every corner |
| Cell net phase error at fc | +0.47 to +1.49 deg | +-0.3 deg | not met | gm, every corner |
| Fundamental-to-DC ratio, full against half amplitude | 4.67 % | 1 % | not met | ladder, ss_cold |
| Tuning phases from tune held high | 1 | exactly 1 | met | seq, tt |
| Hold leakage, GMIN included | 0.88 pA | 5 pA | met | vhold, ff_hot |
| Tuning chain integrates toward lock | yes, bands 0, 2, 4 | yes | met | tuning, tt |
| Detector droop over 906 ns | 0.0007 to 0.0097 mV | 0.1 mV | met | detector, every corner |

## 3 Use

The project needs the sign-off command `signoff` on the PATH, with ngspice 45,
Verilator and Icarus Verilog, Yosys, and the SKY130 PDK under `$PDK_ROOT`. Only
a run that ends in `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
every failure stands in signoff/pending.

The main job sets up Python, builds the sequencer and tables from source, runs
one closed-loop tuning at typical, band 4, prints the tuned cutoff (fc_mhz and
cutoff_error_pct among the figures), and plots V_ctrl to
doc/vctrl_tt_band4.png (committed as generated by benches/plot_vctrl.py from
that run):

```
make tune
```

The tests (unit tests, then the whole sign-off run, about 17 minutes on 8
cores):

```
make test
```

The committed plot, from a run of `make tune`, shows V_ctrl during power-up at tt, band 4: the preset
brings it to about 1.1 V in 1.5 us, the loop settles at 1.124 V by 84 clock
cycles after the supply reaches 90%, and busy falls at 9.5 us, where the
tuned cutoff is 17.709 MHz (+0.26%).

![V_ctrl at tt, band 4](doc/vctrl_tt_band4.png)

## 4 Layout of the project

| Folder | Contents |
|---|---|
| cells/ | one leaf block a file, hand-written SPICE |
| netlist/ | ladder, detectors, tuning chain, sequencer wrapper and top level |
| benches/ | ngspice decks and their Python measures |
| rtl/ | tune_seq in SystemVerilog and its d_cosim build |
| sizing/ | gm/ID tables, device sizing and the ladder prototype |
| model/ | ideal ladder waveform for the tuning-chain benches |
| signoff/ | configuration, the locked limits and the pending list |
| doc/ | design review findings and design notes |
| tests/ | unit tests of the measures, the sizing and the ladder |
