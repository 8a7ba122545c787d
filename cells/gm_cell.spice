*================================================================
* gm_cell.spice    degenerated transconductor, five binary segments
*================================================================
.subckt gm_cell inp inn outp outn vctrl vcm seg_en0 seg_en1 seg_en2 seg_en3 seg_en4
+ seg_enb0 seg_enb1 seg_enb2 seg_enb3 seg_enb4 vbn vdd vss

* local tail bias
XB1    pb       vbn       vss     vss  sky130_fd_pr__nfet_01v8     W=1      L=2     nf=1  as=0.29    ad=0.29    ps=2.58    pd=2.58    $ 2.5 uA copy of vbn
XB2    pb       pb        vdd     vdd  sky130_fd_pr__pfet_01v8_lvt W=2      L=2     nf=1  as=0.58    ad=0.58    ps=4.58    pd=4.58    $ lvt, low drop at ss_cold
XB3    vbt      pb        vdd     vdd  sky130_fd_pr__pfet_01v8_lvt W=2      L=2     nf=1  as=0.58    ad=0.58    ps=4.58    pd=4.58    $ unity mirror of XB2
XB4    vbt      vbt       vss     vss  sky130_fd_pr__nfet_01v8     W=8      L=2     nf=1  as=2.32    ad=2.32    ps=16.6    pd=16.6    $ low density, tails saturate near 0.1 V

* segment 0, 1 unit
XI0P   outn     inp       sp0     vss  sky130_fd_pr__nfet_01v8_lvt W=10     L=0.85  nf=1  as=2.9     ad=2.9     ps=20.6    pd=20.6    $ Cgs lag cancels the source-node lead
XI0N   outp     inn       sn0     vss  sky130_fd_pr__nfet_01v8_lvt W=10     L=0.85  nf=1  as=2.9     ad=2.9     ps=20.6    pd=20.6    $ matches XI0P
XT0P   sp0      vbt       vss     vss  sky130_fd_pr__nfet_01v8     W=11     L=2     nf=2  as=3.19    ad=1.59    ps=23.2    pd=11.6    $ 3.4 uA a unit, pair compresses against XD
XT0N   sn0      vbt       vss     vss  sky130_fd_pr__nfet_01v8     W=11     L=2     nf=2  as=3.19    ad=1.59    ps=23.2    pd=11.6    $ matches XT0P
XD0    sp0      vctrl     sn0     vss  sky130_fd_pr__nfet_01v8_lvt W=0.45   L=2     nf=1  as=0.131   ad=0.131   ps=1.48    pd=1.48    $ W/L puts lock near 1.12 V at tt

* segment 1, 1 unit
XS1    tg1      seg_en1   vbt     vss  sky130_fd_pr__nfet_01v8     W=1      L=0.15  nf=1  as=0.29    ad=0.29    ps=2.58    pd=2.58    $ gate line only, minimum size
XO1    tg1      seg_enb1  vss     vss  sky130_fd_pr__nfet_01v8     W=1      L=0.15  nf=1  as=0.29    ad=0.29    ps=2.58    pd=2.58    $ gate clamp, minimum size
XI1P   outn     inp       sp1     vss  sky130_fd_pr__nfet_01v8_lvt W=10     L=0.85  nf=1  as=2.9     ad=2.9     ps=20.6    pd=20.6    $ Cgs lag cancels the source-node lead
XI1N   outp     inn       sn1     vss  sky130_fd_pr__nfet_01v8_lvt W=10     L=0.85  nf=1  as=2.9     ad=2.9     ps=20.6    pd=20.6    $ matches XI1P
XT1P   sp1      tg1       vss     vss  sky130_fd_pr__nfet_01v8     W=11     L=2     nf=2  as=3.19    ad=1.59    ps=23.2    pd=11.6    $ 3.4 uA a unit, pair compresses against XD
XT1N   sn1      tg1       vss     vss  sky130_fd_pr__nfet_01v8     W=11     L=2     nf=2  as=3.19    ad=1.59    ps=23.2    pd=11.6    $ matches XT1P
XD1    sp1      vctrl     sn1     vss  sky130_fd_pr__nfet_01v8_lvt W=0.45   L=2     nf=1  as=0.131   ad=0.131   ps=1.48    pd=1.48    $ W/L puts lock near 1.12 V at tt

