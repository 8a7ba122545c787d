*================================================================
* startup.sp    ladder and bias start-up, fast and slow supply ramps
*================================================================

.param band      = 4
.param cap_scale = 1.0
.param vdd_dig   = {vdd}
.param ramp      = 100n

*----------------------------------------------------------------
* Include
*----------------------------------------------------------------
.include ../netlist/frisk_gyrator.spice
.include ref_source.spice

*----------------------------------------------------------------
* Supplies and reference
*----------------------------------------------------------------
* The reference current ramps with the supply, as the pin's source would.
Vdd      vdd      0  pwl(0 0 {ramp} {vdd})
Vdd_dig  vdd_dig  0  pwl(0 0 {ramp} {vdd_dig})
Iref     feed     0  pwl(0 0 {ramp} 10u)
Xref     ibias    feed  vdd  ref_source

*----------------------------------------------------------------
* Clock, reset, band
*----------------------------------------------------------------
* Reset stays low and the clock stopped, so the sequencer stays in HOLD
* and V_ctrl powers up as reset leaves it, driven from vpreset.
Vclk     clk_src  0  0
Rclk     clk_src  clk    50
Vrst     rst_src  0  0
Rrst     rst_src  rst_n  1k
Vtune    tune_src 0  0
Rtune    tune_src tune   1k
Bband0   b0_src   0  v = {band - 2*floor(band/2)} * v(vdd_dig)
Bband1   b1_src   0  v = {floor(band/2) - 2*floor(band/4)} * v(vdd_dig)
Bband2   b2_src   0  v = {floor(band/4)} * v(vdd_dig)
Rband0   b0_src   band0  1k
Rband1   b1_src   band1  1k
Rband2   b2_src   band2  1k

* inputs at mid-supply through the source resistance
Bin      vin      0  v = v(vdd)/2
Rinp     vin      inp    100
Rinn     vin      inn    100

*----------------------------------------------------------------
* DUT
*----------------------------------------------------------------
Cloadp   outp     0  0.2p
Cloadn   outn     0  0.2p
Xdut     inp inn outp outn ibias clk rst_n tune band0 band1 band2
+        busy band_err vdd vdd_dig 0  frisk_gyrator

.option klu

*----------------------------------------------------------------
* Measure
*----------------------------------------------------------------
.control
set num_threads=1
save vdd xdut.vcm xdut.xladder.n1p xdut.xladder.n1n xdut.xladder.s2p xdut.xladder.s2n
+ xdut.xladder.n3p xdut.xladder.n3n outp outn

* A node counts as started once its common mode, taken against vcm, stays
* within 20 mV of its final value, and its differential within 5 mV, so a
* negative-resistance load that latches fails. vcm follows vdd/2 while the
* supply still ramps, and the CMFB's static offset is the gm bench's to judge.

* fast ramp, 100 ns
tran 10n 10u 0 20n uic
let t90 = 0.9 * 100e-9
let cm1 = (v(xdut.xladder.n1p) + v(xdut.xladder.n1n)) / 2
let cm2 = (v(xdut.xladder.s2p) + v(xdut.xladder.s2n)) / 2
let cm3 = (v(xdut.xladder.n3p) + v(xdut.xladder.n3n)) / 2
let cm4 = (v(outp) + v(outn)) / 2
let d1 = cm1 - v(xdut.vcm)
let out1 = abs(d1 - d1[length(time) - 1]) gt 0.02
let d2 = cm2 - v(xdut.vcm)
let out2 = abs(d2 - d2[length(time) - 1]) gt 0.02
let d3 = cm3 - v(xdut.vcm)
let out3 = abs(d3 - d3[length(time) - 1]) gt 0.02
let d4 = cm4 - v(xdut.vcm)
let out4 = abs(d4 - d4[length(time) - 1]) gt 0.02
let x1 = v(xdut.xladder.n1p) - v(xdut.xladder.n1n)
let x2 = v(xdut.xladder.s2p) - v(xdut.xladder.s2n)
let x3 = v(xdut.xladder.n3p) - v(xdut.xladder.n3n)
let x4 = v(outp) - v(outn)
let dif1 = abs(x1 - x1[length(time) - 1]) gt 0.005
let dif2 = abs(x2 - x2[length(time) - 1]) gt 0.005
let dif3 = abs(x3 - x3[length(time) - 1]) gt 0.005
let dif4 = abs(x4 - x4[length(time) - 1]) gt 0.005
let outside = out1 + out2 + out3 + out4 + dif1 + dif2 + dif3 + dif4 gt 0
let tlast = vecmax(time * outside)
let settle = (tlast - t90) * 1e6
if settle lt 0
  let settle = 0
end
echo "settle_us = $&settle"

* slow ramp, 100 us
alterparam ramp = 100u
reset
tran 100n 110u 0 200n uic
let t90 = 0.9 * 100e-6
let cm1 = (v(xdut.xladder.n1p) + v(xdut.xladder.n1n)) / 2
let cm2 = (v(xdut.xladder.s2p) + v(xdut.xladder.s2n)) / 2
let cm3 = (v(xdut.xladder.n3p) + v(xdut.xladder.n3n)) / 2
let cm4 = (v(outp) + v(outn)) / 2
let d1 = cm1 - v(xdut.vcm)
let out1 = abs(d1 - d1[length(time) - 1]) gt 0.02
let d2 = cm2 - v(xdut.vcm)
let out2 = abs(d2 - d2[length(time) - 1]) gt 0.02
let d3 = cm3 - v(xdut.vcm)
let out3 = abs(d3 - d3[length(time) - 1]) gt 0.02
let d4 = cm4 - v(xdut.vcm)
let out4 = abs(d4 - d4[length(time) - 1]) gt 0.02
let x1 = v(xdut.xladder.n1p) - v(xdut.xladder.n1n)
let x2 = v(xdut.xladder.s2p) - v(xdut.xladder.s2n)
let x3 = v(xdut.xladder.n3p) - v(xdut.xladder.n3n)
let x4 = v(outp) - v(outn)
let dif1 = abs(x1 - x1[length(time) - 1]) gt 0.005
let dif2 = abs(x2 - x2[length(time) - 1]) gt 0.005
let dif3 = abs(x3 - x3[length(time) - 1]) gt 0.005
let dif4 = abs(x4 - x4[length(time) - 1]) gt 0.005
let outside = out1 + out2 + out3 + out4 + dif1 + dif2 + dif3 + dif4 gt 0
let tlast = vecmax(time * outside)
let settle = (tlast - t90) * 1e6
if settle lt 0
  let settle = 0
end
echo "settle_us = $&settle"
.endc
.end
