*================================================================
* ladder.sp    ladder response, tuning wave and lock point
*================================================================

.param band = 4
.param cap_scale = 1.0
.param wscale = 1.0
.param fwave = {1.104e6 * pow(2, band)}
.param wamp  = {0.2 * wscale}

*----------------------------------------------------------------
* Include
*----------------------------------------------------------------
.include ../netlist/ladder.spice
.include ref_source.spice

*----------------------------------------------------------------
* Force
*----------------------------------------------------------------
Vdd    vdd    0      {vdd}
Iref   feed   0      10u
Xref   ibias  feed   vdd  ref_source
Vctrl  vctrl  0      1.0
Vfc    fcv    0      {1.104 * pow(2, band)}
Vws    wsv    0      {wscale}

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

* tuning wave or ac input, differential about vcm
Vwave  wave   0      dc 0  ac 1  pulse(0 {wamp} {0.25 / fwave} 1n 1n {0.5 / fwave - 1n} {1 / fwave})
Esrcp  srcp   vcm    wave  0  0.5
Esrcn  srcn   vcm    wave  0  -0.5
Rsrcp  srcp   inp    1k
Rsrcn  srcn   inn    1k

*----------------------------------------------------------------
* DUT
*----------------------------------------------------------------
XBIAS  ibias  en0 en1 en2 en3 en4 enb0 enb1 enb2 enb3 enb4 vbn ibint vcm vpreset vhi vlo vdd 0 bias_gen
XLAD   inp    inn   outp  outn  vctrl  vcm  en0 en1 en2 en3 en4 enb0 enb1 enb2 enb3 enb4 vbn vdd 0 ladder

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
save outp outn vdd vdd#branch fcv wsv vctrl vpreset

op
let fc0 = v(fcv)
let vs = v(vdd)
set fc0 = $&fc0
set vsup = $&vs
let half_v = 0.1 * v(wsv)
set half = $&half_v
let vpre = v(vpreset)
set vpre = $&vpre

* lock vctrl, by bisection on the small-signal gain at f0 against dc
* The transients below then show only what the tuning wave's amplitude
* adds to the small-signal lock.
let f0_v = 1e6 * $fc0
set f0 = $&f0_v
let hi_v = $vsup - 0.35
set lo = 0.35
set hi = $&hi_v
repeat 12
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
echo "vctrl_lock = $vlock"
let preset_mv = 1000 * ($vpre - $vlock)
echo "preset_error_mv = $&preset_mv"

* power at lock
alter vctrl dc = $vlock
op
let power = -v(vdd) * i(vdd) * 1e3
echo "power_mw = $&power"

* sensitivity of the cutoff at lock
let vl = $vlock - 0.01
alter vctrl dc = $&vl
ac dec 200 1e5 1e9
let h = db(v(outp) - v(outn))
let hdc = h[0]
let hrel = h - hdc + 3.0103
meas ac fclo when hrel = 0 fall = 1
set fclo = $&fclo
let vh = $vlock + 0.01
alter vctrl dc = $&vh
ac dec 200 1e5 1e9
let h = db(v(outp) - v(outn))
let hdc = h[0]
let hrel = h - hdc + 3.0103
meas ac fchi when hrel = 0 fall = 1
let sens = 100 * (fchi - $fclo) / (0.5 * (fchi + $fclo)) / 0.02
echo "sens_pct_per_v = $&sens"

* response at lock
alter vctrl dc = $vlock
ac dec 40 1e3 1e9
let h = db(v(outp) - v(outn))
let hdc = h[0]
let hrel = h - hdc + 3.0103
meas ac fclock when hrel = 0 fall = 1
echo "dc_gain_db = $&hdc"
let fmax = 0.9 * fclock
meas ac hmaxl max h from = 1e3 to = $&fmax
meas ac hminl min h from = 1e3 to = $&fmax
let ripple_lock = hmaxl - hminl
echo "ripple_lock_db = $&ripple_lock"
let fclock_mhz = fclock / 1e6
echo "fc_lock_mhz = $&fclock_mhz"

* tuning wave at lock, last of eight periods
let period = 1 / $f0
let tstop = 8 * period
let tmax = period / 400
let tfrom = 7 * period
set tstop = $&tstop
set tmax = $&tmax
set tfrom = $&tfrom
tran $tmax $tstop 0 $tmax
let vd = v(outp) - v(outn)
meas tran peak max vd from = $tfrom to = $tstop
meas tran valley min vd from = $tfrom to = $tstop
let ratio = peak / valley
let peak_mv = 1000 * peak
let valley_mv = 1000 * valley
echo "peak_mv = $&peak_mv"
echo "valley_mv = $&valley_mv"
echo "peak_valley_ratio = $&ratio"
set wr_singlescale
set wr_vecnames
wrdata wave_full.txt vd

* half amplitude, for the swing check of the internal states
alterparam wamp = $half
reset
alter vctrl dc = $vlock
tran $tmax $tstop 0 $tmax
let vd = v(outp) - v(outn)
wrdata wave_half.txt vd
.endc
.end