* segment 2, 2 units
XS2    tg2      seg_en2   vbt     vss  sky130_fd_pr__nfet_01v8     W=1      L=0.15  nf=1  as=0.29    ad=0.29    ps=2.58    pd=2.58    $ gate line only, minimum size
XO2    tg2      seg_enb2  vss     vss  sky130_fd_pr__nfet_01v8     W=1      L=0.15  nf=1  as=0.29    ad=0.29    ps=2.58    pd=2.58    $ gate clamp, minimum size
XI2P   outn     inp       sp2     vss  sky130_fd_pr__nfet_01v8_lvt W=20     L=0.85  nf=2  as=5.8     ad=2.9     ps=41.2    pd=20.6    $ Cgs lag cancels the source-node lead
XI2N   outp     inn       sn2     vss  sky130_fd_pr__nfet_01v8_lvt W=20     L=0.85  nf=2  as=5.8     ad=2.9     ps=41.2    pd=20.6    $ matches XI2P
XT2P   sp2      tg2       vss     vss  sky130_fd_pr__nfet_01v8     W=22     L=2     nf=4  as=4.78    ad=3.19    ps=34.7    pd=23.2    $ 3.4 uA a unit, pair compresses against XD
XT2N   sn2      tg2       vss     vss  sky130_fd_pr__nfet_01v8     W=22     L=2     nf=4  as=4.78    ad=3.19    ps=34.7    pd=23.2    $ matches XT2P
XD2    sp2      vctrl     sn2     vss  sky130_fd_pr__nfet_01v8_lvt W=0.9    L=2     nf=1  as=0.261   ad=0.261   ps=2.38    pd=2.38    $ W/L puts lock near 1.12 V at tt

* segment 3, 4 units
XS3    tg3      seg_en3   vbt     vss  sky130_fd_pr__nfet_01v8     W=1      L=0.15  nf=1  as=0.29    ad=0.29    ps=2.58    pd=2.58    $ gate line only, minimum size
XO3    tg3      seg_enb3  vss     vss  sky130_fd_pr__nfet_01v8     W=1      L=0.15  nf=1  as=0.29    ad=0.29    ps=2.58    pd=2.58    $ gate clamp, minimum size
XI3P   outn     inp       sp3     vss  sky130_fd_pr__nfet_01v8_lvt W=40     L=0.85  nf=4  as=8.7     ad=5.8     ps=61.7    pd=41.2    $ Cgs lag cancels the source-node lead
XI3N   outp     inn       sn3     vss  sky130_fd_pr__nfet_01v8_lvt W=40     L=0.85  nf=4  as=8.7     ad=5.8     ps=61.7    pd=41.2    $ matches XI3P
XT3P   sp3      tg3       vss     vss  sky130_fd_pr__nfet_01v8     W=44     L=2     nf=6  as=8.51    ad=6.38    ps=61      pd=45.7    $ 3.4 uA a unit, pair compresses against XD
XT3N   sn3      tg3       vss     vss  sky130_fd_pr__nfet_01v8     W=44     L=2     nf=6  as=8.51    ad=6.38    ps=61      pd=45.7    $ matches XT3P
XD3    sp3      vctrl     sn3     vss  sky130_fd_pr__nfet_01v8_lvt W=1.8    L=2     nf=1  as=0.522   ad=0.522   ps=4.18    pd=4.18    $ W/L puts lock near 1.12 V at tt

* segment 4, 8 units
XS4    tg4      seg_en4   vbt     vss  sky130_fd_pr__nfet_01v8     W=1      L=0.15  nf=1  as=0.29    ad=0.29    ps=2.58    pd=2.58    $ gate line only, minimum size
XO4    tg4      seg_enb4  vss     vss  sky130_fd_pr__nfet_01v8     W=1      L=0.15  nf=1  as=0.29    ad=0.29    ps=2.58    pd=2.58    $ gate clamp, minimum size
XI4P   outn     inp       sp4     vss  sky130_fd_pr__nfet_01v8_lvt W=80     L=0.85  nf=8  as=14.5    ad=11.6    ps=103     pd=82.3    $ Cgs lag cancels the source-node lead
XI4N   outp     inn       sn4     vss  sky130_fd_pr__nfet_01v8_lvt W=80     L=0.85  nf=8  as=14.5    ad=11.6    ps=103     pd=82.3    $ matches XI4P
XT4P   sp4      tg4       vss     vss  sky130_fd_pr__nfet_01v8     W=88     L=2     nf=10 as=15.3    ad=12.8    ps=109     pd=90.9    $ 3.4 uA a unit, pair compresses against XD
XT4N   sn4      tg4       vss     vss  sky130_fd_pr__nfet_01v8     W=88     L=2     nf=10 as=15.3    ad=12.8    ps=109     pd=90.9    $ matches XT4P
XD4    sp4      vctrl     sn4     vss  sky130_fd_pr__nfet_01v8_lvt W=3.6    L=2     nf=1  as=1.04    ad=1.04    ps=7.78    pd=7.78    $ W/L puts lock near 1.12 V at tt

* loads, set by the cmfb
XLP    outp     vcmfb     vdd     vdd  sky130_fd_pr__pfet_01v8_lvt W=15.5   L=1     nf=2  as=4.5     ad=2.25    ps=32.2    pd=16.1    $ 7.75 times the cmfb diode
XLN    outn     vcmfb     vdd     vdd  sky130_fd_pr__pfet_01v8_lvt W=15.5   L=1     nf=2  as=4.5     ad=2.25    ps=32.2    pd=16.1    $ matches XLP

