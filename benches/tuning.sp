*================================================================
* tuning.sp    tuning-chain error at lock and at +-1% cutoff
*================================================================

*----------------------------------------------------------------
* Include
*----------------------------------------------------------------
.include ../netlist/tuning.spice
.include ../build/waveforms/tuning.pwl

*----------------------------------------------------------------
* Parameters
*----------------------------------------------------------------
* six periods at f_c/f0 = 1, then 1.01, then 0.99; on the ideal ladder e is
* -0.005, -6.215 and +6.231 mV, so it moves 12.446 mV from 1.01 to 0.99
.param tper      = {1/(1.104e6*2**band)}
.param edge      = 0.2n

*----------------------------------------------------------------
* Drive
*----------------------------------------------------------------
.include tuning_drive.spice

*----------------------------------------------------------------
* Measure
*----------------------------------------------------------------
.tran {tper/256} {18*tper} 0 {tper/256}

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
let t16 = 16*tp
let t18 = 18*tp
meas tran iout_lock avg vint#branch from=$&t4  to=$&t6
meas tran iout_high avg vint#branch from=$&t10 to=$&t12
meas tran iout_low  avg vint#branch from=$&t16 to=$&t18

let iout_lock_na = iout_lock*1e9
let iout_high_na = iout_high*1e9
let iout_low_na = iout_low*1e9
let gm_us = (iout_low-iout_high)/12.446e-3*1e6
echo "iout_lock_na = $&iout_lock_na"
echo "iout_high_na = $&iout_high_na"
echo "iout_low_na = $&iout_low_na"
echo "gm_us = $&gm_us"

* a chain that integrates the wrong way has no lock point to refer to
if gm_us > 0
  let e_offset_mv = iout_lock/(iout_low-iout_high)*12.446
  let cutoff_error_pct = e_offset_mv/6.223
  echo "sign_ok = 1"
  echo "e_offset_mv = $&e_offset_mv"
  echo "cutoff_error_pct = $&cutoff_error_pct"
else
  echo "sign_ok = 0"
end
.endc
.end
