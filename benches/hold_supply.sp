*================================================================
* hold_supply.sp    held cutoff against supply steps after freeze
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
.param step      = 0.01
.param trelease  = 0.5u
.param tup       = 1u
.param tdown     = 3u
.param vtie      = 1.1

*----------------------------------------------------------------
* Supplies and reference
*----------------------------------------------------------------
* vdd moves by +1% at tup over 100 ns and to -1% at tdown over 200 ns, with
* the held node floating. vdd_dig stays put.
Vdd      vdd      0  DC {vdd} PWL(0 {vdd} {tup} {vdd} {tup + 100n} {vdd*(1 + step)}
+                                 {tdown} {vdd*(1 + step)} {tdown + 200n} {vdd*(1 - step)})
Vdd_dig  vdd_dig  0  {vdd_dig}
Iref     feed     0  10u
Xref     ibias    feed  vdd  ref_source

*----------------------------------------------------------------
* Pins: clock stopped, so the sequencer stays in HOLD, normal mode
*----------------------------------------------------------------
* rst_n is high, since reset would preset V_ctrl. The sequencer's model
* starts in HOLD and, with the clock stopped, stays there.
Vclk     clk      0  0
Vrst     rst_n    0  {vdd_dig}
Vtune    tune     0  0
Vband0   b0_src   0  {vdd_dig*(band - 2*floor(band/2))}
Vband1   b1_src   0  {vdd_dig*(floor(band/2) - 2*floor(band/4))}
Vband2   b2_src   0  {vdd_dig*floor(band/4)}
Rband0   b0_src   band0  1k
Rband1   b1_src   band1  1k
Rband2   b2_src   band2  1k

*----------------------------------------------------------------
* Signal input and load
*----------------------------------------------------------------
Vacp     vcm_in   acp  DC 0 AC 0.5
Vacn     vcm_in   acn  DC 0 AC 0.5 180
Evcm     vcm_in   0    vdd 0 0.5
Rinp     acp      inp  100
Rinn     acn      inn  100
Cloadp   outp     0  0.2p
Cloadn   outn     0  0.2p

*----------------------------------------------------------------
* Held-node tie
*----------------------------------------------------------------
* 1 uS to vtie, switched off at trelease, so the held node floats after it.
Vtie     tie      0  {vtie}
Vgate    tgate    0  PWL(0 1 {trelease} 1 {trelease + 10n} 0)
Btie     xdut.vctrl  tie  I = 1e-6 * v(tgate) * (v(xdut.vctrl) - v(tie))

*----------------------------------------------------------------
* DUT
*----------------------------------------------------------------
Xdut     inp inn outp outn ibias clk rst_n tune band0 band1 band2
+        busy band_err vdd vdd_dig 0  frisk_gyrator

.option klu

*----------------------------------------------------------------
* Measure
*----------------------------------------------------------------
.control
set num_threads=1
save v(xdut.vctrl) v(xdut.vref_hold) v(vdd) v(outp) v(outn)
let f0_v = 1.104e6 * 2^4
set f0 = $&f0_v

* lock V_ctrl of the normal-mode response
set lo = 0.6
set hi = 1.6
repeat 10
  let mid = ($lo + $hi) / 2
  set midv = $&mid
  alter vtie dc = $midv
  ac lin 3 1e3 $f0
  let h = db(v(outp) - v(outn))
  if h[2] - h[0] > -3.0103
    set hi = $midv
  else
    set lo = $midv
  end
end
let vlock = ($lo + $hi) / 2
set vlock = $&vlock
echo "vctrl_start_v = $vlock"

* held node released at the lock, then supply steps, each read 50 ns before
* the next step or the end
alter vtie dc = $vlock
tran 2n 5u 0 50n
meas tran v_nom find v(xdut.vctrl) at=0.95u
meas tran v_up find v(xdut.vctrl) at=2.95u
meas tran v_down find v(xdut.vctrl) at=4.95u
meas tran r_nom find v(xdut.vref_hold) at=0.95u
meas tran r_up find v(xdut.vref_hold) at=2.95u
meas tran s_nom find v(vdd) at=0.95u
meas tran s_up find v(vdd) at=2.95u
meas tran s_down find v(vdd) at=4.95u
let follow = (v_up - v_nom) / (s_up - s_nom)
let follow_ref = (r_up - r_nom) / (s_up - s_nom)
echo "vctrl_follow = $&follow"
echo "ref_follow = $&follow_ref"
set v_nom = $&v_nom
set v_up = $&v_up
set v_down = $&v_down
set s_nom = $&s_nom
set s_up = $&s_up
set s_down = $&s_down

* normal-mode cutoff at each held value and supply
alter vtie dc = $v_nom
alter vdd dc = $s_nom
ac dec 100 1e3 1e8
let h = db(v(outp) - v(outn))
let hrel = h - h[0] + 3.0103
meas ac fc_nom when hrel = 0 fall = 1
set fc_nom = $&fc_nom
alter vtie dc = $v_up
alter vdd dc = $s_up
ac dec 100 1e3 1e8
let h = db(v(outp) - v(outn))
let hrel = h - h[0] + 3.0103
meas ac fc_up when hrel = 0 fall = 1
set fc_up = $&fc_up
alter vtie dc = $v_down
alter vdd dc = $s_down
ac dec 100 1e3 1e8
let h = db(v(outp) - v(outn))
let hrel = h - h[0] + 3.0103
meas ac fc_down when hrel = 0 fall = 1
set fc_down = $&fc_down
let fc_mhz = $fc_nom / 1e6
echo "fc_nom_mhz = $&fc_mhz"
let per_up = 100 * ($fc_up / $fc_nom - 1) / (100 * ($s_up / $s_nom - 1))
let per_down = 100 * ($fc_down / $fc_nom - 1) / (100 * ($s_down / $s_nom - 1))
echo "change_pct_per_pct = $&per_up"
echo "change_pct_per_pct = $&per_down"
rusage cputime
.endc
.end
