*================================================================
* model_offsets.sp    mismatch of chains and transconductors at DC
*================================================================

*----------------------------------------------------------------
* Include
*----------------------------------------------------------------
.include ../netlist/tuning.spice

*----------------------------------------------------------------
* Parameters
*----------------------------------------------------------------
* peak and valley are the differential extremes at lock, and vset the
* V_ctrl on the cells and on the integrators' outputs.
.param vset   = 1.1
.param peak   = 0.2
.param valley = {0.2/19}

*----------------------------------------------------------------
* Supplies, reference and band
*----------------------------------------------------------------
Vdd    vdd    0  {vdd}
Vcm    vcm    0  {vdd/2}
Iref   vdd    vbn  10u
XMref  vbn    vbn  0  0  sky130_fd_pr__nfet_01v8  W=4  L=2  nf=1  as=1.16  ad=1.16  ps=8.58  pd=8.58
Vctrl  vctrl  0  {vset}
Ven0   en0    0  {vdd}
Ven1   en1    0  {band >= 1 ? vdd : 0}
Ven2   en2    0  {band >= 2 ? vdd : 0}
Ven3   en3    0  {band >= 3 ? vdd : 0}
Ven4   en4    0  {band >= 4 ? vdd : 0}
Venb0  enb0   0  0
Venb1  enb1   0  {band >= 1 ? 0 : vdd}
Venb2  enb2   0  {band >= 2 ? 0 : vdd}
Venb3  enb3   0  {band >= 3 ? 0 : vdd}
Venb4  enb4   0  {band >= 4 ? 0 : vdd}
Vlo    lo     0  0
Vhi    hi     0  {vdd}

