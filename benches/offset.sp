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
* Drive
*----------------------------------------------------------------
.include tuning_drive.spice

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
