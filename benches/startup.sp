*================================================================
* startup.sp    ladder and bias start-up, fast and slow supply ramps
*================================================================

.param band = 4
.param cap_scale = 1.0
.param vctrl = 1.07
.param ramp = 100n

*----------------------------------------------------------------
* Include
*----------------------------------------------------------------
.include ../netlist/ladder.spice
.include ref_source.spice

*----------------------------------------------------------------
* Force
*----------------------------------------------------------------
* The reference current ramps with the supply, as the pin's source would.
Vdd    vdd    0      pwl(0 0 {ramp} {vdd})
Iref   feed   0      pwl(0 0 {ramp} 10u)
Xref   ibias  feed   vdd  ref_source
Vctrl  vctrl  0      pwl(0 0 {ramp} {vctrl})

* band decode, from the supply
Ben0   en0    0      v = v(vdd)
Ben1   en1    0      v = {band >= 1 ? 1 : 0} * v(vdd)
Ben2   en2    0      v = {band >= 2 ? 1 : 0} * v(vdd)
Ben3   en3    0      v = {band >= 3 ? 1 : 0} * v(vdd)
Ben4   en4    0      v = {band >= 4 ? 1 : 0} * v(vdd)
Venb0  enb0   0      0
Benb1  enb1   0      v = {band >= 1 ? 0 : 1} * v(vdd)
Benb2  enb2   0      v = {band >= 2 ? 0 : 1} * v(vdd)
Benb3  enb3   0      v = {band >= 3 ? 0 : 1} * v(vdd)
Benb4  enb4   0      v = {band >= 4 ? 0 : 1} * v(vdd)

* input at vcm through the source resistance
Rinp   vcm    inp    1k
Rinn   vcm    inn    1k

*----------------------------------------------------------------
* DUT
*----------------------------------------------------------------
XBIAS  ibias  en0 en1 en2 en3 en4 enb0 enb1 enb2 enb3 enb4 vbn ibint vcm vpreset vhi vlo vdd 0 bias_gen
XLAD   inp    inn   outp  outn  vctrl  vcm  en0 en1 en2 en3 en4 enb0 enb1 enb2 enb3 enb4 vbn vdd 0 ladder
XINT   ibint  ibint  0  0  sky130_fd_pr__nfet_01v8  W=4  L=2  nf=1  as=1.16 ad=1.16 ps=8.58 pd=8.58
Cnextp outp   0      0.2p
Cnextn outn   0      0.2p

*----------------------------------------------------------------
* Measure
*----------------------------------------------------------------
.control
set num_threads=1
save vdd vcm xlad.n1p xlad.n1n xlad.s2p xlad.s2n xlad.n3p xlad.n3n outp outn

* A node counts as started once its common mode, taken against vcm, stays
* within 20 mV of its final value, and its differential within 5 mV, so a
* negative-resistance load that latches fails. vcm follows vdd/2 while the
* supply still ramps, and the CMFB's static offset is the gm bench's to judge.

* fast ramp, 100 ns
tran 10n 10u 0 20n uic
let t90 = 0.9 * 100e-9
let cm1 = (v(xlad.n1p) + v(xlad.n1n)) / 2
let cm2 = (v(xlad.s2p) + v(xlad.s2n)) / 2
let cm3 = (v(xlad.n3p) + v(xlad.n3n)) / 2
let cm4 = (v(outp) + v(outn)) / 2
let d1 = cm1 - v(vcm)
let out1 = abs(d1 - d1[length(time) - 1]) gt 0.02
let d2 = cm2 - v(vcm)
let out2 = abs(d2 - d2[length(time) - 1]) gt 0.02
let d3 = cm3 - v(vcm)
let out3 = abs(d3 - d3[length(time) - 1]) gt 0.02
let d4 = cm4 - v(vcm)
let out4 = abs(d4 - d4[length(time) - 1]) gt 0.02
let x1 = v(xlad.n1p) - v(xlad.n1n)
let x2 = v(xlad.s2p) - v(xlad.s2n)
let x3 = v(xlad.n3p) - v(xlad.n3n)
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
let cm1 = (v(xlad.n1p) + v(xlad.n1n)) / 2
let cm2 = (v(xlad.s2p) + v(xlad.s2n)) / 2
let cm3 = (v(xlad.n3p) + v(xlad.n3n)) / 2
let cm4 = (v(outp) + v(outn)) / 2
let d1 = cm1 - v(vcm)
let out1 = abs(d1 - d1[length(time) - 1]) gt 0.02
let d2 = cm2 - v(vcm)
let out2 = abs(d2 - d2[length(time) - 1]) gt 0.02
let d3 = cm3 - v(vcm)
let out3 = abs(d3 - d3[length(time) - 1]) gt 0.02
let d4 = cm4 - v(vcm)
let out4 = abs(d4 - d4[length(time) - 1]) gt 0.02
let x1 = v(xlad.n1p) - v(xlad.n1n)
let x2 = v(xlad.s2p) - v(xlad.s2n)
let x3 = v(xlad.n3p) - v(xlad.n3n)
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
