*================================================================
* loop.sp    closed-loop tuning, hold and normal-mode response
*================================================================

*----------------------------------------------------------------
* Include
*----------------------------------------------------------------
.include ../netlist/frisk_gyrator.spice
.include ref_source.spice

*----------------------------------------------------------------
* Parameters
*----------------------------------------------------------------
.param band      = 4
.param cap_scale = 1.0
.param vdd_dig   = {vdd}
.param tclk      = {1/35.328e6}
.param ratio     = {pow(2, 5 - band)}
.param trst      = 300n
.param tunelen   = {band == 0 ? 768 : (band == 1 ? 512 : (band == 2 ? 384 : (band == 3 ? 256 : 192)))}
.param tfreeze   = {trst + (8 + 64 + tunelen)*tclk}
.param ncycles   = {floor((tfreeze - trst)/tclk) + 12}
.param thd3      = {tfreeze + 1u}
.param tend      = {thd3 + 3u + 10m}
.param cload     = 0.2p
.param vtie      = 0
.param rtie      = 1e15

*----------------------------------------------------------------
* Supplies and reference
*----------------------------------------------------------------
Vdd      vdd      0  DC {vdd} PWL(0 0 100n {vdd})
Vdd_dig  vdd_dig  0  DC {vdd_dig} PWL(0 0 100n {vdd_dig})
* The reference comes up with the supply, from a mirror on vdd.
Iref     feed     0  DC 10u PWL(0 0 100n 10u)
Xref     ibias    feed  vdd  ref_source

*----------------------------------------------------------------
* Clock, reset, band
*----------------------------------------------------------------
* The clock stops low a few cycles after the freeze, so that the hold
* can take long steps.
Vclk     clk_src  0  PULSE(0 {vdd_dig} {trst} 0.5n 0.5n {tclk/2 - 0.5n} {tclk} {ncycles})
Rclk     clk_src  clk  50
* rst_n is high at the operating points after the run, where reset would
* preset V_ctrl.
Vrst     rst_src  0  DC {vdd_dig} PWL(0 0 {trst - 20n} 0 {trst - 19n} {vdd_dig})
Rrst     rst_src  rst_n  1k
Vtune    tune     0  0
Vband0   b0_src   0  {vdd_dig*(band - 2*floor(band/2))}
Vband1   b1_src   0  {vdd_dig*(floor(band/2) - 2*floor(band/4))}
Vband2   b2_src   0  {vdd_dig*floor(band/4)}
Rband0   b0_src   band0  1k
Rband1   b1_src   band1  1k
Rband2   b2_src   band2  1k

*----------------------------------------------------------------
* Signal input
*----------------------------------------------------------------
* 150 mVpp differential at 1 MHz for three whole cycles after the freeze,
* from a 100 Ohm source on each leg. AC sources sit in series for .ac.
Bsinp    sinp     0  V = {vdd/2} + 0.0375*sin(2*3.14159265358979*1e6*(time - thd3))*(time > thd3)*(time < thd3 + 3u)
Bsinn    sinn     0  V = {vdd/2} - 0.0375*sin(2*3.14159265358979*1e6*(time - thd3))*(time > thd3)*(time < thd3 + 3u)
Vacp     sinp     acp  DC 0 AC 0.5
Vacn     sinn     acn  DC 0 AC 0.5 180
Rinp     acp      inp  100
Rinn     acn      inn  100

* Drives nothing of the filter. It was meant to force 10 ns steps while
* the sine runs, but a PULSE whose edges fill its whole period sets
* breakpoints only around its first pulse, so the simulator's own error
* control steps the sine, at up to 140 ns at tt, band 4. The HD3 read-out
* on those steps is open (design notes, section 20).
Vgrid    grid     0  PULSE(0 1 {thd3} 10n 10n 0 20n 150)
Rgrid    grid     0  1k

* The sine's start reaches the measure script as a node voltage in seconds.
Vhd3     hd3_start  0  {thd3}
Rhd3     hd3_start  0  1meg

