*================================================================
* integrator.spice    folded cascode with two PMOS input pairs
*================================================================
.subckt integrator ap an bp bn out ibias vdd vss

* reference and tail bias
XMR   ibias ibias vss  vss  sky130_fd_pr__nfet_01v8      W=12  L=4   nf=2  as=3.48  ad=1.74  ps=25.16  pd=12.58   $ takes 2^n uA, same L as the folding sinks
XMT0  pb    ibias vss  vss  sky130_fd_pr__nfet_01v8      W=12  L=4   nf=2  as=3.48  ad=1.74  ps=25.16  pd=12.58   $ copies ibias into the PMOS tail diode
XMP0  pb    pb    vdd  vdd  sky130_fd_pr__pfet_01v8_lvt  W=40  L=4   nf=4  as=8.7   ad=5.8   ps=61.74  pd=41.16   $ wide for a tail saturation voltage near 0.1 V

* tails
XMTA  ta    pb    vdd  vdd  sky130_fd_pr__pfet_01v8_lvt  W=40  L=4   nf=4  as=8.7   ad=5.8   ps=61.74  pd=41.16   $ ibias per pair, long against the 0.2 V between the two tails
XMTB  tb    pb    vdd  vdd  sky130_fd_pr__pfet_01v8_lvt  W=40  L=4   nf=4  as=8.7   ad=5.8   ps=61.74  pd=41.16   $ equal to pair A tail, so the pair gm ratio is one

* pair A (string middle unit)
XMA1  fy    ap    ta   ta   sky130_fd_pr__pfet_01v8_lvt  W=120 L=2   nf=12 as=20.3  ad=17.4  ps=144.1  pd=123.5   $ near weak inversion for gm/I, 240 um2 for offset, well on its own tail so both pairs see no body effect
XMA2  fx    an    ta   ta   sky130_fd_pr__pfet_01v8_lvt  W=120 L=2   nf=12 as=20.3  ad=17.4  ps=144.1  pd=123.5

* pair B (differential valley)
XMB1  fx    bp    tb   tb   sky130_fd_pr__pfet_01v8_lvt  W=120 L=2   nf=12 as=20.3  ad=17.4  ps=144.1  pd=123.5   $ same as pair A
XMB2  fy    bn    tb   tb   sky130_fd_pr__pfet_01v8_lvt  W=120 L=2   nf=12 as=20.3  ad=17.4  ps=144.1  pd=123.5

* folding sinks
XMFX  fx    ibias vss  vss  sky130_fd_pr__nfet_01v8      W=15  L=4   nf=3  as=4.35  ad=4.35  ps=31.74  pd=31.74   $ 1.25 ibias at 0.2 V overdrive in band 4, 60 um2 so each adds under 1 mV
XMFY  fy    ibias vss  vss  sky130_fd_pr__nfet_01v8      W=15  L=4   nf=3  as=4.35  ad=4.35  ps=31.74  pd=31.74

* cascode bias
XMCB0 cb    pb    vdd  vdd  sky130_fd_pr__pfet_01v8_lvt  W=10  L=4   nf=1  as=2.9   ad=2.9   ps=20.58  pd=20.58   $ quarter of ibias
XMCB1 cb    cb    vss  vss  sky130_fd_pr__nfet_01v8      W=2   L=4   nf=1  as=0.58  ad=0.58  ps=4.58   pd=4.58    $ standard Vt against lvt cascodes holds the folding nodes near 0.2 V in every band

* cascodes
XMCX  out   cb    fy   vss  sky130_fd_pr__nfet_01v8_lvt  W=4   L=1   nf=1  as=1.16  ad=1.16  ps=8.58   pd=8.58    $ low overdrive leaves room for out down to 0.35 V
XMCY  my    cb    fx   vss  sky130_fd_pr__nfet_01v8_lvt  W=4   L=1   nf=1  as=1.16  ad=1.16  ps=8.58   pd=8.58

* output mirror
XMNP  pc    ibias vss  vss  sky130_fd_pr__nfet_01v8      W=3   L=4   nf=1  as=0.87  ad=0.87  ps=6.58   pd=6.58     $ quarter of ibias for the PMOS cascode bias
XMPC  pc    pc    vdd  vdd  sky130_fd_pr__pfet_01v8_lvt  W=2   L=1   nf=1  as=0.58  ad=0.58  ps=4.58   pd=4.58    $ sixteen times the cascode current density, about 0.1 V on the mirror in weak inversion
XMMY  qy    my    vdd  vdd  sky130_fd_pr__pfet_01v8_lvt  W=32  L=4   nf=4  as=6.96  ad=4.64  ps=49.74  pd=33.16   $ low overdrive keeps out free up to vdd-0.3 V
XMMX  qx    my    vdd  vdd  sky130_fd_pr__pfet_01v8_lvt  W=32  L=4   nf=4  as=6.96  ad=4.64  ps=49.74  pd=33.16
XMKY  my    pc    qy   vdd  sky130_fd_pr__pfet_01v8_lvt  W=32  L=1   nf=4  as=6.96  ad=4.64  ps=49.74  pd=33.16   $ cascode removes the mirror error when out sits away from my
XMKX  out   pc    qx   vdd  sky130_fd_pr__pfet_01v8_lvt  W=32  L=1   nf=4  as=6.96  ad=4.64  ps=49.74  pd=33.16

.ends
