*================================================================
* ladder.spice    fourth-order gm-C ladder, thirteen cells
*================================================================
.subckt ladder inp inn outp outn vctrl vcm seg_en0 seg_en1 seg_en2 seg_en3 seg_en4
+ seg_enb0 seg_enb1 seg_enb2 seg_enb3 seg_enb4 vbn vdd vss

* node 1
XA1   inp  inn  n1p  n1n  vctrl vcm seg_en0 seg_en1 seg_en2 seg_en3 seg_en4 seg_enb0 seg_enb1 seg_enb2 seg_enb3 seg_enb4 vbn vdd vss gm_cell
XA2   inp  inn  n1p  n1n  vctrl vcm seg_en0 seg_en1 seg_en2 seg_en3 seg_en4 seg_enb0 seg_enb1 seg_enb2 seg_enb3 seg_enb4 vbn vdd vss gm_cell
XA3   s2n  s2p  n1p  n1n  vctrl vcm seg_en0 seg_en1 seg_en2 seg_en3 seg_en4 seg_enb0 seg_enb1 seg_enb2 seg_enb3 seg_enb4 vbn vdd vss gm_cell
XA4   s2n  s2p  n1p  n1n  vctrl vcm seg_en0 seg_en1 seg_en2 seg_en3 seg_en4 seg_enb0 seg_enb1 seg_enb2 seg_enb3 seg_enb4 vbn vdd vss gm_cell
XA5   n1n  n1p  n1p  n1n  vctrl vcm seg_en0 seg_en1 seg_en2 seg_en3 seg_en4 seg_enb0 seg_enb1 seg_enb2 seg_enb3 seg_enb4 vbn vdd vss gm_cell

* state 2
XB1   n1p  n1n  s2p  s2n  vctrl vcm seg_en0 seg_en1 seg_en2 seg_en3 seg_en4 seg_enb0 seg_enb1 seg_enb2 seg_enb3 seg_enb4 vbn vdd vss gm_cell
XB2   n3n  n3p  s2p  s2n  vctrl vcm seg_en0 seg_en1 seg_en2 seg_en3 seg_en4 seg_enb0 seg_enb1 seg_enb2 seg_enb3 seg_enb4 vbn vdd vss gm_cell

* node 3
XC1   s2p  s2n  n3p  n3n  vctrl vcm seg_en0 seg_en1 seg_en2 seg_en3 seg_en4 seg_enb0 seg_enb1 seg_enb2 seg_enb3 seg_enb4 vbn vdd vss gm_cell
XC2   s2p  s2n  n3p  n3n  vctrl vcm seg_en0 seg_en1 seg_en2 seg_en3 seg_en4 seg_enb0 seg_enb1 seg_enb2 seg_enb3 seg_enb4 vbn vdd vss gm_cell
XC3   outn outp n3p  n3n  vctrl vcm seg_en0 seg_en1 seg_en2 seg_en3 seg_en4 seg_enb0 seg_enb1 seg_enb2 seg_enb3 seg_enb4 vbn vdd vss gm_cell

* output
XD1   n3p  n3n  outp outn vctrl vcm seg_en0 seg_en1 seg_en2 seg_en3 seg_en4 seg_enb0 seg_enb1 seg_enb2 seg_enb3 seg_enb4 vbn vdd vss gm_cell
XD2   n3p  n3n  outp outn vctrl vcm seg_en0 seg_en1 seg_en2 seg_en3 seg_en4 seg_enb0 seg_enb1 seg_enb2 seg_enb3 seg_enb4 vbn vdd vss gm_cell
XD3   outn outp outp outn vctrl vcm seg_en0 seg_en1 seg_en2 seg_en3 seg_en4 seg_enb0 seg_enb1 seg_enb2 seg_enb3 seg_enb4 vbn vdd vss gm_cell

* node capacitors, scaled by cap_scale
XK1   n1p   n1n   sky130_fd_pr__cap_mim_m3_1  W={14.67*sqrt(cap_scale)}  L={14.67*sqrt(cap_scale)}    $ 1.682 units, 0.439 pF after 1646 fF of cells
XK2   s2p   s2n   sky130_fd_pr__cap_mim_m3_1  W={22.87*sqrt(cap_scale)}  L={22.87*sqrt(cap_scale)}    $ 2.378 units, 1.060 pF after 1892 fF of cells
XK3   n3p   n3n   sky130_fd_pr__cap_mim_m3_1  W={24.67*sqrt(cap_scale)}  L={24.67*sqrt(cap_scale)}    $ 2.378 units, 1.232 pF after 1720 fF of cells
XK4   outp  outn  sky130_fd_pr__cap_mim_m3_1  W={18.81*sqrt(cap_scale)}  L={18.81*sqrt(cap_scale)}    $ 1.682 units, 0.719 pF after 1246 fF of cells

* estimated wire load
Cwn1p   n1p   vss  15f
Cwn1n   n1n   vss  15f
Cws2p   s2p   vss  15f
Cws2n   s2n   vss  15f
Cwn3p   n3p   vss  15f
Cwn3n   n3n   vss  15f
Cwoutp  outp  vss  15f
Cwoutn  outn  vss  15f

* estimated detector inputs
Cdetp  outp  vss  40f
Cdetn  outn  vss  40f

.ends