*----------------------------------------------------------------
* Chains
*----------------------------------------------------------------
* Each chain's detectors hold still with their inputs at vcm, and bench
* sources set the held extremes at lock, so the followers, the string and
* the integrator add their own offsets to the integrator's current. Each
* integrator has its own bias current and its output is held at V_ctrl.
XC1   vcm vcm hi lo hi lo hi lo hi lo lo hi lo hi vbn ib1 vi1 vdd 0  tuning
XC2   vcm vcm hi lo hi lo hi lo hi lo lo hi lo hi vbn ib2 vi2 vdd 0  tuning
XC3   vcm vcm hi lo hi lo hi lo hi lo lo hi lo hi vbn ib3 vi3 vdd 0  tuning
XC4   vcm vcm hi lo hi lo hi lo hi lo lo hi lo hi vbn ib4 vi4 vdd 0  tuning
XC5   vcm vcm hi lo hi lo hi lo hi lo lo hi lo hi vbn ib5 vi5 vdd 0  tuning
XC6   vcm vcm hi lo hi lo hi lo hi lo lo hi lo hi vbn ib6 vi6 vdd 0  tuning
XC7   vcm vcm hi lo hi lo hi lo hi lo lo hi lo hi vbn ib7 vi7 vdd 0  tuning
XC8   vcm vcm hi lo hi lo hi lo hi lo lo hi lo hi vbn ib8 vi8 vdd 0  tuning
XC9   vcm vcm hi lo hi lo hi lo hi lo lo hi lo hi vbn ib9 vi9 vdd 0  tuning
XC10  vcm vcm hi lo hi lo hi lo hi lo lo hi lo hi vbn ib10 vi10 vdd 0  tuning
XC11  vcm vcm hi lo hi lo hi lo hi lo lo hi lo hi vbn ib11 vi11 vdd 0  tuning
XC12  vcm vcm hi lo hi lo hi lo hi lo lo hi lo hi vbn ib12 vi12 vdd 0  tuning
Vpp1   xc1.peak_p    0  {vdd/2 + peak/2}
Vpn1   xc1.valley_n  0  {vdd/2 - peak/2}
Vvp1   xc1.valley_p  0  {vdd/2 + valley/2}
Vvn1   xc1.peak_n    0  {vdd/2 - valley/2}
Vpp2   xc2.peak_p    0  {vdd/2 + peak/2}
Vpn2   xc2.valley_n  0  {vdd/2 - peak/2}
Vvp2   xc2.valley_p  0  {vdd/2 + valley/2}
Vvn2   xc2.peak_n    0  {vdd/2 - valley/2}
Vpp3   xc3.peak_p    0  {vdd/2 + peak/2}
Vpn3   xc3.valley_n  0  {vdd/2 - peak/2}
Vvp3   xc3.valley_p  0  {vdd/2 + valley/2}
Vvn3   xc3.peak_n    0  {vdd/2 - valley/2}
Vpp4   xc4.peak_p    0  {vdd/2 + peak/2}
Vpn4   xc4.valley_n  0  {vdd/2 - peak/2}
Vvp4   xc4.valley_p  0  {vdd/2 + valley/2}
Vvn4   xc4.peak_n    0  {vdd/2 - valley/2}
Vpp5   xc5.peak_p    0  {vdd/2 + peak/2}
Vpn5   xc5.valley_n  0  {vdd/2 - peak/2}
Vvp5   xc5.valley_p  0  {vdd/2 + valley/2}
Vvn5   xc5.peak_n    0  {vdd/2 - valley/2}
Vpp6   xc6.peak_p    0  {vdd/2 + peak/2}
Vpn6   xc6.valley_n  0  {vdd/2 - peak/2}
Vvp6   xc6.valley_p  0  {vdd/2 + valley/2}
Vvn6   xc6.peak_n    0  {vdd/2 - valley/2}
Vpp7   xc7.peak_p    0  {vdd/2 + peak/2}
Vpn7   xc7.valley_n  0  {vdd/2 - peak/2}
Vvp7   xc7.valley_p  0  {vdd/2 + valley/2}
Vvn7   xc7.peak_n    0  {vdd/2 - valley/2}
Vpp8   xc8.peak_p    0  {vdd/2 + peak/2}
Vpn8   xc8.valley_n  0  {vdd/2 - peak/2}
Vvp8   xc8.valley_p  0  {vdd/2 + valley/2}
Vvn8   xc8.peak_n    0  {vdd/2 - valley/2}
Vpp9   xc9.peak_p    0  {vdd/2 + peak/2}
Vpn9   xc9.valley_n  0  {vdd/2 - peak/2}
Vvp9   xc9.valley_p  0  {vdd/2 + valley/2}
Vvn9   xc9.peak_n    0  {vdd/2 - valley/2}
Vpp10  xc10.peak_p    0  {vdd/2 + peak/2}
Vpn10  xc10.valley_n  0  {vdd/2 - peak/2}
Vvp10  xc10.valley_p  0  {vdd/2 + valley/2}
Vvn10  xc10.peak_n    0  {vdd/2 - valley/2}
Vpp11  xc11.peak_p    0  {vdd/2 + peak/2}
Vpn11  xc11.valley_n  0  {vdd/2 - peak/2}
Vvp11  xc11.valley_p  0  {vdd/2 + valley/2}
Vvn11  xc11.peak_n    0  {vdd/2 - valley/2}
Vpp12  xc12.peak_p    0  {vdd/2 + peak/2}
Vpn12  xc12.valley_n  0  {vdd/2 - peak/2}
Vvp12  xc12.valley_p  0  {vdd/2 + valley/2}
Vvn12  xc12.peak_n    0  {vdd/2 - valley/2}
Iint1   vdd  ib1  {1u*pow(2, band)}
Vi1     vi1  0  {vset}
Iint2   vdd  ib2  {1u*pow(2, band)}
Vi2     vi2  0  {vset}
Iint3   vdd  ib3  {1u*pow(2, band)}
Vi3     vi3  0  {vset}
Iint4   vdd  ib4  {1u*pow(2, band)}
Vi4     vi4  0  {vset}
Iint5   vdd  ib5  {1u*pow(2, band)}
Vi5     vi5  0  {vset}
Iint6   vdd  ib6  {1u*pow(2, band)}
Vi6     vi6  0  {vset}
Iint7   vdd  ib7  {1u*pow(2, band)}
Vi7     vi7  0  {vset}
Iint8   vdd  ib8  {1u*pow(2, band)}
Vi8     vi8  0  {vset}
Iint9   vdd  ib9  {1u*pow(2, band)}
Vi9     vi9  0  {vset}
Iint10  vdd  ib10  {1u*pow(2, band)}
Vi10    vi10  0  {vset}
Iint11  vdd  ib11  {1u*pow(2, band)}
Vi11    vi11  0  {vset}
Iint12  vdd  ib12  {1u*pow(2, band)}
Vi12    vi12  0  {vset}

