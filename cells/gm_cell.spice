*================================================================
* gm_cell.spice    degenerated transconductor, five binary segments
*================================================================
.subckt gm_cell inp inn outp outn vctrl vcm seg_en0 seg_en1 seg_en2 seg_en3 seg_en4
+ seg_enb0 seg_enb1 seg_enb2 seg_enb3 seg_enb4 vbn vdd vss

* local tail bias
XB1    pb       vbn       vss     vss  sky130_fd_pr__nfet_01v8       W=1      L=2     nf=1  as=0.29    ad=0.29    ps=2.58    pd=2.58    $ 2.5 uA copy of vbn
XB2    pb       pb        vdd     vdd  sky130_fd_pr__pfet_01v8_lvt   W=2      L=2     nf=1  as=0.58    ad=0.58    ps=4.58    pd=4.58    $ lvt, low drop at ss_cold
XB3    vbt      pb        vdd     vdd  sky130_fd_pr__pfet_01v8_lvt   W=2      L=2     nf=1  as=0.58    ad=0.58    ps=4.58    pd=4.58    $ unity mirror of XB2
XB4    vbt      vbt       bs      vss  sky130_fd_pr__nfet_01v8       W=5.93   L=2     nf=1  as=1.72    ad=1.72    ps=12.44   pd=12.44   $ narrower than a tail unit, 6.75 uA a unit
XBS    bs       vdd       vss     vss  sky130_fd_pr__nfet_01v8       W=1.33   L=0.15  nf=1  as=0.386   ad=0.386   ps=3.24    pd=3.24    $ always on, the switches' density at the 6 uA of XB4, XCT0 and XCB

* tail line booster
* Every band hangs all tails on vbt, about 9 pF. Until XK takes more than
* XU gives, kb stays high and XF charges the line; at the line's own level
* kb sits near vss and XF is off.
XU     kb       pb        vdd     vdd  sky130_fd_pr__pfet_01v8_lvt   W=0.42   L=2     nf=1  as=0.122   ad=0.122   ps=1.42    pd=1.42    $ about 0.5 uA
XK     kb       vbt       vss     vss  sky130_fd_pr__nfet_01v8       W=2.5    L=2     nf=1  as=0.725   ad=0.725   ps=5.58    pd=5.58    $ twice XU's current at the line's level, so it trips some 40 mV below
XF     vdd      kb        vbt     vss  sky130_fd_pr__nfet_01v8       W=1      L=0.5   nf=1  as=0.29    ad=0.29    ps=2.58    pd=2.58    $ about 40 uA while charging

* segment 0, 1 unit
XW0    ts0      seg_en0   vss     vss  sky130_fd_pr__nfet_01v8       W=3      L=0.15  nf=1  as=0.87    ad=0.87    ps=6.58    pd=6.58    $ seg_en0 is always high, 3 um a unit as every switch
XI0P   outn     inp       sp0     vss  sky130_fd_pr__nfet_01v8_lvt   W=21.2   L=1.2   nf=2  as=6.15    ad=3.07    ps=43.6    pd=21.8    $ long, its Cgs lag offsets the source-node lead
XI0N   outp     inn       sn0     vss  sky130_fd_pr__nfet_01v8_lvt   W=21.2   L=1.2   nf=2  as=6.15    ad=3.07    ps=43.6    pd=21.8    $ matches XI0P
XT0P   sp0      vbt       ts0     vss  sky130_fd_pr__nfet_01v8       W=16     L=2     nf=2  as=4.64    ad=2.32    ps=33.2    pd=16.6    $ 6.75 uA a unit, sets how far the pair compresses
XT0N   sn0      vbt       ts0     vss  sky130_fd_pr__nfet_01v8       W=16     L=2     nf=2  as=4.64    ad=2.32    ps=33.2    pd=16.6    $ matches XT0P
XD0    sp0      vctrl     sn0     vss  sky130_fd_pr__nfet_01v8_lvt   W=0.68   L=3.3   nf=1  as=0.197   ad=0.197   ps=1.94    pd=1.94    $ wider per unit, offsets the narrow-width Vt rise

