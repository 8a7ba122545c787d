*================================================================
* bias_gen.spice    bias lines, common mode, preset and integrator bias
*================================================================
.subckt bias_gen ibias seg_en0 seg_en1 seg_en2 seg_en3 seg_en4 seg_enb0 seg_enb1 seg_enb2 seg_enb3
+ seg_enb4 vbn ibint vcm vpreset vhi vlo vdd vss

* reference diode
* XP holds the bias back while the supply is too low for the cells' stacks.
* With the full bias the ladder's common mode falls into a relaxation cycle
* at 1.1 to 1.3 V at ff, 85 C and at 1.40 V at ss, 0 C, which a slow supply
* ramp carries up to about 1.56 V. Its long channel narrows the spread of
* its turn-on between those corners.
XP     ibias    vdd       vbn     vss  sky130_fd_pr__nfet_01v8_lvt W=5      L=2     nf=1  as=1.45    ad=1.45    ps=10.58   pd=10.58   $ 10 uA from 1.56 V at ss, 0 C, and under 4 uA below 1.25 V at ff, 85 C
XN     vbn      vbn       vss     vss  sky130_fd_pr__nfet_01v8     W=4      L=2     nf=1  as=1.16    ad=1.16    ps=8.58    pd=8.58    $ shared vbn diode, 10 uA

* pmos reference
XM     pref     vbn       vss     vss  sky130_fd_pr__nfet_01v8     W=4      L=2     nf=1  as=1.16    ad=1.16    ps=8.58    pd=8.58    $ 10 uA copy
XR     pref     pref      vdd     vdd  sky130_fd_pr__pfet_01v8_lvt W=10     L=2     nf=1  as=2.9     ad=2.9     ps=20.6    pd=20.6    $ 1 uA per um of mirror width

* integrator bias, 2^n uA
XI0    leg0     pref      vdd     vdd  sky130_fd_pr__pfet_01v8_lvt W=1      L=2     nf=1  as=0.29    ad=0.29    ps=2.58    pd=2.58    $ 1 uA
XS0    ibint    seg_enb0  leg0    vdd  sky130_fd_pr__pfet_01v8     W=1      L=0.15  nf=1  as=0.29    ad=0.29    ps=2.58    pd=2.58    $ leg switch
XI1    leg1     pref      vdd     vdd  sky130_fd_pr__pfet_01v8_lvt W=1      L=2     nf=1  as=0.29    ad=0.29    ps=2.58    pd=2.58    $ 1 uA
XS1    ibint    seg_enb1  leg1    vdd  sky130_fd_pr__pfet_01v8     W=1      L=0.15  nf=1  as=0.29    ad=0.29    ps=2.58    pd=2.58    $ leg switch
XI2    leg2     pref      vdd     vdd  sky130_fd_pr__pfet_01v8_lvt W=2      L=2     nf=1  as=0.58    ad=0.58    ps=4.58    pd=4.58    $ 2 uA
XS2    ibint    seg_enb2  leg2    vdd  sky130_fd_pr__pfet_01v8     W=1      L=0.15  nf=1  as=0.29    ad=0.29    ps=2.58    pd=2.58    $ leg switch
XI3    leg3     pref      vdd     vdd  sky130_fd_pr__pfet_01v8_lvt W=4      L=2     nf=1  as=1.16    ad=1.16    ps=8.58    pd=8.58    $ 4 uA
XS3    ibint    seg_enb3  leg3    vdd  sky130_fd_pr__pfet_01v8     W=1      L=0.15  nf=1  as=0.29    ad=0.29    ps=2.58    pd=2.58    $ leg switch
XI4    leg4     pref      vdd     vdd  sky130_fd_pr__pfet_01v8_lvt W=8      L=2     nf=1  as=2.32    ad=2.32    ps=16.6    pd=16.6    $ 8 uA
XS4    ibint    seg_enb4  leg4    vdd  sky130_fd_pr__pfet_01v8     W=1      L=0.15  nf=1  as=0.29    ad=0.29    ps=2.58    pd=2.58    $ leg switch