*----------------------------------------------------------------
* Transconductors
*----------------------------------------------------------------
* Inputs at vcm and outputs tied together through two sources, so each
* cell's own common-mode loop sets their level and the difference of the
* two currents is the cell's offset current, as in the gm_offset bench.
XG1   vcm vcm g1p g1n vctrl vcm en0 en1 en2 en3 en4 enb0 enb1 enb2 enb3 enb4 vbn vdd 0  gm_cell
Vgp1   g1p  h1  0
Vgn1   g1n  h1  0
XG2   vcm vcm g2p g2n vctrl vcm en0 en1 en2 en3 en4 enb0 enb1 enb2 enb3 enb4 vbn vdd 0  gm_cell
Vgp2   g2p  h2  0
Vgn2   g2n  h2  0
XG3   vcm vcm g3p g3n vctrl vcm en0 en1 en2 en3 en4 enb0 enb1 enb2 enb3 enb4 vbn vdd 0  gm_cell
Vgp3   g3p  h3  0
Vgn3   g3n  h3  0
XG4   vcm vcm g4p g4n vctrl vcm en0 en1 en2 en3 en4 enb0 enb1 enb2 enb3 enb4 vbn vdd 0  gm_cell
Vgp4   g4p  h4  0
Vgn4   g4n  h4  0
XG5   vcm vcm g5p g5n vctrl vcm en0 en1 en2 en3 en4 enb0 enb1 enb2 enb3 enb4 vbn vdd 0  gm_cell
Vgp5   g5p  h5  0
Vgn5   g5n  h5  0
XG6   vcm vcm g6p g6n vctrl vcm en0 en1 en2 en3 en4 enb0 enb1 enb2 enb3 enb4 vbn vdd 0  gm_cell
Vgp6   g6p  h6  0
Vgn6   g6n  h6  0
XG7   vcm vcm g7p g7n vctrl vcm en0 en1 en2 en3 en4 enb0 enb1 enb2 enb3 enb4 vbn vdd 0  gm_cell
Vgp7   g7p  h7  0
Vgn7   g7n  h7  0
XG8   vcm vcm g8p g8n vctrl vcm en0 en1 en2 en3 en4 enb0 enb1 enb2 enb3 enb4 vbn vdd 0  gm_cell
Vgp8   g8p  h8  0
Vgn8   g8n  h8  0
XG9   vcm vcm g9p g9n vctrl vcm en0 en1 en2 en3 en4 enb0 enb1 enb2 enb3 enb4 vbn vdd 0  gm_cell
Vgp9   g9p  h9  0
Vgn9   g9n  h9  0
XG10  vcm vcm g10p g10n vctrl vcm en0 en1 en2 en3 en4 enb0 enb1 enb2 enb3 enb4 vbn vdd 0  gm_cell
Vgp10  g10p  h10  0
Vgn10  g10n  h10  0
XG11  vcm vcm g11p g11n vctrl vcm en0 en1 en2 en3 en4 enb0 enb1 enb2 enb3 enb4 vbn vdd 0  gm_cell
Vgp11  g11p  h11  0
Vgn11  g11n  h11  0
XG12  vcm vcm g12p g12n vctrl vcm en0 en1 en2 en3 en4 enb0 enb1 enb2 enb3 enb4 vbn vdd 0  gm_cell
Vgp12  g12p  h12  0
Vgn12  g12n  h12  0
XG13  vcm vcm g13p g13n vctrl vcm en0 en1 en2 en3 en4 enb0 enb1 enb2 enb3 enb4 vbn vdd 0  gm_cell
Vgp13  g13p  h13  0
Vgn13  g13n  h13  0
XG14  vcm vcm g14p g14n vctrl vcm en0 en1 en2 en3 en4 enb0 enb1 enb2 enb3 enb4 vbn vdd 0  gm_cell
Vgp14  g14p  h14  0
Vgn14  g14n  h14  0
XG15  vcm vcm g15p g15n vctrl vcm en0 en1 en2 en3 en4 enb0 enb1 enb2 enb3 enb4 vbn vdd 0  gm_cell
Vgp15  g15p  h15  0
Vgn15  g15n  h15  0
XG16  vcm vcm g16p g16n vctrl vcm en0 en1 en2 en3 en4 enb0 enb1 enb2 enb3 enb4 vbn vdd 0  gm_cell
Vgp16  g16p  h16  0
Vgn16  g16n  h16  0

