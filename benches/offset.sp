*================================================================
* offset.sp    tuning-chain error of one mismatch sample
*================================================================

*----------------------------------------------------------------
* Include
*----------------------------------------------------------------
.include ../netlist/tuning.spice
.include ../build/waveforms/node3.spice

*----------------------------------------------------------------
* Parameters
*----------------------------------------------------------------
.param tper      = {1/(1.104e6*2**band)}
.param edge      = 0.2n
.param cap_scale = 1.0

*----------------------------------------------------------------
* Drive
*----------------------------------------------------------------
.include tuning_drive.spice

* the period reaches the control block as a node voltage
Vtper  tper_node  0  {tper}

*----------------------------------------------------------------
* Measure
*----------------------------------------------------------------
* One transient with V_ctrl at the small-signal lock for six periods and
* 30 mV below it for four. Each segment gives the output node's own error
* e = valley - peak/19 and the integrator's mean current over its last two
* periods, and the chain's offset is the e at which that current is zero.
* No third run near e = 0 is made, because the chain was found linear in e
* to 0.02 mV over 8 mV (tuning bench, tt, band 4). The offset is referred to
* cutoff through the slope of the loop's own wave: 6.223 mV of e is 1 % of
* cutoff on the ideal ladder under the 200 mV step, whose output peaks at
* 253.34 mV, and e scales with the output's peak. That peak is the one this
* bench reads at lock on the real output node, scaled to the loop's own step
* of vdd/9.
.control
set num_threads=1
save outp outn vint#branch tper_node vdd

op
let tp = v(tper_node)
let fpole = 1/(tp*1.105*1.682)
let hi_v = v(vdd) - 0.3
let ta0 = 4*tp
let ta1 = 6*tp
let tdrop = 6*tp + tp/64
let tb0 = 8*tp
let tb1 = 10*tp
let tstep = tp/256
set fpole = $&fpole
set ta0 = $&ta0
set ta1 = $&ta1
set tdrop = $&tdrop
set tb0 = $&tb0
set tb1 = $&tb1
set tstep = $&tstep
set lo = 0.6
set hi = $&hi_v

* small-signal lock: the node's pole at the ideal ladder's gm/C, where the
* two node-3 cells into the load cell lag by 45 degrees
repeat 8
  let mid = ($lo + $hi) / 2
  set midv = $&mid
  alter vctrl dc = $midv
  ac lin 1 $fpole $fpole
  let phase = 180/pi*ph(v(outp) - v(outn))
  if phase < -45
    set lo = $midv
  else
    set hi = $midv
  end
end
let v1 = ($lo + $hi) / 2
let v2 = v1 - 0.03
set v1 = $&v1
set v2 = $&v2

set wave = "0 $v1 $ta1 $v1 $tdrop $v2 $tb1 $v2"
alter @vctrl[pwl] = [ $wave ]
alter @vint[pwl] = [ $wave ]
tran $tstep $tb1 0 $tstep
let vd = v(outp) - v(outn)
meas tran dmax1 max vd from=$ta0 to=$ta1
meas tran dmin1 min vd from=$ta0 to=$ta1
meas tran iout1 avg vint#branch from=$ta0 to=$ta1
meas tran dmax2 max vd from=$tb0 to=$tb1
meas tran dmin2 min vd from=$tb0 to=$tb1
meas tran iout2 avg vint#branch from=$tb0 to=$tb1
let e1 = dmin1 - dmax1/19
let e2 = dmin2 - dmax2/19
let gm_us = (iout2 - iout1)/(e2 - e1)*1e6
let e1_mv = e1*1e3
let e2_mv = e2*1e3
echo "e1_mv = $&e1_mv"
echo "e2_mv = $&e2_mv"
echo "gm_us = $&gm_us"

* slope of the loop's own wave, mV of e for 1 % of cutoff
let slope_mv_per_pct = 6.223 * dmax1/0.25334 * v(vdd)[0]/9/0.2
echo "slope_mv_per_pct = $&slope_mv_per_pct"

* a chain that integrates the wrong way has no lock point to refer to
if gm_us > 0
  let e_offset_mv = (iout1 + iout2)/2/gm_us*1e9 - (e1_mv + e2_mv)/2
  let cutoff_error_pct = e_offset_mv/slope_mv_per_pct
  echo "sign_ok = 1"
  echo "e_offset_mv = $&e_offset_mv"
  echo "cutoff_error_pct = $&cutoff_error_pct"
else
  echo "sign_ok = 0"
end
.endc
.end
