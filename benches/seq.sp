*================================================================
* seq.sp    sequencer timing with its decoder and switches
*================================================================

*----------------------------------------------------------------
* Include
*----------------------------------------------------------------
.include ../netlist/sequencer.spice

*----------------------------------------------------------------
* Timing
*----------------------------------------------------------------
.param fclk     = 35.328e6
.param tclk     = {1/fclk}
.param band_run = {min(band, 4)}
.param period   = {pow(2, 5 - band_run)}
.param tunelen  = {band_run == 0 ? 768 : (band_run == 1 ? 512 : (band_run == 2 ? 384 : (band_run == 3 ? 256 : 192)))}
.param t_release = {5*tclk + 0.3*tclk}
.param t_request = {t_release + (64 + tunelen + 30)*tclk}
.param t_drop    = {t_request + (64 + tunelen + 40)*tclk}
.param t_stop    = {t_drop + 40*tclk}

*----------------------------------------------------------------
* Supplies and levels
*----------------------------------------------------------------
Vdd       vdd       0  {vdd}
Vdd_dig   vdd_dig   0  {vdd_dig}
Vcm_src   vcm_src   0  {vdd/2}
Rcm       vcm_src   vcm  300
Vhi_src   vhi_src   0  {vdd/2 + 0.1}
Rhi       vhi_src   vhi  300
Vlo_src   vlo_src   0  {vdd/2 - 0.1}
Rlo       vlo_src   vlo  300
Vpre_src  pre_src   0  {vdd/2 - 0.1}
Rpre      pre_src   vpreset  300
Vint_src  int_src   0  {vdd/2}
Rint      int_src   int_out  10k
Vin_p     inp_src   0  {vdd/2}
Rin_p     inp_src   inp  50
Vin_n     inn_src   0  {vdd/2}
Rin_n     inn_src   inn  50
Vband_ref band_ref  0  {band}

*----------------------------------------------------------------
* Clock and pins
*----------------------------------------------------------------
Vclk    clk_src  0  PULSE(0 {vdd_dig} {0.5*tclk} 100p 100p {0.5*tclk - 100p} {tclk})
Rclk    clk_src  clk  50
Vrst    rst_src  0  DC {vdd_dig} PWL(0 0  {t_release} 0  {t_release + 100p} {vdd_dig})
Rrst    rst_src  rst_n  50
Vtune   tune_src 0  PWL(0 0  {t_request} 0  {t_request + 100p} {vdd_dig}  {t_drop} {vdd_dig}  {t_drop + 100p} 0)
Rtune   tune_src tune  50
Vband0  b0_src   0  {vdd_dig*(band - 2*floor(band/2))}
Rband0  b0_src   band0  50
Vband1  b1_src   0  {vdd_dig*(floor(band/2) - 2*floor(band/4))}
Rband1  b1_src   band1  50
Vband2  b2_src   0  {vdd_dig*floor(band/4)}
Rband2  b2_src   band2  50

*----------------------------------------------------------------
* DUT
*----------------------------------------------------------------
Xseq  clk rst_n tune band0 band1 band2 0
+     sq sqb tune_mode tune_modeb preset presetb track trackb
+     rst_pa rstb_pa rst_pb rstb_pb rst_va rstb_va rst_vb rstb_vb
+     sel_p selb_p sel_v selb_v busy band_err vdd vdd_dig 0  sequencer
Xdec  band0 band1 band2 seg_en0 seg_en1 seg_en2 seg_en3 seg_en4
+     seg_enb0 seg_enb1 seg_enb2 seg_enb3 seg_enb4 vdd 0  band_dec
Xsq   sq sqb vcm vhi vlo sqp sqn vdd 0  sq_gen
Xmux  inp inn sqp sqn tune_mode tune_modeb fp fn vdd 0  input_mux
Xhold int_out vctrl vpreset track trackb preset presetb 0 vdd 0  vhold

