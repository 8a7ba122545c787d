*================================================================
* src_ref.spice    buffered copy of the input pair's source
*================================================================
.subckt src_ref vcm vbn src vdd vss

* The hold capacitor returns here, so the held V_ctrl moves with the pair's
* source when the supply moves. The follower passes the integrator's current
* (20 uA at band 4) into the capacitor, so its sink is sized above that.
XF     vdd      vcm       src     vss  sky130_fd_pr__nfet_01v8_lvt   W=84.8   L=1.2   nf=8  as=15.4    ad=12.3    ps=109     pd=87.1    $ four input units at the pair's density, about 2 kOhm out
XT     src      vbn       vss     vss  sky130_fd_pr__nfet_01v8       W=10.8   L=2     nf=2  as=3.13    ad=1.57    ps=22.8    pd=11.4    $ 27 uA, four tail units

.ends
