*================================================================
* ladder.spice    fourth-order gm-C ladder, thirteen cells
*================================================================
.subckt ladder inp inn outp outn vctrl vcm seg_en0 seg_en1 seg_en2 seg_en3 seg_en4
+ seg_enb0 seg_enb1 seg_enb2 seg_enb3 seg_enb4 vbn vdd vss

* Every cell's inputs pass through 450 Ohm of poly (W = 1, L = 9.34 um at
* 48.2 Ohm a square). With the cell's input capacitance this lags by about
* as much as the drawn cell's source-node wiring leads (about 1.8 degrees at
* band 4), and both grow in proportion to frequency, so the ladder's Q holds
* in every band. More resistance peaks the slow corner, less leaves the fast
* corner flat (design notes, section 7).

* node 1
XA1   ga1p ga1n n1p  n1n  vctrl vcm seg_en0 seg_en1 seg_en2 seg_en3 seg_en4 seg_enb0 seg_enb1 seg_enb2 seg_enb3 seg_enb4 vbn vdd vss gm_cell
XRa1P  inp ga1p sky130_fd_pr__res_generic_po  W=1  L=9.34
XRa1N  inn ga1n sky130_fd_pr__res_generic_po  W=1  L=9.34
XA2   ga2p ga2n n1p  n1n  vctrl vcm seg_en0 seg_en1 seg_en2 seg_en3 seg_en4 seg_enb0 seg_enb1 seg_enb2 seg_enb3 seg_enb4 vbn vdd vss gm_cell
XRa2P  inp ga2p sky130_fd_pr__res_generic_po  W=1  L=9.34
XRa2N  inn ga2n sky130_fd_pr__res_generic_po  W=1  L=9.34
XA3   ga3p ga3n n1p  n1n  vctrl vcm seg_en0 seg_en1 seg_en2 seg_en3 seg_en4 seg_enb0 seg_enb1 seg_enb2 seg_enb3 seg_enb4 vbn vdd vss gm_cell
XRa3P  s2n ga3p sky130_fd_pr__res_generic_po  W=1  L=9.34
XRa3N  s2p ga3n sky130_fd_pr__res_generic_po  W=1  L=9.34
XA4   ga4p ga4n n1p  n1n  vctrl vcm seg_en0 seg_en1 seg_en2 seg_en3 seg_en4 seg_enb0 seg_enb1 seg_enb2 seg_enb3 seg_enb4 vbn vdd vss gm_cell
XRa4P  s2n ga4p sky130_fd_pr__res_generic_po  W=1  L=9.34
XRa4N  s2p ga4n sky130_fd_pr__res_generic_po  W=1  L=9.34
XA5   ga5p ga5n n1p  n1n  vctrl vcm seg_en0 seg_en1 seg_en2 seg_en3 seg_en4 seg_enb0 seg_enb1 seg_enb2 seg_enb3 seg_enb4 vbn vdd vss gm_cell
XRa5P  n1n ga5p sky130_fd_pr__res_generic_po  W=1  L=9.34
XRa5N  n1p ga5n sky130_fd_pr__res_generic_po  W=1  L=9.34

* state 2
XB1   gb1p gb1n s2p  s2n  vctrl vcm seg_en0 seg_en1 seg_en2 seg_en3 seg_en4 seg_enb0 seg_enb1 seg_enb2 seg_enb3 seg_enb4 vbn vdd vss gm_cell
XRb1P  n1p gb1p sky130_fd_pr__res_generic_po  W=1  L=9.34
XRb1N  n1n gb1n sky130_fd_pr__res_generic_po  W=1  L=9.34
XB2   gb2p gb2n s2p  s2n  vctrl vcm seg_en0 seg_en1 seg_en2 seg_en3 seg_en4 seg_enb0 seg_enb1 seg_enb2 seg_enb3 seg_enb4 vbn vdd vss gm_cell
XRb2P  n3n gb2p sky130_fd_pr__res_generic_po  W=1  L=9.34
XRb2N  n3p gb2n sky130_fd_pr__res_generic_po  W=1  L=9.34