* segment 1, 1 unit
XW1    ts1      seg_en1   vss     vss  sky130_fd_pr__nfet_01v8       W=3      L=0.15  nf=1  as=0.87    ad=0.87    ps=6.58    pd=6.58    $ 3 um a unit, about 5 mV at ss_cold
XI1P   outn     inp       sp1     vss  sky130_fd_pr__nfet_01v8_lvt   W=21.2   L=1.2   nf=2  as=6.15    ad=3.07    ps=43.6    pd=21.8    $ long, its Cgs lag offsets the source-node lead
XI1N   outp     inn       sn1     vss  sky130_fd_pr__nfet_01v8_lvt   W=21.2   L=1.2   nf=2  as=6.15    ad=3.07    ps=43.6    pd=21.8    $ matches XI1P
XT1P   sp1      vbt       ts1     vss  sky130_fd_pr__nfet_01v8       W=16     L=2     nf=2  as=4.64    ad=2.32    ps=33.2    pd=16.6    $ 6.75 uA a unit, sets how far the pair compresses
XT1N   sn1      vbt       ts1     vss  sky130_fd_pr__nfet_01v8       W=16     L=2     nf=2  as=4.64    ad=2.32    ps=33.2    pd=16.6    $ matches XT1P
XD1    sp1      vctrl     sn1     vss  sky130_fd_pr__nfet_01v8_lvt   W=0.68   L=3.3   nf=1  as=0.197   ad=0.197   ps=1.94    pd=1.94    $ wider per unit, offsets the narrow-width Vt rise

* segment 2, 2 units
XW2    ts2      seg_en2   vss     vss  sky130_fd_pr__nfet_01v8       W=6      L=0.15  nf=2  as=1.74    ad=0.87    ps=13.2    pd=6.58    $ 3 um a unit
XI2P   outn     inp       sp2     vss  sky130_fd_pr__nfet_01v8_lvt   W=42.4   L=1.2   nf=4  as=9.22    ad=6.15    ps=65.3    pd=43.6    $ long, its Cgs lag offsets the source-node lead
XI2N   outp     inn       sn2     vss  sky130_fd_pr__nfet_01v8_lvt   W=42.4   L=1.2   nf=4  as=9.22    ad=6.15    ps=65.3    pd=43.6    $ matches XI2P
XT2P   sp2      vbt       ts2     vss  sky130_fd_pr__nfet_01v8       W=32     L=2     nf=4  as=6.96    ad=4.64    ps=49.7    pd=33.2    $ 6.75 uA a unit, sets how far the pair compresses
XT2N   sn2      vbt       ts2     vss  sky130_fd_pr__nfet_01v8       W=32     L=2     nf=4  as=6.96    ad=4.64    ps=49.7    pd=33.2    $ matches XT2P
XD2    sp2      vctrl     sn2     vss  sky130_fd_pr__nfet_01v8_lvt   W=1.22   L=3.4   nf=1  as=0.354   ad=0.354   ps=3.02    pd=3.02    $ long, keeps the triode overdrive up at low Gm

