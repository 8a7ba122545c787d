*================================================================
* ref_source.spice    10 uA reference from a PMOS mirror on vdd
*================================================================
* The bench sinks the reference from feed. The copy cannot raise the pin
* above vdd, so a pin that needs more headroom than the supply gives is
* starved, as it would be on the chip.
.subckt ref_source out feed vdd

XD  feed  feed  vdd  vdd  sky130_fd_pr__pfet_01v8  W=32  L=4  nf=1  as=9.28  ad=9.28  ps=64.58  pd=64.58  $ long, so the copy stays within 0.4% of 10 uA for a pin at 0.7 to 0.9 V
XO  out   feed  vdd  vdd  sky130_fd_pr__pfet_01v8  W=32  L=4  nf=1  as=9.28  ad=9.28  ps=64.58  pd=64.58  $ matches XD

.ends
