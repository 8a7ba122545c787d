*================================================================
* valley_cell.spice    valley detector cell with subthreshold charger
*================================================================
.subckt valley_cell in hold rst rstb lvl vbn vdd vss

* tail bias
XB1   pb    vbn   vss   vss  sky130_fd_pr__nfet_01v8      W=4     L=2     nf=1  as=1.16  ad=1.16  ps=8.58   pd=8.58   $ 10 uA copy of vbn
XB2   pb    pb    vdd   vdd  sky130_fd_pr__pfet_01v8      W=4     L=2     nf=1  as=1.16  ad=1.16  ps=8.58   pd=8.58
XT    tail  pb    vdd   vdd  sky130_fd_pr__pfet_01v8      W=16    L=2     nf=4  as=3.48  ad=2.32  ps=25.74  pd=17.16  $ 40 uA tail, 0.2 V left at ss_cold

* amplifier
XM1   x     in    tail  vdd  sky130_fd_pr__pfet_01v8_lvt  W=32    L=0.5   nf=8  as=6.09  ad=4.64  ps=45.74  pd=37.16  $ wide lvt pair keeps the tail in saturation at 1.62 V, 16 um2 for offset
XM2   d2    sense tail  vdd  sky130_fd_pr__pfet_01v8_lvt  W=32    L=0.5   nf=8  as=6.09  ad=4.64  ps=45.74  pd=37.16
XM3   d2    d2    vss   vss  sky130_fd_pr__nfet_01v8_lvt  W=16    L=1     nf=4  as=3.48  ad=2.32  ps=25.74  pd=17.16  $ low density puts x at balance below the charger's threshold
XM4   x     d2    vss   vss  sky130_fd_pr__nfet_01v8_lvt  W=16    L=1     nf=4  as=3.48  ad=2.32  ps=25.74  pd=17.16

* charger
XMC   sense x     vss   vss  sky130_fd_pr__nfet_01v8      W=1.05  L=0.5   nf=1  as=0.3   ad=0.3   ps=2.68   pd=2.68   $ standard Vt, subthreshold at balance, so the hold creeps little; short, for current with little gate load on x

* series resistor zero, as in the peak cell
XRZ   sense hold  vss   sky130_fd_pr__res_high_po  w=1  l=4.3                                                       $ 1.5 kOhm, so the hold lags its drive by 0.75 ns

* hold
XC1   hold  vss   sky130_fd_pr__cap_mim_m3_1  W=15.8  L=15.8                                                            $ 0.5 pF, as in the peak cell

* reset
* The hold is reset to lvl, a level above the extreme, as in the peak cell,
* with the amplifier's outputs shorted.
XR1   hold  rst   lvl   vss  sky130_fd_pr__nfet_01v8      W=8     L=0.15  nf=2  as=1.74  ad=1.16  ps=13.16  pd=8.58   $ settles 0.5 pF within a quarter period at band 4, ss_cold
XR2   hold  rstb  lvl   vdd  sky130_fd_pr__pfet_01v8      W=8     L=0.15  nf=2  as=1.74  ad=1.16  ps=13.16  pd=8.58   $ equal to XR1
XRC   x     rst   d2    vss  sky130_fd_pr__nfet_01v8      W=2     L=0.15  nf=1  as=0.58  ad=0.58  ps=4.58   pd=4.58   $ NMOS, since x and d2 sit near 0.45 V

.ends
