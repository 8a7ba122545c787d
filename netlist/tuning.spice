*================================================================
* tuning.spice    detectors, followers, string and integrator
*================================================================
.include detector.spice

.subckt tuning outp outn rst_pa rstb_pa rst_pb rstb_pb rst_va rstb_va rst_vb rstb_vb
+ sel_p selb_p sel_v selb_v vbn ibint vint vdd vss

* group P, differential peak
XPP  outp  peak_p    rst_pa rstb_pa rst_pb rstb_pb sel_p selb_p vbn vdd vss  peak_detector
XPN  outn  valley_n  rst_pa rstb_pa rst_pb rstb_pb sel_p selb_p vbn vdd vss  valley_detector

* group V, differential valley
XVP  outp  valley_p  rst_va rstb_va rst_vb rstb_vb sel_v selb_v vbn vdd vss  valley_detector
XVN  outn  peak_n    rst_va rstb_va rst_vb rstb_vb sel_v selb_v vbn vdd vss  peak_detector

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
