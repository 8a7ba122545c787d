*================================================================
* vhold.spice    V_ctrl hold: T-switch, preset path, 40 pF
*================================================================
.subckt vhold in vctrl vpreset track trackb preset presetb ret vdd vss

* gate controls
* The middle tie closes two gate delays after the hold-side gate opens, so
* a freeze never connects vpreset to the held node.
Xhold_b   track preset vss vss vdd vdd hold_b          sky130_fd_sc_hd__nor2_1
Xhold     hold_b vss vss vdd vdd hold                  sky130_fd_sc_hd__inv_1
Xlate     hold_b vss vss vdd vdd hold_b_late           sky130_fd_sc_hd__buf_1
Xtie_b    hold_b_late preset vss vss vdd vdd tie_b     sky130_fd_sc_hd__nor2_1
Xtie      tie_b vss vss vdd vdd tie                    sky130_fd_sc_hd__inv_1

* integrator-side gate
XMin_n    mid  track   in       vss  sky130_fd_pr__nfet_01v8_lvt  W=8  L=0.15  nf=2  as=2.32  ad=1.16  ps=17.16  pd=8.58  $ lvt, since plain devices barely conduct near mid-rail at ss_cold
XMin_p    mid  trackb  in       vdd  sky130_fd_pr__pfet_01v8_lvt  W=8  L=0.35  nf=2  as=2.32  ad=1.16  ps=17.16  pd=8.58  $ shortest pfet_01v8_lvt

* middle tie
XMtie_n   mid  tie     vpreset  vss  sky130_fd_pr__nfet_01v8_lvt  W=16  L=0.15  nf=2  as=4.64  ad=2.32  ps=33.16  pd=16.58  $ off the held node, so widened for a faster preset, 1 kOhm at ss_cold
XMtie_p   mid  tie_b   vpreset  vdd  sky130_fd_pr__pfet_01v8_lvt  W=16  L=0.35  nf=2  as=4.64  ad=2.32  ps=33.16  pd=16.58  $ equal to the nfet

* hold-side gate
XMhold_n  vctrl  hold    mid    vss  sky130_fd_pr__nfet_01v8_lvt  W=8  L=0.15  nf=2  as=2.32  ad=1.16  ps=17.16  pd=8.58  $ narrow, since its drain junction is most of the held node's 1 pA at ff_hot
XMhold_p  vctrl  hold_b  mid    vdd  sky130_fd_pr__pfet_01v8_lvt  W=8  L=0.5   nf=2  as=2.32  ad=1.16  ps=17.16  pd=8.58  $ L of 0.5 cuts its leakage at vctrl = vdd-0.35 from 41 to 3 pA at ff_hot

* hold capacitor, 16 x 2.5 pF
* The capacitor returns to ret, a copy of the pair's source, so the held
* V_ctrl follows the degeneration device's source when the supply moves.
XC1   vctrl ret  sky130_fd_pr__cap_mim_m3_1  W=35.2  L=35.2  $ 2.5 pF tile, 40 pF in all keeps 5 pA under 1.3 mV in 10 ms
XC2   vctrl ret  sky130_fd_pr__cap_mim_m3_1  W=35.2  L=35.2  $ 2.5 pF tile
XC3   vctrl ret  sky130_fd_pr__cap_mim_m3_1  W=35.2  L=35.2  $ 2.5 pF tile
XC4   vctrl ret  sky130_fd_pr__cap_mim_m3_1  W=35.2  L=35.2  $ 2.5 pF tile
XC5   vctrl ret  sky130_fd_pr__cap_mim_m3_1  W=35.2  L=35.2  $ 2.5 pF tile
XC6   vctrl ret  sky130_fd_pr__cap_mim_m3_1  W=35.2  L=35.2  $ 2.5 pF tile
XC7   vctrl ret  sky130_fd_pr__cap_mim_m3_1  W=35.2  L=35.2  $ 2.5 pF tile
XC8   vctrl ret  sky130_fd_pr__cap_mim_m3_1  W=35.2  L=35.2  $ 2.5 pF tile
XC9   vctrl ret  sky130_fd_pr__cap_mim_m3_1  W=35.2  L=35.2  $ 2.5 pF tile
XC10  vctrl ret  sky130_fd_pr__cap_mim_m3_1  W=35.2  L=35.2  $ 2.5 pF tile
XC11  vctrl ret  sky130_fd_pr__cap_mim_m3_1  W=35.2  L=35.2  $ 2.5 pF tile
XC12  vctrl ret  sky130_fd_pr__cap_mim_m3_1  W=35.2  L=35.2  $ 2.5 pF tile
XC13  vctrl ret  sky130_fd_pr__cap_mim_m3_1  W=35.2  L=35.2  $ 2.5 pF tile
XC14  vctrl ret  sky130_fd_pr__cap_mim_m3_1  W=35.2  L=35.2  $ 2.5 pF tile
XC15  vctrl ret  sky130_fd_pr__cap_mim_m3_1  W=35.2  L=35.2  $ 2.5 pF tile
XC16  vctrl ret  sky130_fd_pr__cap_mim_m3_1  W=35.2  L=35.2  $ 2.5 pF tile

.ends
