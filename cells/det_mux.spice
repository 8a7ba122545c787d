*================================================================
* det_mux.spice    two-to-one transmission-gate mux
*================================================================
.subckt det_mux a b sel selb out vdd vss

* input a
XN1  out  sel   a    vss  sky130_fd_pr__nfet_01v8  W=1  L=0.15  nf=1  as=0.29  ad=0.29  ps=2.58  pd=2.58   $ minimum length, little charge into the hold
XP1  out  selb  a    vdd  sky130_fd_pr__pfet_01v8  W=2  L=0.15  nf=1  as=0.58  ad=0.58  ps=4.58  pd=4.58   $ twice the NMOS, so the injected charges roughly cancel

* input b
XN2  out  selb  b    vss  sky130_fd_pr__nfet_01v8  W=1  L=0.15  nf=1  as=0.29  ad=0.29  ps=2.58  pd=2.58
XP2  out  sel   b    vdd  sky130_fd_pr__pfet_01v8  W=2  L=0.15  nf=1  as=0.58  ad=0.58  ps=4.58  pd=4.58

.ends
