*================================================================
* model_detectors.sp    mismatch of group V's detector cells
*================================================================

*----------------------------------------------------------------
* Include
*----------------------------------------------------------------
.include wave.pwl

*----------------------------------------------------------------
* Parameters
*----------------------------------------------------------------
.param tper = {1/(1.104e6*pow(2, band))}
.param edge = 0.2n

*----------------------------------------------------------------
* Supplies, reference and levels
*----------------------------------------------------------------
* The reset levels are those of netlist/tuning.spice, vcm +- vdd/36.
Vdd     vdd     0  {vdd}
Vcm     vcm     0  {vdd/2}
Vlvp    lvl_vp  0  {vdd/2 + vdd/36}
Vlvn    lvl_vn  0  {vdd/2 - vdd/36}
Iref    vdd     vbn  10u
XMref   vbn     vbn  0  0  sky130_fd_pr__nfet_01v8  W=4  L=2  nf=1  as=1.16  ad=1.16  ps=8.58  pd=8.58
Vtper   tper_node  0  {tper}
Rtper   tper_node  0  1meg

*----------------------------------------------------------------
* Reset of the first cell of group V
*----------------------------------------------------------------
Vrva    rst_va   0  PULSE(0 {vdd} 0  {edge} {edge} {0.25*tper-edge} {2*tper})
Vrbva   rstb_va  0  PULSE({vdd} 0 0  {edge} {edge} {0.25*tper-edge} {2*tper})

*----------------------------------------------------------------
* Cells
*----------------------------------------------------------------
* The valley cells read the positive leg and the peak cells the negative
* one, as group V does. Each cell draws its own mismatch, and its hold
* is read over the window in which the loop reads it.
XV1   wave_p  hv1   rst_va rstb_va lvl_vp vbn vdd 0  valley_cell
XV2   wave_p  hv2   rst_va rstb_va lvl_vp vbn vdd 0  valley_cell
XV3   wave_p  hv3   rst_va rstb_va lvl_vp vbn vdd 0  valley_cell
XV4   wave_p  hv4   rst_va rstb_va lvl_vp vbn vdd 0  valley_cell
XV5   wave_p  hv5   rst_va rstb_va lvl_vp vbn vdd 0  valley_cell
XV6   wave_p  hv6   rst_va rstb_va lvl_vp vbn vdd 0  valley_cell
XV7   wave_p  hv7   rst_va rstb_va lvl_vp vbn vdd 0  valley_cell
XV8   wave_p  hv8   rst_va rstb_va lvl_vp vbn vdd 0  valley_cell
XV9   wave_p  hv9   rst_va rstb_va lvl_vp vbn vdd 0  valley_cell
XV10  wave_p  hv10  rst_va rstb_va lvl_vp vbn vdd 0  valley_cell
XV11  wave_p  hv11  rst_va rstb_va lvl_vp vbn vdd 0  valley_cell
XV12  wave_p  hv12  rst_va rstb_va lvl_vp vbn vdd 0  valley_cell
XP1   wave_n  hp1   rst_va rstb_va lvl_vn vbn vdd 0  peak_cell
XP2   wave_n  hp2   rst_va rstb_va lvl_vn vbn vdd 0  peak_cell
XP3   wave_n  hp3   rst_va rstb_va lvl_vn vbn vdd 0  peak_cell
XP4   wave_n  hp4   rst_va rstb_va lvl_vn vbn vdd 0  peak_cell
XP5   wave_n  hp5   rst_va rstb_va lvl_vn vbn vdd 0  peak_cell
XP6   wave_n  hp6   rst_va rstb_va lvl_vn vbn vdd 0  peak_cell
XP7   wave_n  hp7   rst_va rstb_va lvl_vn vbn vdd 0  peak_cell
XP8   wave_n  hp8   rst_va rstb_va lvl_vn vbn vdd 0  peak_cell
XP9   wave_n  hp9   rst_va rstb_va lvl_vn vbn vdd 0  peak_cell
XP10  wave_n  hp10  rst_va rstb_va lvl_vn vbn vdd 0  peak_cell
XP11  wave_n  hp11  rst_va rstb_va lvl_vn vbn vdd 0  peak_cell
XP12  wave_n  hp12  rst_va rstb_va lvl_vn vbn vdd 0  peak_cell

.option klu

*----------------------------------------------------------------
* Measure
*----------------------------------------------------------------
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save hv1 hv2 hv3 hv4 hv5 hv6 hv7 hv8 hv9 hv10 hv11 hv12
save hp1 hp2 hp3 hp4 hp5 hp6 hp7 hp8 hp9 hp10 hp11 hp12
save wave_p wave_n tper_node

op
let tp = v(tper_node)
let tstop = 2*tp
let tstep = tp/256
set tstop = $&tstop
set tstep = $&tstep
tran $tstep $tstop 0 $tstep
wrdata detectors.txt wave_p wave_n hv1 hv2 hv3 hv4 hv5 hv6 hv7 hv8 hv9 hv10 hv11 hv12 hp1 hp2 hp3 hp4 hp5 hp6 hp7 hp8 hp9 hp10 hp11 hp12
rusage time
.endc
.end
