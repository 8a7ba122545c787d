*================================================================
* model_gain.sp    chain gain and the ladder's offset transimpedances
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
* peak and valley are the differential extremes at lock, and vset the
* V_ctrl on the integrator's output.
.param cap_scale = 1.0
.param vset   = 1.1
.param peak   = 0.2
.param valley = {0.2/19}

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
Vlo    lo     0  0
Vhi    hi     0  {vdd}

*----------------------------------------------------------------
* DUT
*----------------------------------------------------------------
* The detectors hold still with their inputs at vcm, and bench sources
* set the held extremes that they pass to the followers, so the chain
* from the holds to the integrator's current is seen at DC.
XBIAS  ibias en0 en1 en2 en3 en4 enb0 enb1 enb2 enb3 enb4 vbn ibint vcm vpreset vhi vlo vdd 0  bias_gen
Xdut   vcm vcm hi lo hi lo hi lo hi lo lo hi lo hi vbn ibint vint vdd 0  tuning
Vint   vint   0  {vset}
Vpp    xdut.peak_p    0  {vdd/2 + peak/2}
Vpn    xdut.valley_n  0  {vdd/2 - peak/2}
Bvp    xdut.valley_p  0  V = {vdd/2 + valley/2} + 0.5m*pwl(v(step), -1, 0, 0, 0, 1, 1, 2, 0, 6, 0)
Bvn    xdut.peak_n    0  V = {vdd/2 - valley/2} - 0.5m*pwl(v(step), -1, 0, 0, 0, 1, 1, 2, 0, 6, 0)

* A cell's offset is a differential current into the state that it
* drives. Each test source pushes a current into one state of a ladder
* whose inputs sit at vcm, and the output's change is that state's
* transimpedance to the output.
Vctrl  vctrl  0  {vset}
XL     vcm vcm lout_p lout_n vctrl vcm en0 en1 en2 en3 en4 enb0 enb1 enb2 enb3 enb4 vbn vdd 0  ladder
Bnode1   xl.n1n   xl.n1p   I = 1u*pwl(v(step), -1, 0, 1, 0, 2, 1, 3, 0, 6, 0)
Bstate2  xl.s2n   xl.s2p   I = 1u*pwl(v(step), -1, 0, 2, 0, 3, 1, 4, 0, 6, 0)
Bnode3   xl.n3n   xl.n3p   I = 1u*pwl(v(step), -1, 0, 3, 0, 4, 1, 5, 0, 6, 0)
Boutput  lout_n   lout_p   I = 1u*pwl(v(step), -1, 0, 4, 0, 5, 1, 6, 0)

* The steps follow each other in one DC sweep, so that each point starts
* from the one before: the nominal, the differential valley 1 mV higher,
* then 1 uA into each state in turn.
Vstep  step  0  0

.option klu

*----------------------------------------------------------------
* Measure
*----------------------------------------------------------------
.control
set num_threads=1
option numdgt=9
save vint#branch lout_p lout_n

dc vstep 0 5 1
let current = vint#branch
let out = v(lout_p) - v(lout_n)
let chain_gain_us = (current[1] - current[0])/1e-3*1e6
let chain_current_na = current[0]*1e9
let z_node1_kohm = (out[2] - out[0])/1e-6/1e3
let z_state2_kohm = (out[3] - out[0])/1e-6/1e3
let z_node3_kohm = (out[4] - out[0])/1e-6/1e3
let z_output_kohm = (out[5] - out[0])/1e-6/1e3
echo "chain_gain_us = $&chain_gain_us"
echo "chain_current_na = $&chain_current_na"
echo "z_node1_kohm = $&z_node1_kohm"
echo "z_state2_kohm = $&z_state2_kohm"
echo "z_node3_kohm = $&z_node3_kohm"
echo "z_output_kohm = $&z_output_kohm"
rusage time
.endc
.end
