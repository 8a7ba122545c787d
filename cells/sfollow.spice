*================================================================
* sfollow.spice    native source follower with mirrored sink
*================================================================
.subckt sfollow in out vbn vdd vss

* follower
XM1  vdd  in   out  vss  sky130_fd_pr__nfet_03v3_nvt  W=160  L=0.9  nf=16  as=26.1  ad=23.2  ps=185.22  pd=164.64  $ native keeps the string near 0.6 V, 144 um2 for about 0.5 mV of Vt sigma
XM2  out  vbn  vss  vss  sky130_fd_pr__nfet_01v8      W=80   L=2    nf=8   as=14.5  ad=11.6  ps=102.9   pd=82.32   $ 100 uA, ten bias units; 160 um2, so the sink adds about 0.2 mV

.ends
