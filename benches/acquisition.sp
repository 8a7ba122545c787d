*================================================================
* acquisition.sp    lock from the dead zone, the top, a band change
*================================================================

*----------------------------------------------------------------
* Include
*----------------------------------------------------------------
.include ../netlist/frisk_gyrator.spice
.include ref_source.spice

*----------------------------------------------------------------
* Parameters
*----------------------------------------------------------------
* The run starts from the operating point in band 0 and changes to the band
* under test with the clock running. Once that tuning has locked, a bench
* conductance pulls the held node to the bottom of the dead zone, so the
* flag restarts the preset, and once that tuning has locked it pushes the
* node to vdd - 0.35 V, from where the loop settles before the freeze. The
* waits of 80 clock cycles are set for band 4.
.param band      = 4
.param cap_scale = 1.0
.param vdd_dig   = {vdd}
.param tclk      = {1/35.328e6}
.param trst      = 100n
.param tband     = {trst + 8*tclk}
.param tlow      = {tband + (3 + 64 + 80)*tclk}
.param thigh     = {tlow + (4 + 64 + 80)*tclk}
.param tunelen   = {band == 0 ? 768 : (band == 1 ? 512 : (band == 2 ? 384 : (band == 3 ? 256 : 192)))}
.param tfreeze   = {tlow + (4 + 64 + tunelen)*tclk}
.param ncycles   = {floor((tfreeze - trst)/tclk) + 12}
.param tend      = {tfreeze + 400n}
.param vlow      = 0.5
.param vtop      = {vdd - 0.35}
.param bstart    = 0
.param vtie      = 0
.param rtie      = 1e15

*----------------------------------------------------------------
* Supplies and reference
*----------------------------------------------------------------
Vdd      vdd      0  {vdd}
Vdd_dig  vdd_dig  0  {vdd_dig}
Iref     feed     0  10u
Xref     ibias    feed  vdd  ref_source

*----------------------------------------------------------------
* Clock, reset, band
*----------------------------------------------------------------
Vclk     clk_src  0  PULSE(0 {vdd_dig} {trst} 0.5n 0.5n {tclk/2 - 0.5n} {tclk} {ncycles})
Rclk     clk_src  clk  50
* rst_n is high at the operating points after the run, where reset would
* preset V_ctrl.
Vrst     rst_src  0  DC {vdd_dig} PWL(0 0 {trst - 20n} 0 {trst - 19n} {vdd_dig})
Rrst     rst_src  rst_n  1k
Vtune    tune     0  0
* band 0 until tband, then the band under test; bstart sets that band for
* the operating points and responses after the transient
.param bit0 = {vdd_dig*(band - 2*floor(band/2))}
.param bit1 = {vdd_dig*(floor(band/2) - 2*floor(band/4))}
.param bit2 = {vdd_dig*floor(band/4)}
Vband0   b0_src   0  DC {bstart*bit0} PWL(0 {bstart*bit0} {tband} {bstart*bit0} {tband + 1n} {bit0})
Vband1   b1_src   0  DC {bstart*bit1} PWL(0 {bstart*bit1} {tband} {bstart*bit1} {tband + 1n} {bit1})
Vband2   b2_src   0  DC {bstart*bit2} PWL(0 {bstart*bit2} {tband} {bstart*bit2} {tband + 1n} {bit2})
Rband0   b0_src   band0  1k
Rband1   b1_src   band1  1k
Rband2   b2_src   band2  1k

*----------------------------------------------------------------
* Signal input and load
*----------------------------------------------------------------
Evcm     vcm_in   0    vdd 0 0.5
Vacp     vcm_in   acp  DC 0 AC 0.5
Vacn     vcm_in   acn  DC 0 AC 0.5 180
Rinp     acp      inp  100
Rinn     acn      inn  100
Cloadp   outp     0  0.2p
Cloadn   outn     0  0.2p

