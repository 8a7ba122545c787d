*================================================================
* gm.sp    transconductor cell, Gm, compression, output conductance, cmfb
*================================================================

.param band = 4

*----------------------------------------------------------------
* Force
*----------------------------------------------------------------
Vdd    vdd    0      {vdd}
Vddl   vddl   0      {vdd}
Vcm    vcm    0      {vdd/2}
Ibn    vdd    vbn    10u
XBN    vbn    vbn    0     0     sky130_fd_pr__nfet_01v8  W=4  L=2  nf=1  as=1.16 ad=1.16 ps=8.58 pd=8.58

* band decode
Ven0   en0    0      {vdd}
Ven1   en1    0      {band >= 1 ? vdd : 0}
Ven2   en2    0      {band >= 2 ? vdd : 0}
Ven3   en3    0      {band >= 3 ? vdd : 0}
Ven4   en4    0      {band >= 4 ? vdd : 0}
Venb0  enb0   0      0
Venb1  enb1   0      {band >= 1 ? 0 : vdd}
Venb2  enb2   0      {band >= 2 ? 0 : vdd}
Venb3  enb3   0      {band >= 3 ? 0 : vdd}
Venb4  enb4   0      {band >= 4 ? 0 : vdd}

Vctrl  vctrl  0      1.0
* nominal Gm in uS, the ladder sizing's 168.75 uS at band 4, halved for each band below
Vgnom  gnomv  0      {10.546875 * pow(2, band)}
Vfc    fcv    0      {1.104 * pow(2, band)}

*----------------------------------------------------------------
* Cell with free outputs, loaded by the next stage
*----------------------------------------------------------------
* The reference port is driven apart from vcm for the loop's first
* injection, and equal currents go into both outputs for the second.
Vref   ref    vcm    0  ac 0
XL     vcm    vcm    lp    ln    vctrl  ref   en0 en1 en2 en3 en4 enb0 enb1 enb2 enb3 enb4 vbn vddl 0 gm_cell
Iinjp  0      lp     0  ac 0
Iinjn  0      ln     0  ac 0

* node capacitance, 2.07 pF of MIM; the ladder's node 1 holds 2.83 pF
* at band 4, most of it in its cells, so this node only approaches it
XCL    lp     ln     sky130_fd_pr__cap_mim_m3_1 W=32 L=32
* estimated wire load
Cwlp   lp     0      20f
Cwln   ln     0      20f

* next stage
XN     lp     ln     np    nn    vctrl  vcm   en0 en1 en2 en3 en4 enb0 enb1 enb2 enb3 enb4 vbn vdd 0 gm_cell
XCN    np     nn     sky130_fd_pr__cap_mim_m3_1 W=32 L=32

*----------------------------------------------------------------
* Cell with outputs forced apart, common mode free
*----------------------------------------------------------------
XS     vcm    vcm    sp    sn    vctrl  vcm   en0 en1 en2 en3 en4 enb0 enb1 enb2 enb3 enb4 vbn vdd 0 gm_cell
Vsplit sp     sn     0

*----------------------------------------------------------------
* Cell with outputs held apart, common mode free
*----------------------------------------------------------------
* The outputs hang from one floating node, so the cell's own cmfb sets
* their common mode. A held common mode would rail the cmfb amplifier
* on its few millivolts of offset.
Vdiff  diff   0      0  ac 0
Einp   inp    vcm    diff  0  0.5
Einn   inn    vcm    diff  0  -0.5
Vip    hinp   inp    0
Vin    hinn   inn    0
Voff   off    0      0  ac 0
Eop    hp     hcm    off   0  0.5
Eon    hn     hcm    off   0  -0.5
Vop    op     hp     0
Von    on     hn     0
XH     hinp   hinn   op    on    vctrl  vcm   en0 en1 en2 en3 en4 enb0 enb1 enb2 enb3 enb4 vbn vdd 0 gm_cell

*----------------------------------------------------------------
* Measure
*----------------------------------------------------------------
.control
set num_threads=1
save vdd vddl#branch gnomv fcv lp ln sp sn vctrl xl.vcmfb vop#branch von#branch vip#branch vin#branch xh.sp0 xh.sp4

op
let gnom_v = 1e-6 * v(gnomv)
let fc_v = 1e6 * v(fcv)
let hi_v = v(vdd) - 0.35
set gnom = $&gnom_v
set fc = $&fc_v
set vsup = $&v(vdd)
set vtop = $&hi_v

* tuning range at the ends of vctrl
alter vdiff dc = 0.002
alter vctrl dc = 0.35
op
let gmin_ratio = (i(vop) - i(von)) / 2 / 0.002 / $gnom
set gmin_ratio = $&gmin_ratio
alter vctrl dc = $vtop
op
let gmax_ratio = (i(vop) - i(von)) / 2 / 0.002 / $gnom
echo "gm_ratio_at_035 = $gmin_ratio"
echo "gm_ratio_at_top = $&gmax_ratio"