* negative-resistance load
XY     nrl      vcmfb     vdd     vdd  sky130_fd_pr__pfet_01v8_lvt W=1      L=1     nf=1  as=0.29    ad=0.29    ps=2.58    pd=2.58    $ half the diode current, scales with band
XNDP   outp     outp      nrl     vdd  sky130_fd_pr__pfet_01v8_lvt W=3.1    L=1     nf=1  as=0.899   ad=0.899   ps=6.78    pd=6.78    $ weak inversion, gm follows current
XNDN   outn     outn      nrl     vdd  sky130_fd_pr__pfet_01v8_lvt W=3.1    L=1     nf=1  as=0.899   ad=0.899   ps=6.78    pd=6.78    $ matches XNDP
XNXP   outp     outn      nrl     vdd  sky130_fd_pr__pfet_01v8_lvt W=6.9    L=1     nf=1  as=2       ad=2       ps=14.4    pd=14.4    $ 2.2 times the diode, cancels load gds
XNXN   outn     outp      nrl     vdd  sky130_fd_pr__pfet_01v8_lvt W=6.9    L=1     nf=1  as=2       ad=2       ps=14.4    pd=14.4    $ matches XNXP

* common-mode feedback, n side
XCN1   vdd      outp      cn      vss  sky130_fd_pr__nfet_01v8_lvt W=2      L=2     nf=1  as=0.58    ad=0.58    ps=4.58    pd=4.58    $ long, keeps the sense linear over 130 mV
XCN2   vdd      outn      cn      vss  sky130_fd_pr__nfet_01v8_lvt W=2      L=2     nf=1  as=0.58    ad=0.58    ps=4.58    pd=4.58    $ matches XCN1
XCN3   vcmfb    vcm       cn      vss  sky130_fd_pr__nfet_01v8_lvt W=4      L=2     nf=1  as=1.16    ad=1.16    ps=8.58    pd=8.58    $ reference, twice a sense device
XCT0   cn       vbt       vss     vss  sky130_fd_pr__nfet_01v8     W=4.8    L=2     nf=1  as=1.39    ad=1.39    ps=10.2    pd=10.2    $ 1.5 uA a unit, follows the band
XCT1   cn       tg1       vss     vss  sky130_fd_pr__nfet_01v8     W=4.8    L=2     nf=1  as=1.39    ad=1.39    ps=10.2    pd=10.2    $ 1.5 uA a unit, follows the band
XCT2   cn       tg2       vss     vss  sky130_fd_pr__nfet_01v8     W=9.6    L=2     nf=1  as=2.78    ad=2.78    ps=19.8    pd=19.8    $ 1.5 uA a unit, follows the band
XCT3   cn       tg3       vss     vss  sky130_fd_pr__nfet_01v8     W=19.2   L=2     nf=2  as=5.57    ad=2.78    ps=39.6    pd=19.8    $ 1.5 uA a unit, follows the band
XCT4   cn       tg4       vss     vss  sky130_fd_pr__nfet_01v8     W=38.4   L=2     nf=4  as=8.35    ad=5.57    ps=59.3    pd=39.6    $ 1.5 uA a unit, follows the band

* common-mode feedback, p side
XCP1   vss      outp      cp      vdd  sky130_fd_pr__pfet_01v8_lvt W=2      L=2     nf=1  as=0.58    ad=0.58    ps=4.58    pd=4.58    $ cancels the n side square-law error
XCP2   vss      outn      cp      vdd  sky130_fd_pr__pfet_01v8_lvt W=2      L=2     nf=1  as=0.58    ad=0.58    ps=4.58    pd=4.58    $ matches XCP1
XCP3   vcmfb    vcm       cp      vdd  sky130_fd_pr__pfet_01v8_lvt W=4      L=2     nf=1  as=1.16    ad=1.16    ps=8.58    pd=8.58    $ reference, twice a sense device
XCPT   cp       vcmfb     vdd     vdd  sky130_fd_pr__pfet_01v8_lvt W=2      L=1     nf=1  as=0.58    ad=0.58    ps=4.58    pd=4.58    $ equal to the diode, follows the band
XCD    vcmfb    vcmfb     vdd     vdd  sky130_fd_pr__pfet_01v8_lvt W=2      L=1     nf=1  as=0.58    ad=0.58    ps=4.58    pd=4.58    $ short, keeps its pole above the cm crossover

* common-mode loop lead
* The plates feed the output common mode straight to the load gates, so the cm loop keeps
* its margin with one cell of load. Differential signals cancel at vcmfb.
XCCP   outp     vcmfb     sky130_fd_pr__cap_mim_m3_1  W=6.5  L=6.5   $ 85 fF, lead for the cm loop
XCCN   outn     vcmfb     sky130_fd_pr__cap_mim_m3_1  W=6.5  L=6.5   $ matches XCCP

.ends