*----------------------------------------------------------------
* Load and held-node tie
*----------------------------------------------------------------
Cloadp   outp     0  {cload}
Cloadn   outn     0  {cload}
Vtie     tie      0  {vtie}
Rtie     tie      xdut.vctrl  {rtie}  noisy=0

*----------------------------------------------------------------
* DUT
*----------------------------------------------------------------
Xdut     inp inn outp outn ibias clk rst_n tune band0 band1 band2
+        busy band_err vdd vdd_dig 0  frisk_gyrator

* reltol stays at 1e-3: at 2e-3 HD3 read 4 to 7 dB apart at ff_hot and
* ss_cold, band 4, with the held V_ctrl within 1 mV.
.option klu xtrtol=7
.tran 1n {tend} 0 20u

*----------------------------------------------------------------
* Measure
*----------------------------------------------------------------
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

* power-up, tuning, freeze, HD3, hold
save v(hd3_start) v(vdd) v(xdut.vctrl) v(busy) v(outp) v(outn) vdd#branch vdd_dig#branch
save v(xdut.sel_p) v(xdut.rst_pa) v(xdut.rst_pb) v(xdut.sel_v) v(xdut.rst_va) v(xdut.rst_vb)
save v(xdut.vcm) v(xdut.preset) v(xdut.sq) v(xdut.fp) v(xdut.fn) v(xdut.vref_hold)
run
let timepoints = length(time)
echo "timepoints = $&timepoints"
wrdata schedule.txt v(hd3_start)
wrdata tran.txt v(vdd) v(xdut.vctrl) v(busy) v(outp) v(outn) i(Vdd) i(Vdd_dig) v(xdut.sel_p) v(xdut.rst_pa) v(xdut.rst_pb) v(xdut.sel_v) v(xdut.rst_va) v(xdut.rst_vb) v(xdut.vcm) v(xdut.preset) v(xdut.sq) v(xdut.fp) v(xdut.fn)
let vend = v(xdut.vctrl)[length(time) - 1]
echo "vctrl_v = $&vend"
set vend_s = $&vend
meas tran tbusy when v(busy)=0.9 fall=last
let tsample = tbusy + 200n
meas tran vfreeze find v(xdut.vctrl) at=$&tsample

* The hold capacitor keeps V_ctrl against its return, which moves for about
* a microsecond after the freeze as the mode changes, so the value held just
* after the freeze is taken against the return's level at the end.
meas tran retfreeze find v(xdut.vref_hold) at=$&tsample
let retend = v(xdut.vref_hold)[length(time) - 1]
let vheld = vfreeze - retfreeze + retend
echo "vctrl_held_v = $&vheld"
set vfreeze_s = $&vheld

* normal mode at the held value, every output of the sequencer low
alterparam rtie = 1e6
alterparam vtie = $vend_s
reset
op
let op_error = abs(v(xdut.vctrl) - $vend_s)*1000
echo "op_vctrl_error_mv = $&op_error"
ac dec 100 1k 200meg
let gain = mag(v(outp) - v(outn))
wrdata ac_load_nom.txt gain
option sparse
noise v(outp, outn) Vacp dec 50 1k 200meg
setplot noise1
wrdata noise.txt onoise_spectrum
setplot ac1

* next stage at its load limits
alterparam cload = 0.1p
reset
ac dec 100 1k 200meg
let gain = mag(v(outp) - v(outn))
wrdata ac_load_low.txt gain
alterparam cload = 0.3p
reset
ac dec 100 1k 200meg
let gain = mag(v(outp) - v(outn))
wrdata ac_load_high.txt gain

* response at the value held just after the freeze
alterparam cload = 0.2p
alterparam vtie = $vfreeze_s
reset
ac dec 100 1k 200meg
let gain = mag(v(outp) - v(outn))
wrdata ac_freeze.txt gain
.endc
.end
