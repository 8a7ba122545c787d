*================================================================
* band_dec.spice    band pins to segment enables, both polarities
*================================================================
.subckt band_dec band0 band1 band2
+ seg_en0 seg_en1 seg_en2 seg_en3 seg_en4
+ seg_enb0 seg_enb1 seg_enb2 seg_enb3 seg_enb4 vdd vss

* segment 0, always on
Xtie   vss vss vdd vdd seg_en0 seg_enb0                 sky130_fd_sc_hd__conb_1

* band >= 1
Xdec1  band0 band1 band2 vss vss vdd vdd seg_enb1       sky130_fd_sc_hd__nor3_1
Xen1   seg_enb1 vss vss vdd vdd seg_en1                 sky130_fd_sc_hd__inv_2

* band >= 2
Xdec2  band1 band2 vss vss vdd vdd seg_enb2             sky130_fd_sc_hd__nor2_1
Xen2   seg_enb2 vss vss vdd vdd seg_en2                 sky130_fd_sc_hd__inv_2

* band >= 3
Xdec3  band1 band0 band2 vss vss vdd vdd seg_enb3       sky130_fd_sc_hd__a21oi_1
Xen3   seg_enb3 vss vss vdd vdd seg_en3                 sky130_fd_sc_hd__inv_2

* band >= 4
Xdec4  band2 vss vss vdd vdd seg_enb4                   sky130_fd_sc_hd__inv_1
Xen4   seg_enb4 vss vss vdd vdd seg_en4                 sky130_fd_sc_hd__inv_2

.ends
