*================================================================
* dz_det.spice    V_ctrl dead-zone flag from a degeneration replica
*================================================================
.subckt dz_det vctrl vcm seg_en1 seg_en2 seg_en3 seg_en4 seg_enb1 seg_enb2 seg_enb3 seg_enb4
+ vbn dz vdd vss

* The replica carries a unit current for each enabled degeneration unit.
* While V_ctrl leaves it more than that in saturation, x sits a few mV above
* src; below the trip it cannot, x rises to vdd and dz goes high. The gates
* are the only load on vctrl, so nothing conducts from the held node.

* copy of the pair's source
XF     vdd      vcm       src     vss  sky130_fd_pr__nfet_01v8_lvt   W=10.6   L=1.2   nf=1  as=3.07    ad=3.07    ps=21.8    pd=21.8    $ one finger of an input unit, at the pair's density
XT     src      vbn       vss     vss  sky130_fd_pr__nfet_01v8       W=2.16   L=2     nf=1  as=0.626   ad=0.626   ps=4.9     pd=4.9     $ 5.4 uA, the finger's 3.4 uA and the replica's 2 uA at band 4

* reference for the replica's current
XR     pr       vbn       vss     vss  sky130_fd_pr__nfet_01v8       W=1      L=10    nf=1  as=0.29    ad=0.29    ps=2.58    pd=2.58    $ 0.5 uA
XPD    pr       pr        vdd     vdd  sky130_fd_pr__pfet_01v8_lvt   W=4      L=4     nf=1  as=1.16    ad=1.16    ps=8.58    pd=8.58    $ four units

* replica current, one leg a segment
XL0    x        pr        vdd     vdd  sky130_fd_pr__pfet_01v8_lvt   W=1      L=4     nf=1  as=0.29    ad=0.29    ps=2.58    pd=2.58    $ 0.125 uA a unit, trips at about 22% of the cutoff
XL1    l1       pr        vdd     vdd  sky130_fd_pr__pfet_01v8_lvt   W=1      L=4     nf=1  as=0.29    ad=0.29    ps=2.58    pd=2.58    $ 1 unit
XW1    x        seg_enb1  l1      vdd  sky130_fd_pr__pfet_01v8       W=1      L=0.15  nf=1  as=0.29    ad=0.29    ps=2.58    pd=2.58
XL2    l2       pr        vdd     vdd  sky130_fd_pr__pfet_01v8_lvt   W=2      L=4     nf=1  as=0.58    ad=0.58    ps=4.58    pd=4.58    $ 2 units
XW2    x        seg_enb2  l2      vdd  sky130_fd_pr__pfet_01v8       W=1      L=0.15  nf=1  as=0.29    ad=0.29    ps=2.58    pd=2.58
XL3    l3       pr        vdd     vdd  sky130_fd_pr__pfet_01v8_lvt   W=4      L=4     nf=1  as=1.16    ad=1.16    ps=8.58    pd=8.58    $ 4 units
XW3    x        seg_enb3  l3      vdd  sky130_fd_pr__pfet_01v8       W=1      L=0.15  nf=1  as=0.29    ad=0.29    ps=2.58    pd=2.58
XL4    l4       pr        vdd     vdd  sky130_fd_pr__pfet_01v8_lvt   W=8      L=4     nf=1  as=2.32    ad=2.32    ps=16.6    pd=16.6    $ 8 units
XW4    x        seg_enb4  l4      vdd  sky130_fd_pr__pfet_01v8       W=1      L=0.15  nf=1  as=0.29    ad=0.29    ps=2.58    pd=2.58

* degeneration replica, gm_cell's own five devices
XD0    x        vctrl     src     vss  sky130_fd_pr__nfet_01v8_lvt   W=0.68   L=3.3   nf=1  as=0.197   ad=0.197   ps=1.94    pd=1.94    $ as gm_cell XD0
XE1    x        seg_en1   d1      vss  sky130_fd_pr__nfet_01v8       W=1      L=0.15  nf=1  as=0.29    ad=0.29    ps=2.58    pd=2.58    $ drain switch, the source stays on src
XD1    d1       vctrl     src     vss  sky130_fd_pr__nfet_01v8_lvt   W=0.68   L=3.3   nf=1  as=0.197   ad=0.197   ps=1.94    pd=1.94    $ as gm_cell XD1
XE2    x        seg_en2   d2      vss  sky130_fd_pr__nfet_01v8       W=1      L=0.15  nf=1  as=0.29    ad=0.29    ps=2.58    pd=2.58
XD2    d2       vctrl     src     vss  sky130_fd_pr__nfet_01v8_lvt   W=1.22   L=3.4   nf=1  as=0.354   ad=0.354   ps=3.02    pd=3.02    $ as gm_cell XD2
XE3    x        seg_en3   d3      vss  sky130_fd_pr__nfet_01v8       W=1      L=0.15  nf=1  as=0.29    ad=0.29    ps=2.58    pd=2.58
XD3    d3       vctrl     src     vss  sky130_fd_pr__nfet_01v8_lvt   W=2.43   L=3.5   nf=1  as=0.705   ad=0.705   ps=5.44    pd=5.44    $ as gm_cell XD3
XE4    x        seg_en4   d4      vss  sky130_fd_pr__nfet_01v8       W=1      L=0.15  nf=1  as=0.29    ad=0.29    ps=2.58    pd=2.58
XD4    d4       vctrl     src     vss  sky130_fd_pr__nfet_01v8_lvt   W=4.86   L=3.5   nf=1  as=1.41    ad=1.41    ps=10.3    pd=10.3    $ as gm_cell XD4

* comparator and output
XC     o        x         vdd     vdd  sky130_fd_pr__pfet_01v8       W=1      L=1     nf=1  as=0.29    ad=0.29    ps=2.58    pd=2.58    $ on while x sits near src, off once x nears vdd
XK     o        vbn       vss     vss  sky130_fd_pr__nfet_01v8       W=1      L=10    nf=1  as=0.29    ad=0.29    ps=2.58    pd=2.58    $ 0.5 uA pull-down
Xout   o        vss vss vdd vdd dz    sky130_fd_sc_hd__inv_1

.ends
