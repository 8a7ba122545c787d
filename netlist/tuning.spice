*================================================================
* tuning.spice    detectors, followers, string and integrator
*================================================================
.include detector.spice

.subckt tuning outp outn rst_pa rstb_pa rst_pb rstb_pb rst_va rstb_va rst_vb rstb_vb
+ sel_p selb_p sel_v selb_v vbn ibint vint vdd vss

* reset levels
* Each cell is reset to a level made here from the supply as vcm is,
* because the charge that each reset moves would disturb vcm and the
* square wave's levels. Group P resets both its cells to vcm itself, which
* lies below the peak it reads on outp and above the valley on outn at
* lock, so the held extreme is the output's own and not the level; its two
* cells reset together, with their holds on opposite sides of vcm. Group V resets
* at vcm +- vdd/36, about 40 mV beyond the extremes it reads, near the input
* at the end of the reset, so the charger has little to catch up.
XL1   vdd    d1     vss  sky130_fd_pr__res_high_po  w=1  l=5.8   $ 2.3 kOhm units, all alike so the taps divide exactly, 22 uA
XL2   d1     d2     vss  sky130_fd_pr__res_high_po  w=1  l=5.8
XL3   d2     d3     vss  sky130_fd_pr__res_high_po  w=1  l=5.8
XL4   d3     d4     vss  sky130_fd_pr__res_high_po  w=1  l=5.8
XL5   d4     d5     vss  sky130_fd_pr__res_high_po  w=1  l=5.8
XL6   d5     d6     vss  sky130_fd_pr__res_high_po  w=1  l=5.8
XL7   d6     d7     vss  sky130_fd_pr__res_high_po  w=1  l=5.8
XL8   d7     d8     vss  sky130_fd_pr__res_high_po  w=1  l=5.8
XL9   d8     d9     vss  sky130_fd_pr__res_high_po  w=1  l=5.8
XL10  d9     d10    vss  sky130_fd_pr__res_high_po  w=1  l=5.8
XL11  d10    d11    vss  sky130_fd_pr__res_high_po  w=1  l=5.8
XL12  d11    d12    vss  sky130_fd_pr__res_high_po  w=1  l=5.8
XL13  d12    d13    vss  sky130_fd_pr__res_high_po  w=1  l=5.8
XL14  d13    d14    vss  sky130_fd_pr__res_high_po  w=1  l=5.8
XL15  d14    d15    vss  sky130_fd_pr__res_high_po  w=1  l=5.8
XL16  d15    d16    vss  sky130_fd_pr__res_high_po  w=1  l=5.8
XL17  d16    lvl_vp vss  sky130_fd_pr__res_high_po  w=1  l=5.8
XL18  lvl_vp lvl_p  vss  sky130_fd_pr__res_high_po  w=1  l=5.8
XL19  lvl_p  lvl_vn vss  sky130_fd_pr__res_high_po  w=1  l=5.8
XL20  lvl_vn d20    vss  sky130_fd_pr__res_high_po  w=1  l=5.8
XL21  d20    d21    vss  sky130_fd_pr__res_high_po  w=1  l=5.8
XL22  d21    d22    vss  sky130_fd_pr__res_high_po  w=1  l=5.8
XL23  d22    d23    vss  sky130_fd_pr__res_high_po  w=1  l=5.8
XL24  d23    d24    vss  sky130_fd_pr__res_high_po  w=1  l=5.8
XL25  d24    d25    vss  sky130_fd_pr__res_high_po  w=1  l=5.8
XL26  d25    d26    vss  sky130_fd_pr__res_high_po  w=1  l=5.8
XL27  d26    d27    vss  sky130_fd_pr__res_high_po  w=1  l=5.8
XL28  d27    d28    vss  sky130_fd_pr__res_high_po  w=1  l=5.8
XL29  d28    d29    vss  sky130_fd_pr__res_high_po  w=1  l=5.8
XL30  d29    d30    vss  sky130_fd_pr__res_high_po  w=1  l=5.8
XL31  d30    d31    vss  sky130_fd_pr__res_high_po  w=1  l=5.8
XL32  d31    d32    vss  sky130_fd_pr__res_high_po  w=1  l=5.8
XL33  d32    d33    vss  sky130_fd_pr__res_high_po  w=1  l=5.8
XL34  d33    d34    vss  sky130_fd_pr__res_high_po  w=1  l=5.8
XL35  d34    d35    vss  sky130_fd_pr__res_high_po  w=1  l=5.8
XL36  d35    vss    vss  sky130_fd_pr__res_high_po  w=1  l=5.8
XCL1  lvl_p  vss     sky130_fd_pr__cap_mim_m3_1  W=22.4  L=22.4   $ 1 pF, each reset moves a level by 10 to 20 mV, which needs no precision
XCL2  lvl_vp vss     sky130_fd_pr__cap_mim_m3_1  W=22.4  L=22.4
XCL3  lvl_vn vss     sky130_fd_pr__cap_mim_m3_1  W=22.4  L=22.4

* group P, differential peak
XPP  outp  peak_p    rst_pa rstb_pa rst_pb rstb_pb sel_p selb_p lvl_p  vbn vdd vss  peak_detector
XPN  outn  valley_n  rst_pa rstb_pa rst_pb rstb_pb sel_p selb_p lvl_p  vbn vdd vss  valley_detector

* group V, differential valley
XVP  outp  valley_p  rst_va rstb_va rst_vb rstb_vb sel_v selb_v lvl_vp vbn vdd vss  valley_detector
XVN  outn  peak_n    rst_va rstb_va rst_vb rstb_vb sel_v selb_v lvl_vn vbn vdd vss  peak_detector

* followers and string
XFT  peak_p    top  vbn vdd vss  sfollow
XFB  valley_n  bot  vbn vdd vss  sfollow
XS   top  mid_hi  mid_lo  bot  vss  rstring

* The valley term passes through matched followers too, so both terms see
* the same follower gain and the detector holds drive only follower gates.
XFV  valley_p  vfol_p  vbn vdd vss  sfollow
XFN  peak_n    vfol_n  vbn vdd vss  sfollow

* error integrator
XI   mid_hi  mid_lo  vfol_p  vfol_n  vint  ibint  vdd  vss  integrator

.ends
