*================================================================
* gm_offset.sp    input offset of one transconductor, band 4
*================================================================

.param band = 4

*----------------------------------------------------------------
* Force
*----------------------------------------------------------------
Vdd    vdd    0      {vdd}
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

*----------------------------------------------------------------
* Cell with outputs held together, common mode free
*----------------------------------------------------------------
* The outputs hang from one floating node, so the cell's own cmfb sets
* their common mode and only the differential current is read.
Vdiff  diff   0      0
Einp   inp    vcm    diff  0  0.5
Einn   inn    vcm    diff  0  -0.5
Vop    op     hcm    0
Von    on     hcm    0
XH     inp    inn    op    on    vctrl  vcm   en0 en1 en2 en3 en4 enb0 enb1 enb2 enb3 enb4 vbn vdd 0 gm_cell

*----------------------------------------------------------------
* Measure
*----------------------------------------------------------------
.control
set num_threads=1
save gnomv vdd vop#branch von#branch

op
let gnom_v = 1e-6 * v(gnomv)
let hi_v = v(vdd) - 0.35
set gnom = $&gnom_v
set lo = 0.35
set hi = $&hi_v

* lock vctrl, by bisection on the slope of this sample
repeat 14
  let mid = ($lo + $hi) / 2
  set midv = $&mid
  alter vctrl dc = $midv
  alter vdiff dc = 0.002
  op
  let ip = i(vop) - i(von)
  set ip = $&ip
  alter vdiff dc = -0.002
  op
  let gmid = ($ip - (i(vop) - i(von))) / 2 / 0.004
  if gmid > $gnom
    set hi = $midv
  else
    set lo = $midv
  end
end
let vlock = ($lo + $hi) / 2
set vlock = $&vlock
alter vctrl dc = $vlock

* input that nulls the differential output current, two Newton steps
set vin = 0
repeat 2
  alter vdiff dc = $vin
  op
  let i0 = (i(vop) - i(von)) / 2
  set i0 = $&i0
  let vstep = $vin + 0.002
  alter vdiff dc = $&vstep
  op
  let slope = ((i(vop) - i(von)) / 2 - $i0) / 0.002
  let vnext = $vin - $i0 / slope
  set vin = $&vnext
end
let offset_mv = -1000 * $vin
echo "vctrl = $vlock"
echo "offset_mv = $&offset_mv"
.endc
.end