.option klu noopiter

*----------------------------------------------------------------
* Measure
*----------------------------------------------------------------
.control
set num_threads=1
option numdgt=9
save vi1#branch vi2#branch vi3#branch vi4#branch vi5#branch vi6#branch vi7#branch vi8#branch vi9#branch vi10#branch vi11#branch vi12#branch
save vgp1#branch vgn1#branch vgp2#branch vgn2#branch vgp3#branch vgn3#branch vgp4#branch vgn4#branch vgp5#branch vgn5#branch vgp6#branch vgn6#branch vgp7#branch vgn7#branch vgp8#branch vgn8#branch vgp9#branch vgn9#branch vgp10#branch vgn10#branch vgp11#branch vgn11#branch vgp12#branch vgn12#branch vgp13#branch vgn13#branch vgp14#branch vgn14#branch vgp15#branch vgn15#branch vgp16#branch vgn16#branch

op
let chain_1 = vi1#branch*1e9
echo "chain_current_na_1 = $&chain_1"
let chain_2 = vi2#branch*1e9
echo "chain_current_na_2 = $&chain_2"
let chain_3 = vi3#branch*1e9
echo "chain_current_na_3 = $&chain_3"
let chain_4 = vi4#branch*1e9
echo "chain_current_na_4 = $&chain_4"
let chain_5 = vi5#branch*1e9
echo "chain_current_na_5 = $&chain_5"
let chain_6 = vi6#branch*1e9
echo "chain_current_na_6 = $&chain_6"
let chain_7 = vi7#branch*1e9
echo "chain_current_na_7 = $&chain_7"
let chain_8 = vi8#branch*1e9
echo "chain_current_na_8 = $&chain_8"
let chain_9 = vi9#branch*1e9
echo "chain_current_na_9 = $&chain_9"
let chain_10 = vi10#branch*1e9
echo "chain_current_na_10 = $&chain_10"
let chain_11 = vi11#branch*1e9
echo "chain_current_na_11 = $&chain_11"
let chain_12 = vi12#branch*1e9
echo "chain_current_na_12 = $&chain_12"
let cell_1 = (vgp1#branch - vgn1#branch)*1e9
echo "cell_current_na_1 = $&cell_1"
let cell_2 = (vgp2#branch - vgn2#branch)*1e9
echo "cell_current_na_2 = $&cell_2"
let cell_3 = (vgp3#branch - vgn3#branch)*1e9
echo "cell_current_na_3 = $&cell_3"
let cell_4 = (vgp4#branch - vgn4#branch)*1e9
echo "cell_current_na_4 = $&cell_4"
let cell_5 = (vgp5#branch - vgn5#branch)*1e9
echo "cell_current_na_5 = $&cell_5"
let cell_6 = (vgp6#branch - vgn6#branch)*1e9
echo "cell_current_na_6 = $&cell_6"
let cell_7 = (vgp7#branch - vgn7#branch)*1e9
echo "cell_current_na_7 = $&cell_7"
let cell_8 = (vgp8#branch - vgn8#branch)*1e9
echo "cell_current_na_8 = $&cell_8"
let cell_9 = (vgp9#branch - vgn9#branch)*1e9
echo "cell_current_na_9 = $&cell_9"
let cell_10 = (vgp10#branch - vgn10#branch)*1e9
echo "cell_current_na_10 = $&cell_10"
let cell_11 = (vgp11#branch - vgn11#branch)*1e9
echo "cell_current_na_11 = $&cell_11"
let cell_12 = (vgp12#branch - vgn12#branch)*1e9
echo "cell_current_na_12 = $&cell_12"
let cell_13 = (vgp13#branch - vgn13#branch)*1e9
echo "cell_current_na_13 = $&cell_13"
let cell_14 = (vgp14#branch - vgn14#branch)*1e9
echo "cell_current_na_14 = $&cell_14"
let cell_15 = (vgp15#branch - vgn15#branch)*1e9
echo "cell_current_na_15 = $&cell_15"
let cell_16 = (vgp16#branch - vgn16#branch)*1e9
echo "cell_current_na_16 = $&cell_16"
rusage time
.endc
.end
