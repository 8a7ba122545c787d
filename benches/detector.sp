*================================================================
* detector.sp    peak and valley cell loop margin and droop
*================================================================

*----------------------------------------------------------------
* Parameters
*----------------------------------------------------------------
.param swing = 0.1

*----------------------------------------------------------------
* Force
*----------------------------------------------------------------
Vdd    vdd   0     {vdd}
Iref   vdd   vbn   10u
XMref  vbn   vbn   0  0  sky130_fd_pr__nfet_01v8  W=4  L=2  nf=1  as=1.16  ad=1.16  ps=8.58  pd=8.58

* inputs step away from the held level at 100 ns, ac drive for the loop
Vinp   srcp  0  DC {vdd/2+swing} AC 1 PULSE({vdd/2+swing} {vdd/2} 100n 1n 1n 10u 20u)
Vinv   srcv  0  DC {vdd/2-swing} AC 1 PULSE({vdd/2-swing} {vdd/2} 100n 1n 1n 10u 20u)
Rsp    srcp  inp  1k
Rsv    srcv  inv  1k
Csp    inp   0    200f
Csv    inv   0    200f

* reset once before the step, low at the operating point, to vcm, which
* lies below the peak cell's input and above the valley cell's
Vrst   rst   0  PULSE(0 {vdd} 10n 0.2n 0.2n 30n 20u)
Vrstb  rstb  0  PULSE({vdd} 0 10n 0.2n 0.2n 30n 20u)
Vlvl   lvl   0  {vdd/2}

* tracking current drawn through the rectifier at the operating point
Ipk    hold_p  0       0
Ivl    vdd     hold_v  0

*----------------------------------------------------------------
* DUT
*----------------------------------------------------------------
Xpk  inp  hold_p  rst  rstb  lvl  vbn  vdd  0  peak_cell
Xvl  inv  hold_v  rst  rstb  lvl  vbn  vdd  0  valley_cell

* Each cell's offset store floats while it tracks, so an operating point
* alone leaves it where leakage and GMIN put it. The store is pinned
* through 1 GOhm to the level that a reset leaves on it (found by the first
* operating point below); above 2 kHz the store's own 0.1 pF holds it.
Rzp    xpk.za  zp  1G
Rzv    xvl.za  zv  1G
Vzp    zp      0   {vdd/2}
Vzv    zv      0   {vdd/2}

*----------------------------------------------------------------
* Measure
*----------------------------------------------------------------
.control
set num_threads=1
save inp inv hold_p hold_v xpk.sense xvl.sense xpk.za xvl.za vdd

let pm_worst = 180

* the offset stores at the level of a reset
op
set vsup = "$&v(vdd)"
alter @vrst[dc] = $vsup
alter @vrstb[dc] = 0
op
set zp_held = "$&v(xpk.za)"
set zv_held = "$&v(xvl.za)"
alter @vzp[dc] = $zp_held
alter @vzv[dc] = $zv_held
alter @vrst[dc] = 0
alter @vrstb[dc] = $vsup
echo "store levels: peak $zp_held valley $zv_held"

* the return ratio comes from the closed loop of this unity-feedback
* follower, T = H/(1-H), with H taken at the node that the amplifier senses
foreach load 3e-8 1e-7 3e-7 1e-6 2e-6
  alter @ipk[dc] = $load
  alter @ivl[dc] = $load
  ac dec 40 1e4 1e11
  let tp = (v(xpk.sense)/v(inp))/(1-v(xpk.sense)/v(inp))
  let tv = (v(xvl.sense)/v(inv))/(1-v(xvl.sense)/v(inv))
  let tpdb = db(tp)
  let tvdb = db(tv)
  let tpph = 180/pi*cph(tp)
  let tvph = 180/pi*cph(tv)
  let fcp = -1
  let fcv = -1
  meas ac fcp when tpdb=0 fall=last
  meas ac fcv when tvdb=0 fall=last
  if fcp > 0
    meas ac php find tpph at=fcp
    let pmp = 180 + php
  else
    let pmp = -999
  end
  if fcv > 0
    meas ac phv find tvph at=fcv
    let pmv = 180 + phv
  else
    let pmv = -999
  end
  echo "load $load: peak fc $&fcp pm $&pmp, valley fc $&fcv pm $&pmv"
  if pmp < pm_worst
    let pm_worst = pmp
  end
  if pmv < pm_worst
    let pm_worst = pmv
  end
end
echo "pm_deg = $&pm_worst"

* droop over one read window at band 0, 906 ns after the step settles
alter @ipk[dc] = 0
alter @ivl[dc] = 0
tran 1n 1.2u 0 1n
meas tran hp0 find v(hold_p) at=200n
meas tran hp1 find v(hold_p) at=1106n
meas tran hv0 find v(hold_v) at=200n
meas tran hv1 find v(hold_v) at=1106n
let droop_peak_mv = (hp0-hp1)*1e3
let droop_valley_mv = (hv1-hv0)*1e3
let droop_mv = max(abs(droop_peak_mv), abs(droop_valley_mv))
echo "droop_peak_mv = $&droop_peak_mv"
echo "droop_valley_mv = $&droop_valley_mv"
echo "droop_mv = $&droop_mv"
.endc
.end