* segment 3, 4 units
XW3    ts3      seg_en3   vss     vss  sky130_fd_pr__nfet_01v8       W=12     L=0.15  nf=4  as=2.61    ad=1.74    ps=19.7    pd=13.2    $ 3 um a unit
XI3P   outn     inp       sp3     vss  sky130_fd_pr__nfet_01v8_lvt   W=84.8   L=1.2   nf=8  as=15.4    ad=12.3    ps=109     pd=87.1    $ long, its Cgs lag offsets the source-node lead
XI3N   outp     inn       sn3     vss  sky130_fd_pr__nfet_01v8_lvt   W=84.8   L=1.2   nf=8  as=15.4    ad=12.3    ps=109     pd=87.1    $ matches XI3P
XT3P   sp3      vbt       ts3     vss  sky130_fd_pr__nfet_01v8       W=64     L=2     nf=8  as=11.6    ad=9.28    ps=82.9    pd=66.3    $ 6.75 uA a unit, sets how far the pair compresses
XT3N   sn3      vbt       ts3     vss  sky130_fd_pr__nfet_01v8       W=64     L=2     nf=8  as=11.6    ad=9.28    ps=82.9    pd=66.3    $ matches XT3P
XD3    sp3      vctrl     sn3     vss  sky130_fd_pr__nfet_01v8_lvt   W=2.43   L=3.5   nf=1  as=0.705   ad=0.705   ps=5.44    pd=5.44    $ long, keeps the triode overdrive up at low Gm

* segment 4, 8 units
XW4    ts4      seg_en4   vss     vss  sky130_fd_pr__nfet_01v8       W=24     L=0.15  nf=8  as=4.35    ad=3.48    ps=32.9    pd=26.3    $ 3 um a unit
XI4P   outn     inp       sp4     vss  sky130_fd_pr__nfet_01v8_lvt   W=169.6  L=1.2   nf=16 as=27.7    ad=24.6    ps=196     pd=174     $ long, its Cgs lag offsets the source-node lead
XI4N   outp     inn       sn4     vss  sky130_fd_pr__nfet_01v8_lvt   W=169.6  L=1.2   nf=16 as=27.7    ad=24.6    ps=196     pd=174     $ matches XI4P
XT4P   sp4      vbt       ts4     vss  sky130_fd_pr__nfet_01v8       W=128    L=2     nf=16 as=20.9    ad=18.6    ps=149     pd=133     $ 6.75 uA a unit, sets how far the pair compresses
XT4N   sn4      vbt       ts4     vss  sky130_fd_pr__nfet_01v8       W=128    L=2     nf=16 as=20.9    ad=18.6    ps=149     pd=133     $ matches XT4P
XD4    sp4      vctrl     sn4     vss  sky130_fd_pr__nfet_01v8_lvt   W=4.86   L=3.5   nf=1  as=1.41    ad=1.41    ps=10.3    pd=10.3    $ long, keeps the triode overdrive up at low Gm

* loads, set by the cmfb
XLP    outp     vcmfb     vdd     vdd  sky130_fd_pr__pfet_01v8_lvt   W=31     L=2     nf=4  as=6.74    ad=4.5     ps=48.2    pd=32.2    $ L = 2 for matching, gate area kept for cm slew
XLN    outn     vcmfb     vdd     vdd  sky130_fd_pr__pfet_01v8_lvt   W=31     L=2     nf=4  as=6.74    ad=4.5     ps=48.2    pd=32.2    $ matches XLP

* negative-resistance load
XY     nrl      vcmfb     vdd     vdd  sky130_fd_pr__pfet_01v8_lvt   W=1      L=2     nf=1  as=0.29    ad=0.29    ps=2.58    pd=2.58    $ 1/31 of a load, follows the band
XNDP   outp     outp      nrl     vdd  sky130_fd_pr__pfet_01v8_lvt   W=3.1    L=1     nf=1  as=0.899   ad=0.899   ps=6.78    pd=6.78    $ weak inversion, gm follows current
XNDN   outn     outn      nrl     vdd  sky130_fd_pr__pfet_01v8_lvt   W=3.1    L=1     nf=1  as=0.899   ad=0.899   ps=6.78    pd=6.78    $ matches XNDP
XNXP   outp     outn      nrl     vdd  sky130_fd_pr__pfet_01v8_lvt   W=6.9    L=1     nf=1  as=2       ad=2       ps=14.4    pd=14.4    $ 2.2 times the diode, cancels load gds
XNXN   outn     outp      nrl     vdd  sky130_fd_pr__pfet_01v8_lvt   W=6.9    L=1     nf=1  as=2       ad=2       ps=14.4    pd=14.4    $ matches XNXP

