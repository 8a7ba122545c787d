*================================================================
* sq_gen.spice    tuning square wave, each leg switched from vcm
*================================================================
.subckt sq_gen sq sqb vcm vhi vlo sqp sqn vdd vss

* positive leg
XMp_hi_n  sqp  sq   vhi  vss  sky130_fd_pr__nfet_01v8_lvt  W=20  L=0.15  nf=4  as=4.35  ad=2.9  ps=31.74  pd=21.16  $ lvt, since a plain nfet barely conducts at vcm at ss_cold, 550 Ohm there
XMp_hi_p  sqp  sqb  vhi  vdd  sky130_fd_pr__pfet_01v8_lvt  W=20  L=0.35  nf=4  as=4.35  ad=2.9  ps=31.74  pd=21.16  $ shortest pfet_01v8_lvt, 1.8 kOhm at vcm at ss_cold
XMp_cm_n  sqp  sqb  vcm  vss  sky130_fd_pr__nfet_01v8_lvt  W=20  L=0.15  nf=4  as=4.35  ad=2.9  ps=31.74  pd=21.16  $ equal to the level gate, so rising and falling edges settle alike
XMp_cm_p  sqp  sq   vcm  vdd  sky130_fd_pr__pfet_01v8_lvt  W=20  L=0.35  nf=4  as=4.35  ad=2.9  ps=31.74  pd=21.16  $ equal to the level gate

* negative leg
XMn_lo_n  sqn  sq   vlo  vss  sky130_fd_pr__nfet_01v8_lvt  W=20  L=0.15  nf=4  as=4.35  ad=2.9  ps=31.74  pd=21.16  $ mirror of the positive leg
XMn_lo_p  sqn  sqb  vlo  vdd  sky130_fd_pr__pfet_01v8_lvt  W=20  L=0.35  nf=4  as=4.35  ad=2.9  ps=31.74  pd=21.16  $ mirror of the positive leg
XMn_cm_n  sqn  sqb  vcm  vss  sky130_fd_pr__nfet_01v8_lvt  W=20  L=0.15  nf=4  as=4.35  ad=2.9  ps=31.74  pd=21.16  $ both legs take their low level from one vcm node
XMn_cm_p  sqn  sq   vcm  vdd  sky130_fd_pr__pfet_01v8_lvt  W=20  L=0.35  nf=4  as=4.35  ad=2.9  ps=31.74  pd=21.16  $ mirror of the positive leg

.ends