* node 3
XC1   gc1p gc1n n3p  n3n  vctrl vcm seg_en0 seg_en1 seg_en2 seg_en3 seg_en4 seg_enb0 seg_enb1 seg_enb2 seg_enb3 seg_enb4 vbn vdd vss gm_cell
XRc1P  s2p gc1p sky130_fd_pr__res_generic_po  W=1  L=9.34
XRc1N  s2n gc1n sky130_fd_pr__res_generic_po  W=1  L=9.34
XC2   gc2p gc2n n3p  n3n  vctrl vcm seg_en0 seg_en1 seg_en2 seg_en3 seg_en4 seg_enb0 seg_enb1 seg_enb2 seg_enb3 seg_enb4 vbn vdd vss gm_cell
XRc2P  s2p gc2p sky130_fd_pr__res_generic_po  W=1  L=9.34
XRc2N  s2n gc2n sky130_fd_pr__res_generic_po  W=1  L=9.34
XC3   gc3p gc3n n3p  n3n  vctrl vcm seg_en0 seg_en1 seg_en2 seg_en3 seg_en4 seg_enb0 seg_enb1 seg_enb2 seg_enb3 seg_enb4 vbn vdd vss gm_cell
XRc3P  outn gc3p sky130_fd_pr__res_generic_po  W=1  L=9.34
XRc3N  outp gc3n sky130_fd_pr__res_generic_po  W=1  L=9.34

* output
XD1   gd1p gd1n outp outn vctrl vcm seg_en0 seg_en1 seg_en2 seg_en3 seg_en4 seg_enb0 seg_enb1 seg_enb2 seg_enb3 seg_enb4 vbn vdd vss gm_cell
XRd1P  n3p gd1p sky130_fd_pr__res_generic_po  W=1  L=9.34
XRd1N  n3n gd1n sky130_fd_pr__res_generic_po  W=1  L=9.34
XD2   gd2p gd2n outp outn vctrl vcm seg_en0 seg_en1 seg_en2 seg_en3 seg_en4 seg_enb0 seg_enb1 seg_enb2 seg_enb3 seg_enb4 vbn vdd vss gm_cell
XRd2P  n3p gd2p sky130_fd_pr__res_generic_po  W=1  L=9.34
XRd2N  n3n gd2n sky130_fd_pr__res_generic_po  W=1  L=9.34
XD3   gd3p gd3n outp outn vctrl vcm seg_en0 seg_en1 seg_en2 seg_en3 seg_en4 seg_enb0 seg_enb1 seg_enb2 seg_enb3 seg_enb4 vbn vdd vss gm_cell
XRd3P  outn gd3p sky130_fd_pr__res_generic_po  W=1  L=9.34
XRd3N  outp gd3n sky130_fd_pr__res_generic_po  W=1  L=9.34

* node capacitors, scaled by cap_scale
* The cells' share is that of the extracted gm_cell at tt, band 4, at lock.
XK1   n1p   n1n   sky130_fd_pr__cap_mim_m3_1  W={15.50*sqrt(cap_scale)}  L={15.50*sqrt(cap_scale)}    $ 1.682 units, 0.490 pF after 2328 fF of cells
XK2   s2p   s2n   sky130_fd_pr__cap_mim_m3_1  W={28.95*sqrt(cap_scale)}  L={28.95*sqrt(cap_scale)}    $ 2.378 units, 1.694 pF after 2294 fF of cells
XK3   n3p   n3n   sky130_fd_pr__cap_mim_m3_1  W={29.81*sqrt(cap_scale)}  L={29.81*sqrt(cap_scale)}    $ 2.378 units, 1.795 pF after 2193 fF of cells
XK4   outp  outn  sky130_fd_pr__cap_mim_m3_1  W={22.21*sqrt(cap_scale)}  L={22.21*sqrt(cap_scale)}    $ 1.682 units, 1.000 pF after 1698 fF of cells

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
