*================================================================
* tuning_drive.spice    ladder output node and schedule for chain benches
*================================================================
*----------------------------------------------------------------
* Force
*----------------------------------------------------------------
Vdd    vdd    0     {vdd}
Vcm    vcm    0     {vdd/2}
Iref   vdd    vbn   10u
XMref  vbn    vbn   0  0  sky130_fd_pr__nfet_01v8  W=4  L=2  nf=1  as=1.16  ad=1.16  ps=8.58  pd=8.58
Iint   vdd    ibint {1u*2**band}

* V_ctrl and the integrator output are set by the deck's control block
Vctrl  vctrl  0     DC 1.12  PWL(0 1.12)
Vint   vint   0     DC 1.12  PWL(0 1.12)

* band decode
Ven0   en0    0     {vdd}
Ven1   en1    0     {band >= 1 ? vdd : 0}
Ven2   en2    0     {band >= 2 ? vdd : 0}
Ven3   en3    0     {band >= 3 ? vdd : 0}
Ven4   en4    0     {band >= 4 ? vdd : 0}
Venb0  enb0   0     0
Venb1  enb1   0     {band >= 1 ? 0 : vdd}
Venb2  enb2   0     {band >= 2 ? 0 : vdd}
Venb3  enb3   0     {band >= 3 ? 0 : vdd}
Venb4  enb4   0     {band >= 4 ? 0 : vdd}

*----------------------------------------------------------------
* Ladder output node
*----------------------------------------------------------------
* The node is built as in the ladder: two cells from node 3, the load cell,
* the output capacitor, wire and estimated detector loads, and the next
* stage. Node 3 itself carries the ideal lock waveform (node3.spice), so the
* output node has its real impedance and its own recovery from any kick.
* The input resistors, XK4 and the fixed loads must follow
* netlist/ladder.spice.
XD1    gd1p  gd1n  outp  outn  vctrl vcm en0 en1 en2 en3 en4 enb0 enb1 enb2 enb3 enb4 vbn vdd 0 gm_cell
XRd1P   n3p   gd1p  sky130_fd_pr__res_generic_po  W=1  L=9.34
XRd1N   n3n   gd1n  sky130_fd_pr__res_generic_po  W=1  L=9.34
XD2    gd2p  gd2n  outp  outn  vctrl vcm en0 en1 en2 en3 en4 enb0 enb1 enb2 enb3 enb4 vbn vdd 0 gm_cell
XRd2P   n3p   gd2p  sky130_fd_pr__res_generic_po  W=1  L=9.34
XRd2N   n3n   gd2n  sky130_fd_pr__res_generic_po  W=1  L=9.34
XD3    gd3p  gd3n  outp  outn  vctrl vcm en0 en1 en2 en3 en4 enb0 enb1 enb2 enb3 enb4 vbn vdd 0 gm_cell
XRd3P   outn   gd3p  sky130_fd_pr__res_generic_po  W=1  L=9.34
XRd3N   outp   gd3n  sky130_fd_pr__res_generic_po  W=1  L=9.34
XK4    outp  outn  sky130_fd_pr__cap_mim_m3_1  W={22.21*sqrt(cap_scale)}  L={22.21*sqrt(cap_scale)}
Cwp    outp  0     15f
Cwn    outn  0     15f
Cdp    outp  0     40f
Cdn    outn  0     40f
Clp    outp  0     0.2p
Cln    outn  0     0.2p

*----------------------------------------------------------------
* Schedule
*----------------------------------------------------------------
* group P resets and mux
Vrpa   rst_pa   0  PULSE(0 {vdd} {0.5*tper}  {edge} {edge} {0.25*tper-edge} {2*tper})
Vrbpa  rstb_pa  0  PULSE({vdd} 0 {0.5*tper}  {edge} {edge} {0.25*tper-edge} {2*tper})
Vrpb   rst_pb   0  PULSE(0 {vdd} {1.5*tper}  {edge} {edge} {0.25*tper-edge} {2*tper})
Vrbpb  rstb_pb  0  PULSE({vdd} 0 {1.5*tper}  {edge} {edge} {0.25*tper-edge} {2*tper})
Vsp    sel_p    0  PULSE(0 {vdd} {1.25*tper} {edge} {edge} {tper-edge}      {2*tper})
Vsbp   selb_p   0  PULSE({vdd} 0 {1.25*tper} {edge} {edge} {tper-edge}      {2*tper})

* group V resets and mux
Vrva   rst_va   0  PULSE(0 {vdd} 0           {edge} {edge} {0.25*tper-edge} {2*tper})
Vrbva  rstb_va  0  PULSE({vdd} 0 0           {edge} {edge} {0.25*tper-edge} {2*tper})
Vrvb   rst_vb   0  PULSE(0 {vdd} {tper}      {edge} {edge} {0.25*tper-edge} {2*tper})
Vrbvb  rstb_vb  0  PULSE({vdd} 0 {tper}      {edge} {edge} {0.25*tper-edge} {2*tper})
Vsv    sel_v    0  PULSE(0 {vdd} {0.75*tper} {edge} {edge} {tper-edge}      {2*tper})
Vsbv   selb_v   0  PULSE({vdd} 0 {0.75*tper} {edge} {edge} {tper-edge}      {2*tper})

*----------------------------------------------------------------
* DUT
*----------------------------------------------------------------
* Holds start near their extremes on the ideal ladder, since an
* integrator that starts saturated takes ten periods to recover.
.ic v(xdut.xpp.hold_a)={vdd/2+0.127}  v(xdut.xpp.hold_b)={vdd/2+0.127}
.ic v(xdut.xpn.hold_a)={vdd/2-0.127}  v(xdut.xpn.hold_b)={vdd/2-0.127}
.ic v(xdut.xvp.hold_a)={vdd/2+0.007}  v(xdut.xvp.hold_b)={vdd/2+0.007}
.ic v(xdut.xvn.hold_a)={vdd/2-0.007}  v(xdut.xvn.hold_b)={vdd/2-0.007}

Xdut  outp outn rst_pa rstb_pa rst_pb rstb_pb rst_va rstb_va rst_vb rstb_vb
+ sel_p selb_p sel_v selb_v vbn ibint vint vdd 0  tuning