* common-mode feedback, n side
XCN1   cx       outp      cn      vss  sky130_fd_pr__nfet_01v8_lvt   W=0.42   L=6     nf=1  as=0.122   ad=0.122   ps=1.42    pd=1.42    $ long and narrow, strong inversion
XCN2   cx       outn      cn      vss  sky130_fd_pr__nfet_01v8_lvt   W=0.42   L=6     nf=1  as=0.122   ad=0.122   ps=1.42    pd=1.42    $ matches XCN1
XCN3   vcmfb    vcm       cn      vss  sky130_fd_pr__nfet_01v8_lvt   W=0.84   L=6     nf=1  as=0.244   ad=0.244   ps=2.26    pd=2.26    $ reference, twice a sense device
XCT0   cn       vbt       bs      vss  sky130_fd_pr__nfet_01v8       W=4.74   L=2     nf=1  as=1.37    ad=1.37    ps=10.1    pd=10.1    $ 2 uA, the same in every band

* common-mode feedback, p side
XCP1   cx       outp      cp      vdd  sky130_fd_pr__pfet_01v8_lvt   W=1      L=2     nf=1  as=0.29    ad=0.29    ps=2.58    pd=2.58    $ its square-law error opposes the n side's
XCP2   cx       outn      cp      vdd  sky130_fd_pr__pfet_01v8_lvt   W=1      L=2     nf=1  as=0.29    ad=0.29    ps=2.58    pd=2.58    $ matches XCP1
XCP3   vss      vcm       cp      vdd  sky130_fd_pr__pfet_01v8_lvt   W=2      L=2     nf=1  as=0.58    ad=0.58    ps=4.58    pd=4.58    $ reference, twice a sense device
XCPT   cp       pb        vdd     vdd  sky130_fd_pr__pfet_01v8_lvt   W=0.8    L=2     nf=1  as=0.232   ad=0.232   ps=2.18    pd=2.18    $ 1 uA from pb, the same in every band

* common-mode feedback, mirror to the load gates
* XCB adds a fixed current to the diode, so the mirror pole stays far above
* the cm loop's crossover in band 0, where the loads are slow.
XCD    cx       cx        vdd     vdd  sky130_fd_pr__pfet_01v8_lvt   W=0.42   L=1.1   nf=1  as=0.122   ad=0.122   ps=1.42    pd=1.42    $ 2 uA, VSG keeps cx below cp at ff_hot
XCM    vcmfb    cx        vdd     vdd  sky130_fd_pr__pfet_01v8_lvt   W=0.42   L=1.8   nf=1  as=0.122   ad=0.122   ps=1.42    pd=1.42    $ half of XCD, balances XCN3 at vcm
XCB    cx       vbt       bs      vss  sky130_fd_pr__nfet_01v8       W=3.56   L=2     nf=1  as=1.03    ad=1.03    ps=7.7     pd=7.7     $ 1.5 uA, lifts the mirror pole

* start-up hold of the loads
* While kb is high (the tail line still charging, at power-up or after a band
* change) XH pulls vcmfb low, so every node comes to vcm from above. Nodes
* that fell below vcm starved the tails of the cells they feed, and at ss_cold
* the ladder's common mode then rang for about 2 us.
XH     vcmfb    kb        vss     vss  sky130_fd_pr__nfet_01v8_lvt   W=0.84   L=0.5   nf=1  as=0.244   ad=0.244   ps=2.26    pd=2.26    $ shares XCN3's drain, overpowers XCM

* common-mode loop compensation
XCCP   outp     vcmfb     sky130_fd_pr__cap_mim_m3_1  W=9  L=9   $ 165 fF, Miller capacitor of the cm loop
XCCN   outn     vcmfb     sky130_fd_pr__cap_mim_m3_1  W=9  L=9   $ matches XCCP

.ends
