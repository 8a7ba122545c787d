*================================================================
* detector.spice    peak and valley detectors, two cells and a mux
*================================================================

.subckt peak_detector in out rst_a rstb_a rst_b rstb_b sel selb lvl vbn vdd vss
XA   in   hold_a  rst_a  rstb_a  lvl  vbn  vdd  vss  peak_cell
XB   in   hold_b  rst_b  rstb_b  lvl  vbn  vdd  vss  peak_cell
XM   hold_a  hold_b  sel  selb  out  vdd  vss  det_mux
.ends

.subckt valley_detector in out rst_a rstb_a rst_b rstb_b sel selb lvl vbn vdd vss
XA   in   hold_a  rst_a  rstb_a  lvl  vbn  vdd  vss  valley_cell
XB   in   hold_b  rst_b  rstb_b  lvl  vbn  vdd  vss  valley_cell
XM   hold_a  hold_b  sel  selb  out  vdd  vss  det_mux
.ends