*----------------------------------------------------------------
* Loads
*----------------------------------------------------------------
* estimates until the loading blocks are simulated here
Cfp      fp       0  150f  $ estimated input of two gm cells on the positive leg
Cfn      fn       0  150f  $ estimated input of two gm cells on the negative leg
Cvctrl   vctrl    0  1p    $ estimated wire and gate load of the 13 gm cells
Crst_pa  rst_pa   0  20f   $ estimated reset gates of two detector cells and wire
Crstb_pa rstb_pa  0  20f   $ estimated, as rst_pa
Crst_pb  rst_pb   0  20f   $ estimated, as rst_pa
Crstb_pb rstb_pb  0  20f   $ estimated, as rst_pa
Crst_va  rst_va   0  20f   $ estimated, as rst_pa
Crstb_va rstb_va  0  20f   $ estimated, as rst_pa
Crst_vb  rst_vb   0  20f   $ estimated, as rst_pa
Crstb_vb rstb_vb  0  20f   $ estimated, as rst_pa
Csel_p   sel_p    0  40f   $ estimated gates of two det_mux cells and wire
Cselb_p  selb_p   0  40f   $ estimated, as sel_p
Csel_v   sel_v    0  40f   $ estimated, as sel_p
Cselb_v  selb_v   0  40f   $ estimated, as sel_p
Cseg0    seg_en0  0  100f  $ estimated segment gates of 13 gm cells and wire
Cseg1    seg_en1  0  100f  $ estimated, as seg_en0
Cseg2    seg_en2  0  100f  $ estimated, as seg_en0
Cseg3    seg_en3  0  100f  $ estimated, as seg_en0
Cseg4    seg_en4  0  100f  $ estimated, as seg_en0
Csegb0   seg_enb0 0  100f  $ estimated, as seg_en0
Csegb1   seg_enb1 0  100f  $ estimated, as seg_en0
Csegb2   seg_enb2 0  100f  $ estimated, as seg_en0
Csegb3   seg_enb3 0  100f  $ estimated, as seg_en0
Csegb4   seg_enb4 0  100f  $ estimated, as seg_en0
Cbusy    busy     0  1p    $ estimated pin load
Cband_err band_err 0 1p    $ estimated pin load

*----------------------------------------------------------------
* Measure
*----------------------------------------------------------------
.control
set num_threads=1

* operating point: every control low, band decoded
op
let vh = v(vdd)/2
let b = v(band_ref)
let nb = b
if b gt 4
  let nb = 4
end
let high = 0
foreach node sq tune_mode preset track rst_pa rst_pb rst_va rst_vb sel_p sel_v busy
  if v($node) gt vh
    let high = high + 1
  end
end
foreach node sqb tune_modeb presetb trackb rstb_pa rstb_pb rstb_va rstb_vb selb_p selb_v
  if v($node) lt vh
    let high = high + 1
  end
end
echo "op_controls_wrong = $&high"
let wrong = 0
let k = 0
foreach node seg_en0 seg_en1 seg_en2 seg_en3 seg_en4
  let expect = 0
  if nb ge k
    let expect = 1
  end
  if (v($node) gt vh) ne expect
    let wrong = wrong + 1
  end
  let k = k + 1
end
let k = 0
foreach node seg_enb0 seg_enb1 seg_enb2 seg_enb3 seg_enb4
  let expect = 1
  if nb ge k
    let expect = 0
  end
  if (v($node) gt vh) ne expect
    let wrong = wrong + 1
  end
  let k = k + 1
end
echo "band_dec_errors = $&wrong"

* transient: power-up tuning, then tune held high
let t_stop = 1/35.328e6*(5.3 + 2*(32/(2^nb) + 1024) + 110)
if nb ge 1
  let t_stop = 1/35.328e6*(5.3 + 2*(32/(2^nb) + 512) + 110)
end
save v(sq) v(fp) v(fn) v(preset) v(track) v(busy) v(band_err) v(vctrl)
save v(rst_pa) v(rst_pb) v(rst_va) v(rst_vb) v(sel_p) v(sel_v) v(vdd) v(band_ref)
tran 1n $&t_stop 0 2n

let vh = v(vdd)[0]/2
let nb = v(band_ref)[0]
if nb gt 4
  let nb = 4
end
let per = 32/(2^nb)
let tunelen = 192
if per gt 2
  let tunelen = 256
end
if per gt 4
  let tunelen = 384
end
if per gt 8
  let tunelen = 512
end
if per gt 16
  let tunelen = 768
end
let tclk = 1/35.328e6
let t_end = time[length(time) - 1]

* preset and tuning length, first phase
meas tran t_pre_on  when v(preset)=$&vh rise=1
* preset is also high through reset, so its end is taken after its rise
meas tran t_pre_off when v(preset)=$&vh fall=1 td=$&t_pre_on
meas tran t_busy_off when v(busy)=$&vh fall=1
let preset_cycles = (t_pre_off - t_pre_on)/tclk
let tune_cycles = (t_busy_off - t_pre_off)/tclk
echo "preset_cycles = $&preset_cycles"
echo "tune_cycles = $&tune_cycles"

