*================================================================
* model_response.sp    normal-mode response at several V_ctrl
*================================================================

*----------------------------------------------------------------
* Include
*----------------------------------------------------------------
.include ../netlist/frisk_gyrator.spice
.include ref_source.spice

*----------------------------------------------------------------
* Parameters
*----------------------------------------------------------------
.param cap_scale = 1.0
.param vdd_dig   = {vdd}

*----------------------------------------------------------------
* Supplies, reference and pins
*----------------------------------------------------------------
* Every sequencer output is low at an operating point, so the IP is in
* HOLD and normal mode, as in the loop bench's .ac.
Vdd      vdd      0  {vdd}
Vdd_dig  vdd_dig  0  {vdd_dig}
Iref     feed     0  10u
Xref     ibias    feed  vdd  ref_source
* rst_n is high, since reset would preset V_ctrl.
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
Vcm      cm       0    {vdd/2}
Vacp     cm       acp  DC 0 AC 0.5
Vacn     cm       acn  DC 0 AC 0.5 180
Rinp     acp      inp  100
Rinn     acn      inn  100
Cloadp   outp     0    0.2p
Cloadn   outn     0    0.2p

*----------------------------------------------------------------
* Held node
*----------------------------------------------------------------
* A bench source sets V_ctrl through 1 MOhm, as the loop bench ties the
* held node for its normal-mode analyses.
Vtie     tie      0  1.1
Rtie     tie      xdut.vctrl  1meg  noisy=0

*----------------------------------------------------------------
* DUT
*----------------------------------------------------------------
Xdut     inp inn outp outn ibias clk rst_n tune band0 band1 band2
+        busy band_err vdd vdd_dig 0  frisk_gyrator

.option klu noopiter

*----------------------------------------------------------------
* Measure
*----------------------------------------------------------------
* When held_mv is not zero, the .noise runs first at that V_ctrl, on the
* sparse solver and before any save, so that its plots are noise1 and
* noise2. Then one .ac follows for each V_ctrl of the list, in mV, with
* points a decade up to fstop, and an operating point at the first one
* shows vpreset and that the tie holds the node. Last, at held_mv, the held node
* is tied through 1 Ohm, so its source takes the node's leakage at DC and
* its admittance at 100 kHz.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
set vctrl_list = ( 1100 )
set points = 60
set held_mv = 0
set fstop = 3.5e8

if $held_mv > 0
  let vset_v = $held_mv/1000
  alter vtie dc = $&vset_v
  option sparse
  noise v(outp, outn) Vacp dec 40 1e3 $fstop
  setplot noise1
  wrdata noise.txt onoise_spectrum
  option klu
end

save outp outn xdut.vctrl xdut.vpreset vtie#branch
set first = 1
foreach vset $vctrl_list
  let vset_v = $vset/1000
  alter vtie dc = $&vset_v
  if $first = 1
    op
    let vpreset = v(xdut.vpreset)
    echo "vpreset_v = $&vpreset"
    let held = v(xdut.vctrl)*1000
    echo "held_first_mv = $&held"
    set first = 0
  end
  ac dec $points 1e3 $fstop
  let re_d = real(v(outp) - v(outn))
  let im_d = imag(v(outp) - v(outn))
  set name = response_$vset
  wrdata $name re_d im_d
end

if $held_mv > 0
  let vset_v = $held_mv/1000
  alter vtie dc = $&vset_v
  alter rtie = 1
  op
  let leak_pa = vtie#branch*1e12
  echo "hold_leak_pa = $&leak_pa"
  alter vacp ac = 0
  alter vacn ac = 0
  alter vtie ac = 1
  ac lin 1 1e5 1e5
  let hold_pf = imag(vtie#branch)/(2*pi*1e5)*1e12
  echo "hold_pf = $&hold_pf"
end
.endc
.end
