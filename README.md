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

## 2 Results

Every figure below comes from `signoff run signoff/filter.toml` on the
schematics (no extracted layout exists), at the corner named. A row that is
not met stands in signoff/pending with its figure and reason.

RESULTS_TABLE

## 3 Use

The project needs the sign-off command `signoff` on the PATH, with ngspice 45,
Verilator and Icarus Verilog, Yosys, and the SKY130 PDK under `$PDK_ROOT`. Only
a run that ends in `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
every failure stands in signoff/pending.

The main job sets up Python, builds the sequencer and tables from source, runs
one closed-loop tuning at typical, band 4, prints the tuned cutoff, and plots
V_ctrl to doc/vctrl_tt_band4.png:

```
make tune
```

The tests (unit tests, then the whole sign-off run, about 30 minutes on 8
cores):

```
make test
```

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
