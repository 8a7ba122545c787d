*================================================================
* tuning_drive.spice    bias, ladder waveform and schedule for chain benches
*================================================================
*----------------------------------------------------------------
* Force
*----------------------------------------------------------------
Vdd    vdd   0     {vdd}
Vcm    vcm   0     {vdd/2}
Iref   vdd   vbn   10u
XMref  vbn   vbn   0  0  sky130_fd_pr__nfet_01v8  W=4  L=2  nf=1  as=1.16  ad=1.16  ps=8.58  pd=8.58
Iint   vdd   ibint {1u*2**band}
Vint   vint  0     {vdd/2}

* ladder output through its own source impedance
Rsp    wave_p  outp  1k
Rsn    wave_n  outn  1k
Csp    outp    0     200f
Csn    outn    0     200f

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
Xdut  outp outn rst_pa rstb_pa rst_pb rstb_pb rst_va rstb_va rst_vb rstb_vb
+ sel_p selb_p sel_v selb_v vbn ibint vint vdd 0  tuning