* preset, tracks the degeneration device
* The copy lands below the lock at ss_cold, where the loop is slowest, and
* above it at ff_hot, where the loop is fastest, so it is fed to lean high.
XF     vdd      vcm       srep    vss  sky130_fd_pr__nfet_01v8_lvt W=10     L=0.5   nf=1  as=2.9     ad=2.9     ps=20.6    pd=20.6    $ one input unit at its own density
XT     srep     vbn       vss     vss  sky130_fd_pr__nfet_01v8     W=8      L=2     nf=1  as=2.32    ad=2.32    ps=16.6    pd=16.6    $ follower and diode current
XC     vdio     pref      vdd     vdd  sky130_fd_pr__pfet_01v8_lvt W=17.5   L=2     nf=1  as=5.075   ad=5.075   ps=35.58   pd=35.58   $ 17.5 uA into the tracking diode: 21 to 23 mV under lock at ss_cold, 59 to 73 mV over at ff_hot
XD     vdio     vdio      srep    vss  sky130_fd_pr__nfet_01v8_lvt W=4.3    L=3.5   nf=1  as=1.25    ad=1.25    ps=9.18    pd=9.18    $ degeneration copy at its lock overdrive

* preset buffer, unity gain
* The hold capacitor sets the dominant pole, so the follower needs no compensation.
XAT    atail    vbn       vss     vss  sky130_fd_pr__nfet_01v8     W=24     L=2     nf=2  as=4.06    ad=3.48    ps=27.2    pd=24.6    $ 60 uA, slews 40 pF at 1.5 V/us
XAP    amir     vdio      atail   vss  sky130_fd_pr__nfet_01v8     W=10     L=1     nf=1  as=2.9     ad=2.9     ps=20.6    pd=20.6    $ long, low offset near 1 V
XAN    vpreset  vpreset   atail   vss  sky130_fd_pr__nfet_01v8     W=10     L=1     nf=1  as=2.9     ad=2.9     ps=20.6    pd=20.6    $ matches XAP
XAM    amir     amir      vdd     vdd  sky130_fd_pr__pfet_01v8_lvt W=10     L=1     nf=1  as=2.9     ad=2.9     ps=20.6    pd=20.6    $ mirror pole far above 2 MHz
XAO    vpreset  amir      vdd     vdd  sky130_fd_pr__pfet_01v8_lvt W=10     L=1     nf=1  as=2.9     ad=2.9     ps=20.6    pd=20.6    $ matches XAM

* divider, vdd/2 and vdd/2 +- vdd/18
XR01  vdd   t1    vss  sky130_fd_pr__res_high_po  W=1  L=16  $ 6 kOhm units, 17 uA, since every tap drives gates only
XR02  t1    t2    vss  sky130_fd_pr__res_high_po  W=1  L=16  $ matches XR01
XR03  t2    t3    vss  sky130_fd_pr__res_high_po  W=1  L=16  $ matches XR01
XR04  t3    t4    vss  sky130_fd_pr__res_high_po  W=1  L=16  $ matches XR01
XR05  t4    t5    vss  sky130_fd_pr__res_high_po  W=1  L=16  $ matches XR01
XR06  t5    t6    vss  sky130_fd_pr__res_high_po  W=1  L=16  $ matches XR01
XR07  t6    t7    vss  sky130_fd_pr__res_high_po  W=1  L=16  $ matches XR01
XR08  t7    rhi   vss  sky130_fd_pr__res_high_po  W=1  L=16  $ matches XR01
XR09  rhi   rcm   vss  sky130_fd_pr__res_high_po  W=1  L=16  $ matches XR01
XR10  rcm   rlo   vss  sky130_fd_pr__res_high_po  W=1  L=16  $ matches XR01
XR11  rlo   b1    vss  sky130_fd_pr__res_high_po  W=1  L=16  $ matches XR01
XR12  b1    b2    vss  sky130_fd_pr__res_high_po  W=1  L=16  $ matches XR01
XR13  b2    b3    vss  sky130_fd_pr__res_high_po  W=1  L=16  $ matches XR01
XR14  b3    b4    vss  sky130_fd_pr__res_high_po  W=1  L=16  $ matches XR01
XR15  b4    b5    vss  sky130_fd_pr__res_high_po  W=1  L=16  $ matches XR01
XR16  b5    b6    vss  sky130_fd_pr__res_high_po  W=1  L=16  $ matches XR01
XR17  b6    b7    vss  sky130_fd_pr__res_high_po  W=1  L=16  $ matches XR01
XR18  b7    vss   vss  sky130_fd_pr__res_high_po  W=1  L=16  $ matches XR01

