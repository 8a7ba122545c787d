*================================================================
* input_mux.spice    ladder input from the signal or the square wave
*================================================================
.subckt input_mux inp inn sqp sqn tune tuneb fp fn vdd vss

* signal path
XMsig_p_n  fp  tuneb  inp  vss  sky130_fd_pr__nfet_01v8_lvt  W=16  L=0.15  nf=4  as=3.48  ad=2.32  ps=25.74  pd=17.16  $ about 700 Ohm at vcm at ss_cold, a pole near 1 GHz with the ladder input
XMsig_p_p  fp  tune   inp  vdd  sky130_fd_pr__pfet_01v8_lvt  W=16  L=0.35  nf=4  as=3.48  ad=2.32  ps=25.74  pd=17.16  $ shortest pfet_01v8_lvt, equal width keeps the gate charge balanced
XMsig_n_n  fn  tuneb  inn  vss  sky130_fd_pr__nfet_01v8_lvt  W=16  L=0.15  nf=4  as=3.48  ad=2.32  ps=25.74  pd=17.16  $ mirror of the positive leg
XMsig_n_p  fn  tune   inn  vdd  sky130_fd_pr__pfet_01v8_lvt  W=16  L=0.35  nf=4  as=3.48  ad=2.32  ps=25.74  pd=17.16  $ mirror of the positive leg

* square-wave path
XMsq_p_n   fp  tune   sqp  vss  sky130_fd_pr__nfet_01v8_lvt  W=16  L=0.15  nf=4  as=3.48  ad=2.32  ps=25.74  pd=17.16  $ equal to the signal gate, so fp sees one load in both modes
XMsq_p_p   fp  tuneb  sqp  vdd  sky130_fd_pr__pfet_01v8_lvt  W=16  L=0.35  nf=4  as=3.48  ad=2.32  ps=25.74  pd=17.16  $ equal to the signal gate
XMsq_n_n   fn  tune   sqn  vss  sky130_fd_pr__nfet_01v8_lvt  W=16  L=0.15  nf=4  as=3.48  ad=2.32  ps=25.74  pd=17.16  $ equal to the signal gate
XMsq_n_p   fn  tuneb  sqn  vdd  sky130_fd_pr__pfet_01v8_lvt  W=16  L=0.35  nf=4  as=3.48  ad=2.32  ps=25.74  pd=17.16  $ equal to the signal gate

.ends
