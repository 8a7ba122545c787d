*================================================================
* dz.sp    dead-zone flag's trip against lock and preset
*================================================================

.param band = 4
.param cap_scale = 1.0

*----------------------------------------------------------------
* Include
*----------------------------------------------------------------
.include ../netlist/ladder.spice
.include ref_source.spice

*----------------------------------------------------------------
* Force
*----------------------------------------------------------------
Vdd    vdd    0      {vdd}
Vdz    vdd_dz 0      {vdd}
Iref   feed   0      10u
Xref   ibias  feed   vdd  ref_source
Vctrl  vctrl  0      1.0
Vfc    fcv    0      {1.104 * pow(2, band)}

* band decode
Ven1   en1    0      {band >= 1 ? vdd : 0}
Ven2   en2    0      {band >= 2 ? vdd : 0}
Ven3   en3    0      {band >= 3 ? vdd : 0}
Ven4   en4    0      {band >= 4 ? vdd : 0}
Venb0  enb0   0      0
Venb1  enb1   0      {band >= 1 ? 0 : vdd}
Venb2  enb2   0      {band >= 2 ? 0 : vdd}
Venb3  enb3   0      {band >= 3 ? 0 : vdd}
Venb4  enb4   0      {band >= 4 ? 0 : vdd}

* ac input, differential about vcm
Vin    vin    0      dc 0  ac 1
Esrcp  srcp   vcm    vin  0  0.5
Esrcn  srcn   vcm    vin  0  -0.5
Rsrcp  srcp   inp    1k
Rsrcn  srcn   inn    1k

*----------------------------------------------------------------
* DUT
*----------------------------------------------------------------
XBIAS  ibias  vdd en1 en2 en3 en4 enb0 enb1 enb2 enb3 enb4 vbn ibint vcm vpreset vhi vlo vdd 0 bias_gen
XLAD   inp    inn   outp  outn  vctrl  vcm  vdd en1 en2 en3 en4 enb0 enb1 enb2 enb3 enb4 vbn vdd 0 ladder
XDZ    vctrl  vcm   en1 en2 en3 en4 enb1 enb2 enb3 enb4 vbn dz vdd_dz 0  dz_det

* integrator bias sink
XINT   ibint  ibint  0  0  sky130_fd_pr__nfet_01v8  W=4  L=2  nf=1  as=1.16 ad=1.16 ps=8.58 pd=8.58

* next stage
Cnextp outp   0      0.2p
Cnextn outn   0      0.2p

*----------------------------------------------------------------
* Measure
*----------------------------------------------------------------
.control
set num_threads=1
save outp outn vdd fcv vpreset dz vdd_dz#branch

op
let f0_v = 1e6 * v(fcv)
set f0 = $&f0_v
let vs = v(vdd)
set vsup = $&vs
let vpre = v(vpreset)
set vpre = $&vpre
let hi_v = $vsup - 0.35
set top = $&hi_v

* lock V_ctrl with the capacitors at 0.8, the lowest lock of a corner
alterparam cap_scale = 0.8
reset
set lo = 0.35
set hi = $top
repeat 14
  let mid = ($lo + $hi) / 2
  set midv = $&mid
  alter vctrl dc = $midv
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
echo "vctrl_lock_low_v = $vlock"

* trip of the flag, by bisection on its logic level
set lo = 0.3
set hi = $vlock
repeat 14
  let mid = ($lo + $hi) / 2
  set midv = $&mid
  alter vctrl dc = $midv
  op
  if v(dz) > $vsup / 2
    set lo = $midv
  else
    set hi = $midv
  end
end
let vtrip = ($lo + $hi) / 2
set vtrip = $&vtrip
echo "trip_v = $vtrip"
echo "vpreset_v = $vpre"
let floor = $vlock
if $vpre < $vlock
  let floor = $vpre
end
let margin = 1000 * (floor - $vtrip)
echo "margin_mv = $&margin"

* the flag's own supply at the lock
alter vctrl dc = $vlock
op
let power = -1e6 * v(vdd_dz) * i(vdz)
echo "power_uw = $&power"

* cutoff at the trip with the capacitors at 1.2, the lowest of a corner
alterparam cap_scale = 1.2
reset
alter vctrl dc = $vtrip
ac dec 100 1e5 1e9
let h = db(v(outp) - v(outn))
let hrel = h - h[0] + 3.0103
meas ac fctrip when hrel = 0 fall = 1
let trip_cutoff = 100 * fctrip / $f0
echo "trip_cutoff_pct = $&trip_cutoff"
.endc
.end
