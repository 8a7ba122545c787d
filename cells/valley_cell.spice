*================================================================
* valley_cell.spice    valley detector cell with subthreshold charger
*================================================================
.subckt valley_cell in hold rst rstb vbn vdd vss

* tail bias
XB1   pb    vbn   vss   vss  sky130_fd_pr__nfet_01v8      W=4     L=2     nf=1  as=1.16  ad=1.16  ps=8.58   pd=8.58   $ 10 uA copy of vbn
XB2   pb    pb    vdd   vdd  sky130_fd_pr__pfet_01v8      W=4     L=2     nf=1  as=1.16  ad=1.16  ps=8.58   pd=8.58
XT    tail  pb    vdd   vdd  sky130_fd_pr__pfet_01v8      W=8     L=2     nf=2  as=2.32  ad=1.16  ps=17.16  pd=8.58   $ 20 uA tail, 0.2 V left at ss_cold

* amplifier
XM1   x     in    tail  vdd  sky130_fd_pr__pfet_01v8_lvt  W=16    L=0.5   nf=4  as=3.48  ad=2.32  ps=25.74  pd=17.16  $ wide lvt pair keeps the tail in saturation at 1.62 V
XM2   d2    sense tail  vdd  sky130_fd_pr__pfet_01v8_lvt  W=16    L=0.5   nf=4  as=3.48  ad=2.32  ps=25.74  pd=17.16
XM3   d2    d2    vss   vss  sky130_fd_pr__nfet_01v8_lvt  W=16    L=1     nf=4  as=3.48  ad=2.32  ps=25.74  pd=17.16  $ low density puts x at balance below the charger's threshold
XM4   x     d2    vss   vss  sky130_fd_pr__nfet_01v8_lvt  W=16    L=1     nf=4  as=3.48  ad=2.32  ps=25.74  pd=17.16

* charger
XMC   sense x     vss   vss  sky130_fd_pr__nfet_01v8      W=0.84  L=1     nf=1  as=0.24  ad=0.24  ps=2.26   pd=2.26   $ narrow standard Vt device, subthreshold at balance, so the hold creeps little

* series resistor zero, as in the peak cell
XRZ   sense hold  vss   sky130_fd_pr__res_high_po  w=1  l=7.3                                                       $ 2.5 kOhm, zero near 130 MHz with the hold

* hold
XC1   hold  vss   sky130_fd_pr__cap_mim_m3_1  W=15.8  L=15.8                                                            $ 0.5 pF, as in the peak cell

* reset to the input
XR1   hold  rst   in    vss  sky130_fd_pr__nfet_01v8      W=8     L=0.15  nf=2  as=1.74  ad=1.16  ps=13.16  pd=8.58   $ settles 0.5 pF within a quarter period at band 4, ss_cold
XR2   hold  rstb  in    vdd  sky130_fd_pr__pfet_01v8      W=8     L=0.15  nf=2  as=1.74  ad=1.16  ps=13.16  pd=8.58   $ equal to XR1, so the injected charges roughly cancel

.ends