* high level buffer
* The ladder's input takes its charge from vhi at each rising edge and while
* sq is high, and returns it to vcm, so vhi only sources. The capacitors carry
* each edge, and a two-stage amplifier, far slower than the square wave,
* holds the mean of vhi at the tap.
XHT    ht       vbn       vss     vss  sky130_fd_pr__nfet_01v8     W=1.2    L=2     nf=1  as=0.348   ad=0.348   ps=2.98    pd=2.98    $ 3 uA
XHF    hm       vhi       hf      vss  sky130_fd_pr__nfet_01v8_lvt W=8      L=2     nf=1  as=2.32    ad=2.32    ps=16.6    pd=16.6    $ feedback side, 16 um2 for about 1 mV of offset
XHDF   hf       ht        vss  sky130_fd_pr__res_high_po  W=1  L=160   $ 60 kOhm, lowers gm for slew into the Miller capacitor
XHR    ho       rhi       hr      vss  sky130_fd_pr__nfet_01v8_lvt W=8      L=2     nf=1  as=2.32    ad=2.32    ps=16.6    pd=16.6    $ matches XHF
XHDR   hr       ht        vss  sky130_fd_pr__res_high_po  W=1  L=160   $ matches XHDF
XHM    hm       hm        vdd     vdd  sky130_fd_pr__pfet_01v8_lvt W=1      L=2     nf=1  as=0.29    ad=0.29    ps=2.58    pd=2.58    $ strong inversion, little of the offset
XHN    ho       hm        vdd     vdd  sky130_fd_pr__pfet_01v8_lvt W=1      L=2     nf=1  as=0.29    ad=0.29    ps=2.58    pd=2.58    $ matches XHM
XHO    vhi      ho        vdd     vdd  sky130_fd_pr__pfet_01v8_lvt W=8      L=1     nf=1  as=2.32    ad=2.32    ps=16.6    pd=16.6    $ about XHM's gate voltage at its current, so little systematic offset
XHS    vhi      vbn       vss     vss  sky130_fd_pr__nfet_01v8     W=4      L=2     nf=1  as=1.16    ad=1.16    ps=8.58    pd=8.58    $ 10 uA, well above the edges' 3 uA mean
XHC    ho       vhi       sky130_fd_pr__cap_mim_m3_1  W=44.7  L=44.7   $ 4 pF, Miller

