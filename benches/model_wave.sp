*================================================================
* model_wave.sp    ladder and tuning chain under the tuning wave
*================================================================

*----------------------------------------------------------------
* Include
*----------------------------------------------------------------
.include ../netlist/ladder.spice
.include ../netlist/tuning.spice
.include ref_source.spice

*----------------------------------------------------------------
* Parameters
*----------------------------------------------------------------
* vset is the V_ctrl held on the ladder and on the integrator's output.
.param cap_scale = 1.0
.param vset      = 1.1
.param tper      = {1/(1.104e6*pow(2, band))}
.param edge      = 0.2n

*----------------------------------------------------------------
* Supplies, reference and band
*----------------------------------------------------------------
Vdd    vdd    0  {vdd}
Iref   feed   0  10u
Xref   ibias  feed  vdd  ref_source
Ven0   en0    0  {vdd}
Ven1   en1    0  {band >= 1 ? vdd : 0}
Ven2   en2    0  {band >= 2 ? vdd : 0}
Ven3   en3    0  {band >= 3 ? vdd : 0}
Ven4   en4    0  {band >= 4 ? vdd : 0}
Venb0  enb0   0  0
Venb1  enb1   0  {band >= 1 ? 0 : vdd}
Venb2  enb2   0  {band >= 2 ? 0 : vdd}
Venb3  enb3   0  {band >= 3 ? 0 : vdd}
Venb4  enb4   0  {band >= 4 ? 0 : vdd}
Vtper  tper_node  0  {tper}
Rtper  tper_node  0  1meg

*----------------------------------------------------------------
* Tuning wave and input mux
*----------------------------------------------------------------
* sq rises at t = 0, the reference of the detector schedule below.
Vsq    sq     0  PULSE(0 {vdd} 0 {edge} {edge} {0.5*tper-edge} {tper})
Vsqb   sqb    0  PULSE({vdd} 0 0 {edge} {edge} {0.5*tper-edge} {tper})
Vtm    tm     0  {vdd}
Vtmb   tmb    0  0
Rinp   vcm    inp  100
Rinn   vcm    inn  100

*----------------------------------------------------------------
* Detector schedule
*----------------------------------------------------------------
Vrpa   rst_pa   0  PULSE(0 {vdd} {0.5*tper}  {edge} {edge} {0.25*tper-edge} {2*tper})
Vrbpa  rstb_pa  0  PULSE({vdd} 0 {0.5*tper}  {edge} {edge} {0.25*tper-edge} {2*tper})
Vrpb   rst_pb   0  PULSE(0 {vdd} {1.5*tper}  {edge} {edge} {0.25*tper-edge} {2*tper})
Vrbpb  rstb_pb  0  PULSE({vdd} 0 {1.5*tper}  {edge} {edge} {0.25*tper-edge} {2*tper})
Vsp    sel_p    0  PULSE(0 {vdd} {1.25*tper} {edge} {edge} {tper-edge}      {2*tper})
Vsbp   selb_p   0  PULSE({vdd} 0 {1.25*tper} {edge} {edge} {tper-edge}      {2*tper})
Vrva   rst_va   0  PULSE(0 {vdd} 0           {edge} {edge} {0.25*tper-edge} {2*tper})
Vrbva  rstb_va  0  PULSE({vdd} 0 0           {edge} {edge} {0.25*tper-edge} {2*tper})
Vrvb   rst_vb   0  PULSE(0 {vdd} {tper}      {edge} {edge} {0.25*tper-edge} {2*tper})
Vrbvb  rstb_vb  0  PULSE({vdd} 0 {tper}      {edge} {edge} {0.25*tper-edge} {2*tper})
Vsv    sel_v    0  PULSE(0 {vdd} {0.75*tper} {edge} {edge} {tper-edge}      {2*tper})
Vsbv   selb_v   0  PULSE({vdd} 0 {0.75*tper} {edge} {edge} {tper-edge}      {2*tper})

*----------------------------------------------------------------
* Held V_ctrl
*----------------------------------------------------------------
* The integrator's output is held at V_ctrl, as in the loop at lock, and
* its source takes the integrator's current.
Vctrl  vctrl  0  {vset}
Vint   vint   0  {vset}

*----------------------------------------------------------------
* DUT
*----------------------------------------------------------------
XBIAS  ibias en0 en1 en2 en3 en4 enb0 enb1 enb2 enb3 enb4 vbn ibint vcm vpreset vhi vlo vdd 0  bias_gen
XSQ    sq sqb vcm vhi vlo sqp sqn vdd 0  sq_gen
XMUX   inp inn sqp sqn tm tmb fp fn vdd 0  input_mux
XLAD   fp fn outp outn vctrl vcm en0 en1 en2 en3 en4 enb0 enb1 enb2 enb3 enb4 vbn vdd 0  ladder
Cnextp outp  0  0.2p
Cnextn outn  0  0.2p
Xdut   outp outn rst_pa rstb_pa rst_pb rstb_pb rst_va rstb_va rst_vb rstb_vb
+      sel_p selb_p sel_v selb_v vbn ibint vint vdd 0  tuning

.ic v(xdut.xpp.hold_a)={vdd/2+0.127}  v(xdut.xpp.hold_b)={vdd/2+0.127}
.ic v(xdut.xpn.hold_a)={vdd/2-0.127}  v(xdut.xpn.hold_b)={vdd/2-0.127}
.ic v(xdut.xvp.hold_a)={vdd/2+0.007}  v(xdut.xvp.hold_b)={vdd/2+0.007}
.ic v(xdut.xvn.hold_a)={vdd/2-0.007}  v(xdut.xvn.hold_b)={vdd/2-0.007}

.option klu noopiter

*----------------------------------------------------------------
* Measure
*----------------------------------------------------------------
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
set periods = 6
save outp outn fp fn vint#branch tper_node

op
let tp = v(tper_node)
let tstop = $periods*tp
let tstep = tp/256
set tstop = $&tstop
set tstep = $&tstep
tran $tstep $tstop 0 $tstep
let vd = v(outp) - v(outn)
let vin = v(fp) - v(fn)
let iint = vint#branch
wrdata wave.txt vd vin iint
rusage time
.endc
.end
