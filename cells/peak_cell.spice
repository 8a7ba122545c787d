*================================================================
* peak_cell.spice    peak detector cell with subthreshold charger
*================================================================
.subckt peak_cell in hold rst rstb lvl vbn vdd vss

* amplifier
XT    tail  vbn   vss   vss  sky130_fd_pr__nfet_01v8      W=32    L=2     nf=8  as=5.8   ad=4.64  ps=45.74  pd=37.16  $ 80 uA, eight vbn units, keeps the output node fast
XM1   x     in    tail  vss  sky130_fd_pr__nfet_01v8_lvt  W=16    L=0.5   nf=4  as=3.48  ad=2.32  ps=25.74  pd=17.16  $ 8 um2 for offset, short so that the output pole stays above 20 MHz
XM2   d2    sense tail  vss  sky130_fd_pr__nfet_01v8_lvt  W=16    L=0.5   nf=4  as=3.48  ad=2.32  ps=25.74  pd=17.16
XM3   d2    d2    vdd   vdd  sky130_fd_pr__pfet_01v8_lvt  W=8     L=0.5   nf=2  as=2.32  ad=1.16  ps=17.16  pd=8.58   $ lvt diode sets x at balance near vdd - 0.6 V
XM4   x     d2    vdd   vdd  sky130_fd_pr__pfet_01v8_lvt  W=8     L=0.5   nf=2  as=2.32  ad=1.16  ps=17.16  pd=8.58

* charger
XMC   sense x     vdd   vdd  sky130_fd_pr__pfet_01v8      W=12    L=0.25  nf=2  as=3.48  ad=1.74  ps=25.16  pd=12.58  $ standard Vt against the lvt diode, so it idles at nA; short, for current with little gate load on x

* The amplifier senses the charger side of a series resistor, whose zero
* keeps the loop stable when the charger carries microamperes.
XRZ   sense hold  vss   sky130_fd_pr__res_high_po  w=1  l=5.8                                                       $ 2 kOhm, so the hold lags its drive by 1 ns

* hold
XC1   hold  vss   sky130_fd_pr__cap_mim_m3_1  W=15.8  L=15.8                                                            $ 0.5 pF, charged at 10 V/us at band 4

* reset
* The hold is reset to lvl, a level below the extreme, never to the input,
* because a hold that still carries the last peak would kick the filter's
* output node. The amplifier's outputs are shorted meanwhile, so the
* charger idles and x starts the track from its balance, not from a rail.
XR1   hold  rst   lvl   vss  sky130_fd_pr__nfet_01v8      W=8     L=0.15  nf=2  as=1.74  ad=1.16  ps=13.16  pd=8.58   $ settles 0.5 pF within a quarter period at band 4, ss_cold
XR2   hold  rstb  lvl   vdd  sky130_fd_pr__pfet_01v8      W=8     L=0.15  nf=2  as=1.74  ad=1.16  ps=13.16  pd=8.58   $ equal to XR1
XRC   x     rstb  d2    vdd  sky130_fd_pr__pfet_01v8      W=2     L=0.15  nf=1  as=0.58  ad=0.58  ps=4.58   pd=4.58   $ PMOS, since x and d2 sit 0.6 V below vdd

.ends
