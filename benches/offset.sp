*================================================================
* offset.sp    tuning-chain mismatch error, lock and 1.01
*================================================================

*----------------------------------------------------------------
* Include
*----------------------------------------------------------------
.include ../netlist/tuning.spice
.include ../build/waveforms/tuning.pwl

*----------------------------------------------------------------
* Parameters
*----------------------------------------------------------------
* six periods at f_c/f0 = 1, then six at 1.01, of the tuning stimulus; on the
* ideal ladder e moves from -0.005 to -6.215 mV, the sensitivity for 1 % of
* cutoff. The chain needs four periods to forget its start.
.param tper      = {1/(1.104e6*2**band)}
.param edge      = 0.2n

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

*----------------------------------------------------------------
* Measure
*----------------------------------------------------------------
.tran {tper/128} {12*tper} 0 {tper/128}

* the period reaches the control block as a node voltage
Vtper  tper_node  0  {tper}

.control
set num_threads=1
save vint#branch tper_node
run

* mean integrator current over the last two periods of each segment
let tp = v(tper_node)[0]
let t4 = 4*tp
let t6 = 6*tp
let t10 = 10*tp
let t12 = 12*tp
meas tran iout_lock avg vint#branch from=$&t4 to=$&t6
meas tran iout_high avg vint#branch from=$&t10 to=$&t12

let gm_us = (iout_lock-iout_high)/6.210e-3*1e6
echo "gm_us = $&gm_us"

* a chain that integrates the wrong way has no lock point to refer to
if gm_us > 0
  let e_offset_mv = iout_lock/(iout_lock-iout_high)*6.210
  let cutoff_error_pct = e_offset_mv/6.210
  echo "sign_ok = 1"
  echo "e_offset_mv = $&e_offset_mv"
  echo "cutoff_error_pct = $&cutoff_error_pct"
else
  echo "sign_ok = 0"
end
.endc
.end
