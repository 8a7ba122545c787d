*================================================================
* vhold.sp    held V_ctrl leakage and droop over 10 ms
*================================================================

*----------------------------------------------------------------
* Supplies and levels
*----------------------------------------------------------------
.param vheld=0.9
Vdd       vdd      0  {vdd}
Vpre_src  pre_src  0  {vheld - 0.1}
Rpre      pre_src  vpreset  300
Vin_src   in_src   0  {vheld}
Rin       in_src   in  10k

*----------------------------------------------------------------
* Controls
*----------------------------------------------------------------
* preset for 1 us, track to 6 us, then frozen for 10 ms
Vpreset_src  preset_src  0  PWL(0 0  0.1u 0  0.1001u {vdd}  1.1u {vdd}  1.1001u 0)
Vtrack_src   track_src   0  PWL(0 0  1.1u 0  1.1001u {vdd}  6u {vdd}  6.0001u 0)
Xpreset_b  preset_src  0 0 vdd vdd presetb  sky130_fd_sc_hd__inv_2
Xpreset    presetb     0 0 vdd vdd preset   sky130_fd_sc_hd__inv_2
Xtrack_b   track_src   0 0 vdd vdd trackb   sky130_fd_sc_hd__inv_2
Xtrack     trackb      0 0 vdd vdd track    sky130_fd_sc_hd__inv_2

*----------------------------------------------------------------
* DUT
*----------------------------------------------------------------
Xdut  in vctrl vpreset track trackb preset presetb 0 vdd 0  vhold
Cgates  vctrl  0  1p  $ estimated wire and gate load of the 13 gm cells, which leak nothing in the kit models

*----------------------------------------------------------------
* Leakage copy, frozen, held node forced
*----------------------------------------------------------------
Vfrozen    frozen_src  0  0
Xf_low_b   frozen_src  0 0 vdd vdd f_high  sky130_fd_sc_hd__inv_2
Xf_low     f_high      0 0 vdd vdd f_low   sky130_fd_sc_hd__inv_2
Xleak  in vforce vpreset f_low f_high f_low f_high 0 vdd 0  vhold
Vforce  vforce  0  {vheld}

*----------------------------------------------------------------
* Measure
*----------------------------------------------------------------
.control
set num_threads=1
save v(vctrl) i(vforce)
op
let leak = abs(i(vforce))*1e12
echo "leak_pa = $&leak"
tran 10n 10.007m 0 1u
meas tran v_track find v(vctrl) at=5.99u
meas tran v_start find v(vctrl) at=7u
meas tran v_end find v(vctrl) at=10.007m
let droop = abs(v_start - v_end)*1e3
echo "droop_mv = $&droop"
let step = (v_start - v_track)*1e3
echo "freeze_step_mv = $&step"
.endc
.end
