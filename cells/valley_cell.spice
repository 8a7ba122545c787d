*================================================================
* valley_cell.spice    valley detector cell, auto-zeroed at reset
*================================================================
.subckt valley_cell in hold rst rstb lvl vbn vdd vss

* input switch, as in the peak cell
XS1N  g1    rstb  in    vss  sky130_fd_pr__nfet_01v8_lvt  W=4     L=0.15  nf=1  as=1.16  ad=1.16  ps=8.58   pd=8.58
XS1P  g1    rst   in    vdd  sky130_fd_pr__pfet_01v8      W=8     L=0.15  nf=2  as=2.32  ad=1.16  ps=17.16  pd=8.58
XS2N  g1    rst   sense vss  sky130_fd_pr__nfet_01v8_lvt  W=1     L=0.15  nf=1  as=0.29  ad=0.29  ps=2.58   pd=2.58
XS2P  g1    rstb  sense vdd  sky130_fd_pr__pfet_01v8      W=2     L=0.15  nf=1  as=0.58  ad=0.58  ps=4.58   pd=4.58

* tail bias
XB1   pb    vbn   vss   vss  sky130_fd_pr__nfet_01v8      W=4     L=2     nf=1  as=1.16  ad=1.16  ps=8.58   pd=8.58   $ 10 uA copy of vbn
XB2   pb    pb    vdd   vdd  sky130_fd_pr__pfet_01v8      W=4     L=2     nf=1  as=1.16  ad=1.16  ps=8.58   pd=8.58
XT    tail  pb    vdd   vdd  sky130_fd_pr__pfet_01v8      W=16    L=2     nf=4  as=3.48  ad=2.32  ps=25.74  pd=17.16  $ 40 uA tail, 0.2 V left at ss_cold

* amplifier
XM1   x     g1    tail  vdd  sky130_fd_pr__pfet_01v8_lvt  W=32    L=0.5   nf=8  as=6.09  ad=4.64  ps=45.74  pd=37.16  $ wide lvt pair keeps the tail in saturation at 1.62 V
XM2   d2    sense tail  vdd  sky130_fd_pr__pfet_01v8_lvt  W=32    L=0.5   nf=8  as=6.09  ad=4.64  ps=45.74  pd=37.16
XM3   d2    d2    vss   vss  sky130_fd_pr__nfet_01v8_lvt  W=16    L=1     nf=4  as=3.48  ad=2.32  ps=25.74  pd=17.16  $ low density puts x at balance below the charger's threshold
XM4   x     d2    vss   vss  sky130_fd_pr__nfet_01v8_lvt  W=16    L=1     nf=4  as=3.48  ad=2.32  ps=25.74  pd=17.16

* offset store, as in the peak cell with the polarities swapped
XTA   x     pb    vdd   vdd  sky130_fd_pr__pfet_01v8      W=4     L=2     nf=1  as=1.16  ad=1.16  ps=8.58   pd=8.58   $ 10 uA, fast enough for the store to settle at band 4
XMA   x     za    vss   vss  sky130_fd_pr__nfet_01v8_lvt  W=10    L=1     nf=2  as=2.9   ad=1.45  ps=21.16  pd=10.58
XCA   za    vss   sky130_fd_pr__cap_mim_m3_1  W=7  L=7                                                                $ 0.1 pF
XRCN  x     rst   za    vss  sky130_fd_pr__nfet_01v8      W=1     L=0.15  nf=1  as=0.29  ad=0.29  ps=2.58   pd=2.58
XRCP  x     rstb  za    vdd  sky130_fd_pr__pfet_01v8      W=2     L=0.15  nf=1  as=0.58  ad=0.58  ps=4.58   pd=4.58   $ never on near 0.5 V, here to cancel XRCN's injected charge

* charger
XMC   sense x     vss   vss  sky130_fd_pr__nfet_01v8      W=1.05  L=0.5   nf=1  as=0.3   ad=0.3   ps=2.68   pd=2.68   $ standard Vt, subthreshold at balance, so the hold creeps little; short, for current with little gate load on x

* series resistor zero, as in the peak cell
XRZ   sense hold  vss   sky130_fd_pr__res_high_po  w=1  l=4.3                                                       $ 1.5 kOhm, so the hold lags its drive by 0.75 ns

* hold
XC1   hold  vss   sky130_fd_pr__cap_mim_m3_1  W=15.8  L=15.8                                                            $ 0.5 pF, as in the peak cell

* reset
* The hold is reset to lvl, a level above the extreme, as in the peak cell.
XR1   hold  rst   lvl   vss  sky130_fd_pr__nfet_01v8      W=8     L=0.15  nf=2  as=1.74  ad=1.16  ps=13.16  pd=8.58   $ settles 0.5 pF within a quarter period at band 4, ss_cold
XR2   hold  rstb  lvl   vdd  sky130_fd_pr__pfet_01v8      W=8     L=0.15  nf=2  as=1.74  ad=1.16  ps=13.16  pd=8.58   $ equal to XR1

.ends
