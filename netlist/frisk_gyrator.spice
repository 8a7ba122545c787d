*================================================================
* frisk_gyrator.spice    self-tuned filter, top level
*================================================================
.include ladder.spice
.include tuning.spice
.include sequencer.spice

.subckt frisk_gyrator inp inn outp outn ibias clk rst_n tune band0 band1 band2
+ busy band_err vdd vdd_dig vss

*----------------------------------------------------------------
* Sequencer and band decode
*----------------------------------------------------------------
Xseq     clk rst_n tune band0 band1 band2 dz
+        sq sqb tune_mode tune_modeb preset presetb track trackb
+        rst_pa rstb_pa rst_pb rstb_pb rst_va rstb_va rst_vb rstb_vb
+        sel_p selb_p sel_v selb_v busy band_err vdd vdd_dig vss  sequencer
Xdec     band0 band1 band2 seg_en0 seg_en1 seg_en2 seg_en3 seg_en4
+        seg_enb0 seg_enb1 seg_enb2 seg_enb3 seg_enb4 vdd vss      band_dec

*----------------------------------------------------------------
* Bias
*----------------------------------------------------------------
Xbias    ibias seg_en0 seg_en1 seg_en2 seg_en3 seg_en4
+        seg_enb0 seg_enb1 seg_enb2 seg_enb3 seg_enb4
+        vbn ibint vcm vpreset vhi vlo vdd vss                     bias_gen

*----------------------------------------------------------------
* Signal path
*----------------------------------------------------------------
Xsq      sq sqb vcm vhi vlo sqp sqn vdd vss                        sq_gen
Xmux     inp inn sqp sqn tune_mode tune_modeb fp fn vdd vss        input_mux
Xladder  fp fn outp outn vctrl vcm seg_en0 seg_en1 seg_en2 seg_en3 seg_en4
+        seg_enb0 seg_enb1 seg_enb2 seg_enb3 seg_enb4 vbn vdd vss  ladder

*----------------------------------------------------------------
* Tuning loop
*----------------------------------------------------------------
Xtuning  outp outn rst_pa rstb_pa rst_pb rstb_pb rst_va rstb_va rst_vb rstb_vb
+        sel_p selb_p sel_v selb_v vbn ibint vint vdd vss          tuning
Xhold    vint vctrl vpreset track trackb preset presetb vref_hold vdd vss  vhold
Xsrc     vcm vbn vref_hold vdd vss                                 src_ref
Xdz      vctrl vcm seg_en1 seg_en2 seg_en3 seg_en4 seg_enb1 seg_enb2 seg_enb3 seg_enb4
+        vbn dz vdd vss                                            dz_det

.ends
