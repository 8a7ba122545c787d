*================================================================
* peak_cell.spice    peak detector cell with subthreshold charger
*================================================================
.subckt peak_cell in hold rst rstb vbn vdd vss

* amplifier
XT    tail  vbn   vss   vss  sky130_fd_pr__nfet_01v8      W=16    L=2     nf=4  as=3.48  ad=2.32  ps=25.74  pd=17.16  $ 40 uA, four vbn units, keeps the output node fast
XM1   x     in    tail  vss  sky130_fd_pr__nfet_01v8_lvt  W=8     L=0.5   nf=2  as=2.32  ad=1.16  ps=17.16  pd=8.58   $ gain near 40, the output pole stays above 20 MHz
XM2   d2    sense tail  vss  sky130_fd_pr__nfet_01v8_lvt  W=8     L=0.5   nf=2  as=2.32  ad=1.16  ps=17.16  pd=8.58
XM3   d2    d2    vdd   vdd  sky130_fd_pr__pfet_01v8_lvt  W=8     L=0.5   nf=2  as=2.32  ad=1.16  ps=17.16  pd=8.58   $ lvt diode sets x at balance near vdd - 0.6 V
XM4   x     d2    vdd   vdd  sky130_fd_pr__pfet_01v8_lvt  W=8     L=0.5   nf=2  as=2.32  ad=1.16  ps=17.16  pd=8.58

* charger
XMC   sense x     vdd   vdd  sky130_fd_pr__pfet_01v8      W=10    L=0.5   nf=2  as=2.9   ad=1.45  ps=20.58  pd=10.29  $ standard Vt against the lvt diode, so it idles at nA in subthreshold and gives 6 uA at full swing

* The amplifier senses the charger side of a series resistor, whose zero
* keeps the loop stable when the charger carries microamperes.
XRZ   sense hold  vss   sky130_fd_pr__res_high_po  w=1  l=8.8                                                       $ 3 kOhm, zero near 110 MHz with the hold

* hold
XC1   hold  vss   sky130_fd_pr__cap_mim_m3_1  W=15.8  L=15.8                                                            $ 0.5 pF, charged at 10 V/us at band 4

* reset to the input
XR1   hold  rst   in    vss  sky130_fd_pr__nfet_01v8      W=8     L=0.15  nf=2  as=1.74  ad=1.16  ps=13.16  pd=8.58   $ settles 0.5 pF within a quarter period at band 4, ss_cold
XR2   hold  rstb  in    vdd  sky130_fd_pr__pfet_01v8      W=8     L=0.15  nf=2  as=1.74  ad=1.16  ps=13.16  pd=8.58   $ equal to XR1, so the injected charges roughly cancel

.ends
