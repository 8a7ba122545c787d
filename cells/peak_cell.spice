*================================================================
* peak_cell.spice    peak detector cell, auto-zeroed at reset
*================================================================
.subckt peak_cell in hold rst rstb lvl vbn vdd vss

* input switch
* During reset the pair's input gate is moved from in to sense, so both
* gates see the same voltage while the amplifier is zeroed.
XS1N  g1    rstb  in    vss  sky130_fd_pr__nfet_01v8_lvt  W=4     L=0.15  nf=1  as=1.16  ad=1.16  ps=8.58   pd=8.58   $ wide, so its pole stays far above the tracking loop's crossover
XS1P  g1    rst   in    vdd  sky130_fd_pr__pfet_01v8      W=8     L=0.15  nf=2  as=2.32  ad=1.16  ps=17.16  pd=8.58
XS2N  g1    rst   sense vss  sky130_fd_pr__nfet_01v8_lvt  W=1     L=0.15  nf=1  as=0.29  ad=0.29  ps=2.58   pd=2.58
XS2P  g1    rstb  sense vdd  sky130_fd_pr__pfet_01v8      W=2     L=0.15  nf=1  as=0.58  ad=0.58  ps=4.58   pd=4.58

* amplifier
XT    tail  vbn   vss   vss  sky130_fd_pr__nfet_01v8      W=32    L=2     nf=8  as=5.8   ad=4.64  ps=45.74  pd=37.16  $ 80 uA, eight vbn units, keeps the output node fast
XM1   x     g1    tail  vss  sky130_fd_pr__nfet_01v8_lvt  W=16    L=0.5   nf=4  as=3.48  ad=2.32  ps=25.74  pd=17.16  $ short, so that the output pole stays above 20 MHz
XM2   d2    sense tail  vss  sky130_fd_pr__nfet_01v8_lvt  W=16    L=0.5   nf=4  as=3.48  ad=2.32  ps=25.74  pd=17.16
XM3   d2    d2    vdd   vdd  sky130_fd_pr__pfet_01v8_lvt  W=8     L=0.5   nf=2  as=2.32  ad=1.16  ps=17.16  pd=8.58   $ lvt diode sets x at balance near vdd - 0.6 V
XM4   x     d2    vdd   vdd  sky130_fd_pr__pfet_01v8_lvt  W=8     L=0.5   nf=2  as=2.32  ad=1.16  ps=17.16  pd=8.58

* offset store
* The sink draws 10 uA more from x than the mirror gives, and XMA supplies
* it. XMA is a diode during reset, so its held gate cancels the offset of
* the pair and mirror. Before the first reset the store holds whatever
* leakage left on it; the first reset sets it.
XTA   x     vbn   vss   vss  sky130_fd_pr__nfet_01v8      W=4     L=2     nf=1  as=1.16  ad=1.16  ps=8.58   pd=8.58   $ 10 uA, about four sigma of the pair's offset current
XMA   x     za    vdd   vdd  sky130_fd_pr__pfet_01v8_lvt  W=2.5   L=0.5   nf=1  as=0.73  ad=0.73  ps=5.58   pd=5.58   $ above the diode's density, so the charger idles lower at balance
XCA   za    vdd   sky130_fd_pr__cap_mim_m3_1  W=7  L=7                                                                $ 0.1 pF, settles within a reset at band 4
XRCN  x     rst   za    vss  sky130_fd_pr__nfet_01v8_lvt  W=1     L=0.15  nf=1  as=0.29  ad=0.29  ps=2.58   pd=2.58
XRCP  x     rstb  za    vdd  sky130_fd_pr__pfet_01v8      W=2     L=0.15  nf=1  as=0.58  ad=0.58  ps=4.58   pd=4.58   $ a PMOS alone does not turn on at ss_cold, 1.62 V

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
* output node.
XR1   hold  rst   lvl   vss  sky130_fd_pr__nfet_01v8      W=8     L=0.15  nf=2  as=1.74  ad=1.16  ps=13.16  pd=8.58   $ settles 0.5 pF within a quarter period at band 4, ss_cold
XR2   hold  rstb  lvl   vdd  sky130_fd_pr__pfet_01v8      W=8     L=0.15  nf=2  as=1.74  ad=1.16  ps=13.16  pd=8.58   $ equal to XR1

.ends