*----------------------------------------------------------------
* Held-node force and tie
*----------------------------------------------------------------
* 1 mS to vlow for 12 clock cycles from tlow, and to vtop for 20 from
* thigh. The push lasts longer because src_ref sinks only 27 uA, so the hold
* capacitor charges up at 0.7 V/us while src_ref's output is pulled up.
Vfgate   fgate    0  PWL(0 0 {tlow} 0 {tlow + 1n} 1 {tlow + 12*tclk} 1 {tlow + 12*tclk + 1n} 0
+                            {thigh} 0 {thigh + 1n} 1 {thigh + 20*tclk} 1 {thigh + 20*tclk + 1n} 0)
Vflevel  flevel   0  PWL(0 {vlow} {thigh - 10n} {vlow} {thigh - 9n} {vtop})
Bforce   xdut.vctrl  0  I = 1e-3 * v(fgate) * (v(xdut.vctrl) - v(flevel))
Vtie     tie      0  {vtie}
Rtie     tie      xdut.vctrl  {rtie}  noisy=0

* The event times reach the measure script as node voltages in seconds.
Vtlow    tlow_n   0  {tlow}
Rtlow    tlow_n   0  1meg
Vthigh   thigh_n  0  {thigh}
Rthigh   thigh_n  0  1meg
Vperiod  period_n 0  {tclk*pow(2, 5 - band)}
Rperiod  period_n 0  1meg

*----------------------------------------------------------------
* DUT
*----------------------------------------------------------------
Xdut     inp inn outp outn ibias clk rst_n tune band0 band1 band2
+        busy band_err vdd vdd_dig 0  frisk_gyrator

* reltol of 2e-3 takes 14% fewer timepoints. In the loop bench at tt, band 4
* it moved the held V_ctrl by 0.6 mV (0.17% of cutoff), and this bench reads
* no distortion, which it does corrupt.
.option klu xtrtol=7 reltol=2e-3
.tran 1n {tend} 0 20u

*----------------------------------------------------------------
* Measure
*----------------------------------------------------------------
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

* band change, dead-zone start, top start
save v(tlow_n) v(thigh_n) v(period_n) v(xdut.vctrl) v(busy) v(xdut.preset) v(xdut.dz) v(outp) v(outn) vtie#branch
run
let timepoints = length(time)
echo "timepoints = $&timepoints"
wrdata schedule.txt v(tlow_n) v(thigh_n)
wrdata tran.txt v(xdut.vctrl) v(busy) v(xdut.preset) v(xdut.dz)

* V_ctrl after each event: its mean over the 8 tuning periods before the
* next event or before the freeze. The held value itself is not read,
* because the hold capacitor's return moves for about a microsecond after
* the freeze and the run ends 400 ns after it.
let period = v(period_n)[0]
let tl = v(tlow_n)[0]
let th = v(thigh_n)[0]
let tl0 = tl - 8*period
let th0 = th - 8*period
meas tran v_band avg v(xdut.vctrl) from=$&tl0 to=$&tl
meas tran v_low avg v(xdut.vctrl) from=$&th0 to=$&th
meas tran tbusy when v(busy)=0.8 fall=last
let tb0 = tbusy - 8*period
meas tran v_high avg v(xdut.vctrl) from=$&tb0 to=$&tbusy
echo "vctrl_band_change_v = $&v_band"
echo "vctrl_low_start_v = $&v_low"
echo "vctrl_high_start_v = $&v_high"
set v_band = $&v_band
set v_low = $&v_low
set v_high = $&v_high

* normal mode in the band under test at each value, every output of the sequencer low
alterparam bstart = 1
alterparam rtie = 1e6
alterparam vtie = $v_band
reset
op
let op_error = abs(v(xdut.vctrl) - $v_band)*1000
echo "op_vctrl_error_mv = $&op_error"
ac dec 100 1k 100meg
let gain = mag(v(outp) - v(outn))
wrdata ac_band_change.txt gain

alterparam vtie = $v_low
reset
op
let op_error = abs(v(xdut.vctrl) - $v_low)*1000
echo "op_vctrl_error_mv = $&op_error"
ac dec 100 1k 100meg
let gain = mag(v(outp) - v(outn))
wrdata ac_low_start.txt gain

* The held node's whole current at the last lock, the flag's gates with
* the switches' junctions, against the integrator's output current, 1.25
* times its bias of 2^n uA (20 uA at band 4).
alterparam vtie = $v_high
reset
op
let op_error = abs(v(xdut.vctrl) - $v_high)*1000
echo "op_vctrl_error_mv = $&op_error"
let limiter = 100 * abs(i(vtie)) / (1.25e-6 * 32 / (v(period_n) * 35.328e6))
echo "limiter_current_pct = $&limiter"
ac dec 100 1k 100meg
let gain = mag(v(outp) - v(outn))
wrdata ac_high_start.txt gain
.endc
.end
