*================================================================
* sfollow.spice    native source follower with mirrored sink
*================================================================
.subckt sfollow in out vbn vdd vss

* follower
XM1  vdd  in   out  vss  sky130_fd_pr__nfet_03v3_nvt  W=80  L=0.9  nf=8  as=14.5  ad=11.6  ps=102.9  pd=82.32  $ native keeps the string near 0.6 V, wide for a low overdrive

* sink
XM2  out  vbn  vss  vss  sky130_fd_pr__nfet_01v8      W=40  L=2    nf=4  as=8.7   ad=5.8   ps=61.74  pd=41.16  $ 100 uA, ten bias units, well above the string current

.ends
