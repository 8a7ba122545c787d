*================================================================
* bias.sp    reference pin's current and headroom from vdd
*================================================================

*----------------------------------------------------------------
* Include
*----------------------------------------------------------------
.include ref_source.spice

*----------------------------------------------------------------
* Force
*----------------------------------------------------------------
Vdd    vdd    0      {vdd}
Ifeed  feed   0      10u
Xref   src    feed   vdd  ref_source
Vpin   src    ibias  0

*----------------------------------------------------------------
* DUT
*----------------------------------------------------------------
* band 4, every segment on
XBIAS  ibias  vdd vdd vdd vdd vdd 0 0 0 0 0 vbn ibint vcm vpreset vhi vlo vdd 0 bias_gen

* integrator bias sink
XINT   ibint  ibint  0  0  sky130_fd_pr__nfet_01v8  W=4  L=2  nf=1  as=1.16 ad=1.16 ps=8.58 pd=8.58

*----------------------------------------------------------------
* Measure
*----------------------------------------------------------------
.control
set num_threads=1
op
let error = (i(Vpin) - 10e-6) / 10e-6 * 100
let pin = v(ibias)
let headroom = v(vdd) - v(ibias)
echo "iref_error_pct = $&error"
echo "pin_v = $&pin"
echo "headroom_v = $&headroom"
.endc
.end