* compression at the lowest and highest lock, then the nominal lock
* Each lock point is found by bisection on the small-signal Gm. k comes
* from symmetric steps, so an offset does not read as compression.
foreach pct 80 120 100
  let target = $pct / 100 * $gnom
  set target = $&target
  set lo = 0.35
  set hi = $vtop
  alter vdiff dc = 0.002
  repeat 14
    let mid = ($lo + $hi) / 2
    set midv = $&mid
    alter vctrl dc = $midv
    op
    let gmid = (i(vop) - i(von)) / 2 / 0.002
    if gmid > $target
      set hi = $midv
    else
      set lo = $midv
    end
  end
  let vlock = ($lo + $hi) / 2
  set vlock = $&vlock
  alter vctrl dc = $vlock
  alter vdiff dc = 0.002
  op
  let ip = i(vop) - i(von)
  set ip = $&ip
  alter vdiff dc = -0.002
  op
  let gm0 = ($ip - (i(vop) - i(von))) / 2 / 0.004
  set gm0 = $&gm0
  alter vdiff dc = 0.133
  op
  let ip = i(vop) - i(von)
  set ip = $&ip
  alter vdiff dc = -0.133
  op
  let gm133 = ($ip - (i(vop) - i(von))) / 2 / 0.266
  let kcomp = (1 - gm133 / $gm0) / 0.133^2
  echo "vctrl_gm$pct = $vlock"
  if $pct ne 100
    echo "k_per_v2 = $&kcomp"
  else
    echo "k_nominal_per_v2 = $&kcomp"
  end
end
alter vdiff dc = 0
echo "vctrl = $vlock"
let gm0_us = $gm0 * 1e6
echo "gm0_us = $&gm0_us"

* tail headroom, each leg 130 mV low
alter vdiff dc = -0.26
op
let tail_mv = 1000 * v(xh.sp0)
echo "tail_vds_mv = $&tail_mv"
alter vdiff dc = 0

* differential output conductance, small and 260 mV apart
alter voff dc = 0.01
op
let gout = -(i(vop) - i(von)) / 2 / 0.01
set gout = $&gout
alter voff dc = 0.26
op
let gout_large = -(i(vop) - i(von)) / 2 / 0.26
alter voff dc = 0
let gout_us = $gout * 1e6
let gout_pct = 100 * $gout / $gm0
let gout_large_pct = 100 * gout_large / $gm0
echo "gout_us = $&gout_us"
echo "gout_pct = $&gout_pct"
echo "gout_large_pct = $&gout_large_pct"

* power of one cell, common-mode offset and its shift with 260 mV across the outputs
op
let power_uw = -1e6 * $vsup * i(vddl)
echo "power_uw = $&power_uw"
let cm_offset_mv = 1000 * ((v(lp) + v(ln)) / 2 - $vsup / 2)
echo "cm_offset_mv = $&cm_offset_mv"
let cm_rest = (v(sp) + v(sn)) / 2
set cm_rest = $&cm_rest
alter vsplit dc = 0.26
op
let cm_shift_mv = 1000 * ((v(sp) + v(sn)) / 2 - $cm_rest)
echo "cm_shift_mv = $&cm_shift_mv"
alter vsplit dc = 0

* excess phase at fc of the antisymmetric transadmittance
* In the ladder each gyrator is a forward and a reverse cell, so the
* input pair's gate-drain capacitance appears in y21 and y12 alike and
* cancels. Only (y21 - y12) / 2 sets the ladder's loss, so y12 is taken
* with the outputs driven and the inputs held, both currents counted
* out of the cell.
alter vdiff ac = 1
ac lin 1 $fc $fc
let y21 = (i(vop) - i(von)) / 2
set forward = $curplot
alter vdiff ac = 0
alter voff ac = 1
ac lin 1 $fc $fc
let y12 = (i(vip) - i(vin)) / 2
let yanti = ({$forward}.y21 - y12) / 2
let excess = -180 / pi * cph(yanti)
let excess_y21 = -180 / pi * cph({$forward}.y21)
let lead = 180 / pi * atan($gout / (2 * pi * $fc * 2.0e-15 * 32.15 * 32.15))
let perr = excess - lead
echo "excess_phase_deg = $&excess"
echo "excess_phase_y21_deg = $&excess_y21"
echo "phase_error_deg = $&perr"
alter voff ac = 0

* common-mode loop gain from two injections
alter vref ac = 1
ac dec 20 1e4 2e9
let fwd = (v(lp) + v(ln)) / 2 / v(xl.vcmfb)
set firstac = $curplot
alter vref ac = 0
alter iinjp ac = 1
alter iinjn ac = 1
ac dec 20 1e4 2e9
let back = v(xl.vcmfb) / ((v(lp) + v(ln)) / 2)
let loop = -back * {$firstac}.fwd
let loopdb = db(loop)
let loopph = 180 / pi * cph(loop)
let dcgain = loopdb[0]
echo "cmfb_dc_gain_db = $&dcgain"
meas ac cmfb_ugf when loopdb = 0 fall = 1
meas ac cmfb_ph find loopph when loopdb = 0 fall = 1
let pm = 180 + cmfb_ph
let ugf_mhz = cmfb_ugf / 1e6
echo "cmfb_ugf_mhz = $&ugf_mhz"
echo "cmfb_pm_deg = $&pm"
.endc
.end
