*================================================================
* tuning.sp    tuning-chain systematic error at lock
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
* The chain is run at three values of V_ctrl near lock. Each gives the
* output node's own error e = valley - peak/19, from the node's
* differential extremes, and the integrator's mean current, both over the
* last two periods of a segment. The chain's offset is the e at which that
* current is zero, and 6.223 mV of e is 1 % of cutoff on the ideal ladder.
* The integrator output is held at V_ctrl, as it is in the loop.
.control
set num_threads=1
save outp outn vint#branch tper_node vdd

op
let tp = v(tper_node)
let fpole = 1/(tp*1.105*1.682)
let hi_v = v(vdd) - 0.35
let t8 = 8*tp
let t10 = 10*tp
let t10e = 10*tp + tp/64
let t12 = 12*tp
let t14 = 14*tp
let tstep = tp/256
set fpole = $&fpole
set t8 = $&t8
set t10 = $&t10
set t10e = $&t10e
set t12 = $&t12
set t14 = $&t14
set tstep = $&tstep
set lo = 0.35
set hi = $&hi_v

* small-signal lock: the node's pole at the ideal ladder's gm/C, where the
* two node-3 cells into the load cell lag by 45 degrees
repeat 11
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
let v2 = v1 + 0.02
set v1 = $&v1
set v2 = $&v2
echo "vctrl_ac_v = $v1"

* first two points, 20 mV apart, in one run of ten and four periods
set wave = "0 $v1 $t10 $v1 $t10e $v2 $t14 $v2"
alter @vctrl[pwl] = [ $wave ]
alter @vint[pwl] = [ $wave ]
tran $tstep $t14 0 $tstep
let vd = v(outp) - v(outn)
meas tran dmax1 max vd from=$t8 to=$t10
meas tran dmin1 min vd from=$t8 to=$t10
meas tran iout1 avg vint#branch from=$t8 to=$t10
meas tran dmax2 max vd from=$t12 to=$t14
meas tran dmin2 min vd from=$t12 to=$t14
meas tran iout2 avg vint#branch from=$t12 to=$t14
let e1 = dmin1 - dmax1/19
let e2 = dmin2 - dmax2/19
let gm_us = (iout2 - iout1)/(e2 - e1)*1e6
let v3 = $v1 - e1*($v2 - $v1)/(e2 - e1)
let e1_mv = e1*1e3
let e2_mv = e2*1e3
set gm_us = $&gm_us
set v3 = $&v3
echo "e1_mv = $&e1_mv"
echo "e2_mv = $&e2_mv"
echo "gm_us = $gm_us"

* third point, where the node's own e is zero, ten periods
set wave = "0 $v3 $t10 $v3"
alter @vctrl[pwl] = [ $wave ]
alter @vint[pwl] = [ $wave ]
tran $tstep $t10 0 $tstep
let vd = v(outp) - v(outn)
meas tran dmax3 max vd from=$t8 to=$t10
meas tran dmin3 min vd from=$t8 to=$t10
meas tran iout3 avg vint#branch from=$t8 to=$t10
let e3_mv = (dmin3 - dmax3/19)*1e3
let iout3_na = iout3*1e9
echo "vctrl_lock_v = $v3"
echo "e3_mv = $&e3_mv"
echo "iout3_na = $&iout3_na"

* a chain that integrates the wrong way has no lock point to refer to
if $gm_us > 0
  let e_offset_mv = iout3_na/$gm_us - e3_mv
  let cutoff_error_pct = e_offset_mv/6.223
  echo "sign_ok = 1"
  echo "e_offset_mv = $&e_offset_mv"
  echo "cutoff_error_pct = $&cutoff_error_pct"
else
  echo "sign_ok = 0"
end
.endc
.end