* V_ctrl at the end of preset
meas tran v_preset_end find v(vctrl) at=$&t_pre_off
let preset_error = (v_preset_end - (vh - 0.1))*1e3
echo "preset_error_mv = $&preset_error"

* sq period and duty in TUNE
meas tran t_track when v(track)=$&vh rise=1
let t_win = t_track + per*tclk/8
meas tran t_sq1 when v(sq)=$&vh rise=2 from=$&t_win
meas tran t_sq2 when v(sq)=$&vh rise=3 from=$&t_win
let sq_period_cycles = (t_sq2 - t_sq1)/tclk
echo "sq_period_cycles = $&sq_period_cycles"
let vdiff = v(fp) - v(fn)
meas tran t_up   when vdiff=0.1 rise=2 from=$&t_win
meas tran t_down when vdiff=0.1 fall=1 from=$&t_up
meas tran t_next when vdiff=0.1 rise=1 from=$&t_down
let sq_duty_pct = 100*(t_down - t_up)/(t_next - t_up)
echo "sq_duty_pct = $&sq_duty_pct"
let t_top = t_sq1 + per*tclk/2 - 1n
meas tran v_top find vdiff at=$&t_top
let v_settle = 0.99*v_top
meas tran t_settle when vdiff=$&v_settle rise=1 from=$&t_sq1
let sq_settle_pct = 100*(t_settle - t_sq1)/(per*tclk/4)
echo "sq_settle_pct = $&sq_settle_pct"

* mux deselect to reset of the same cell, in TUNE
meas tran r_va1 when v(rst_va)=$&vh rise=1 from=$&t_win
meas tran r_va2 when v(rst_va)=$&vh rise=2 from=$&t_win
meas tran d_va1 when v(sel_v)=$&vh fall=last from=$&t_win to=$&r_va1
meas tran d_va2 when v(sel_v)=$&vh fall=last from=$&r_va1 to=$&r_va2
meas tran r_vb1 when v(rst_vb)=$&vh rise=1 from=$&t_win
meas tran r_vb2 when v(rst_vb)=$&vh rise=2 from=$&t_win
meas tran d_vb1 when v(sel_v)=$&vh rise=last from=$&t_win to=$&r_vb1
meas tran d_vb2 when v(sel_v)=$&vh rise=last from=$&r_vb1 to=$&r_vb2
meas tran r_pa1 when v(rst_pa)=$&vh rise=1 from=$&t_win
meas tran r_pa2 when v(rst_pa)=$&vh rise=2 from=$&t_win
meas tran d_pa1 when v(sel_p)=$&vh fall=last from=$&t_win to=$&r_pa1
meas tran d_pa2 when v(sel_p)=$&vh fall=last from=$&r_pa1 to=$&r_pa2
meas tran r_pb1 when v(rst_pb)=$&vh rise=1 from=$&t_win
meas tran r_pb2 when v(rst_pb)=$&vh rise=2 from=$&t_win
meas tran d_pb1 when v(sel_p)=$&vh rise=last from=$&t_win to=$&r_pb1
meas tran d_pb2 when v(sel_p)=$&vh rise=last from=$&r_pb1 to=$&r_pb2
let gaps = vector(8)
let gaps[0] = r_va1 - d_va1
let gaps[1] = r_va2 - d_va2
let gaps[2] = r_vb1 - d_vb1
let gaps[3] = r_vb2 - d_vb2
let gaps[4] = r_pa1 - d_pa1
let gaps[5] = r_pa2 - d_pa2
let gaps[6] = r_pb1 - d_pb1
let gaps[7] = r_pb2 - d_pb2
let mux_reset_gap_ns = vecmin(gaps)*1e9
let quarter_ns = per*tclk/4*1e9
echo "mux_reset_gap_ns = $&mux_reset_gap_ns"
echo "quarter_period_ns = $&quarter_ns"

* tune held high across a whole tuning phase
let busy_d = v(busy) gt vh
let n_last = length(busy_d) - 1
let n_prev = n_last - 1
let t_req = tclk*(5.3 + 64 + tunelen + 30)
let busy_rise = (busy_d[1,$&n_last] - busy_d[0,$&n_prev]) gt 0.5
let late = time[1,$&n_last] gt t_req
let phases = mean(busy_rise*late)*length(late)
echo "tune_held_phases = $&phases"

* band_err
let t_last = t_end - 1n
meas tran band_err_v find v(band_err) at=$&t_last
let band_err = band_err_v gt vh
echo "band_err = $&band_err"
.endc
.end