* low level buffer, the complement of the high one
* vlo only sinks, and an NMOS pair would starve its tail at vlo at ss_cold.
XLT    lt       pref      vdd     vdd  sky130_fd_pr__pfet_01v8_lvt W=3      L=2     nf=1  as=0.87    ad=0.87    ps=6.58    pd=6.58    $ 3 uA
XLF    lm       vlo       lf      vdd  sky130_fd_pr__pfet_01v8_lvt W=8      L=2     nf=1  as=2.32    ad=2.32    ps=16.6    pd=16.6    $ feedback side
XLDF   lt       lf        vss  sky130_fd_pr__res_high_po  W=1  L=160   $ matches XHDF
XLR    lo       rlo       lr      vdd  sky130_fd_pr__pfet_01v8_lvt W=8      L=2     nf=1  as=2.32    ad=2.32    ps=16.6    pd=16.6    $ matches XLF
XLDR   lt       lr        vss  sky130_fd_pr__res_high_po  W=1  L=160   $ matches XHDF
XLM    lm       lm        vss     vss  sky130_fd_pr__nfet_01v8     W=1      L=2     nf=1  as=0.29    ad=0.29    ps=2.58    pd=2.58    $ strong inversion
XLN    lo       lm        vss     vss  sky130_fd_pr__nfet_01v8     W=1      L=2     nf=1  as=0.29    ad=0.29    ps=2.58    pd=2.58    $ matches XLM
XLO    vlo      lo        vss     vss  sky130_fd_pr__nfet_01v8     W=8      L=0.5   nf=1  as=2.32    ad=2.32    ps=16.6    pd=16.6    $ about XLM's gate voltage at its current
XLS    vlo      pref      vdd     vdd  sky130_fd_pr__pfet_01v8_lvt W=10     L=2     nf=1  as=2.9     ad=2.9     ps=20.6    pd=20.6    $ 10 uA
XLC    lo       vlo       sky130_fd_pr__cap_mim_m3_1  W=44.7  L=44.7   $ matches XHC

* common-mode buffer
* The legs return their charge to vcm and take it back, but not in equal
* amounts, and the difference through the divider moved vcm in tuning by
* 10 to 17 mV, which the cells' common-mode loops follow. The buffer is the
* high level's amplifier on the middle tap.
XVT    mt       vbn       vss     vss  sky130_fd_pr__nfet_01v8     W=1.2    L=2     nf=1  as=0.348   ad=0.348   ps=2.98    pd=2.98    $ 3 uA
XVF    mm       vcm       mf      vss  sky130_fd_pr__nfet_01v8_lvt W=8      L=2     nf=1  as=2.32    ad=2.32    ps=16.6    pd=16.6    $ feedback side
XVDF   mf       mt        vss  sky130_fd_pr__res_high_po  W=1  L=160   $ matches XHDF
XVR    mo       rcm       mr      vss  sky130_fd_pr__nfet_01v8_lvt W=8      L=2     nf=1  as=2.32    ad=2.32    ps=16.6    pd=16.6    $ matches XVF
XVDR   mr       mt        vss  sky130_fd_pr__res_high_po  W=1  L=160   $ matches XHDF
XVM    mm       mm        vdd     vdd  sky130_fd_pr__pfet_01v8_lvt W=1      L=2     nf=1  as=0.29    ad=0.29    ps=2.58    pd=2.58    $ strong inversion
XVN    mo       mm        vdd     vdd  sky130_fd_pr__pfet_01v8_lvt W=1      L=2     nf=1  as=0.29    ad=0.29    ps=2.58    pd=2.58    $ matches XVM
XVO    vcm      mo        vdd     vdd  sky130_fd_pr__pfet_01v8_lvt W=8      L=1     nf=1  as=2.32    ad=2.32    ps=16.6    pd=16.6    $ as XHO
XVS    vcm      vbn       vss     vss  sky130_fd_pr__nfet_01v8     W=4      L=2     nf=1  as=1.16    ad=1.16    ps=8.58    pd=8.58    $ 10 uA, so vcm sinks as well as sources
XVC    mo       vcm       sky130_fd_pr__cap_mim_m3_1  W=44.7  L=44.7   $ matches XHC

* decoupling
* XCF takes each edge's charge from vhi and vlo at once, since the legs
* load them in opposite senses, and so counts twice for their difference.
XCM   vcm   vss   sky130_fd_pr__cap_mim_m3_1  W=50    L=50     $ 5 pF
XCH   vhi   vss   sky130_fd_pr__cap_mim_m3_1  W=50    L=50     $ matches XCM
XCL   vlo   vss   sky130_fd_pr__cap_mim_m3_1  W=50    L=50     $ matches XCM
XCF   vhi   vlo   sky130_fd_pr__cap_mim_m3_1  W=70.7  L=70.7   $ 10 pF

.ends
