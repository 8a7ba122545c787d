*================================================================
* sequencer.spice    tune_seq under d_cosim with its pin buffers
*================================================================
.subckt sequencer clk rst_n tune band0 band1 band2 dz
+ sq sqb tune_mode tune_modeb preset presetb track trackb
+ rst_pa rstb_pa rst_pb rstb_pb rst_va rstb_va rst_vb rstb_vb
+ sel_p selb_p sel_v selb_v busy band_err vdd vdd_dig vss

*----------------------------------------------------------------
* Input buffers
*----------------------------------------------------------------
Xin_clk    clk    vss vss vdd_dig vdd_dig clk_buf    sky130_fd_sc_hd__buf_1
Xin_rst_n  rst_n  vss vss vdd_dig vdd_dig rst_n_buf  sky130_fd_sc_hd__buf_1
Xin_tune   tune   vss vss vdd_dig vdd_dig tune_buf   sky130_fd_sc_hd__buf_1
Xin_band0  band0  vss vss vdd_dig vdd_dig band0_buf  sky130_fd_sc_hd__buf_1
Xin_band1  band1  vss vss vdd_dig vdd_dig band1_buf  sky130_fd_sc_hd__buf_1
Xin_band2  band2  vss vss vdd_dig vdd_dig band2_buf  sky130_fd_sc_hd__buf_1
Xin_dz     dz     vss vss vdd_dig vdd_dig dz_buf     sky130_fd_sc_hd__buf_1

*----------------------------------------------------------------
* Logic
*----------------------------------------------------------------
* The first node of each vector is its most significant bit.
Abridge_in [clk_buf rst_n_buf tune_buf dz_buf band2_buf band1_buf band0_buf]
+ [clk_d rst_n_d tune_d dz_d band2_d band1_d band0_d] seq_in
Aseq [clk_d rst_n_d tune_d dz_d band2_d band1_d band0_d]
+ [sq_d tune_mode_d preset_d track_d rst_pa_d rst_pb_d rst_va_d rst_vb_d
+  sel_p_d sel_v_d busy_d band_err_d] seq_logic
Abridge_out [sq_d tune_mode_d preset_d track_d rst_pa_d rst_pb_d rst_va_d rst_vb_d
+  sel_p_d sel_v_d busy_d band_err_d]
+ [sq_a tune_mode_a preset_a track_a rst_pa_a rst_pb_a rst_va_a rst_vb_a
+  sel_p_a sel_v_a busy_a band_err_a] seq_out

.model seq_in    adc_bridge  in_low={vdd_dig/2} in_high={vdd_dig/2}
+ rise_delay=100p fall_delay=100p
.model seq_logic d_cosim     simulation="$ROOT/build/rtl/tune_seq_cosim.so"
+ delay=100p
.model seq_out   dac_bridge  out_low=0 out_high={vdd_dig} out_undef={vdd_dig/2}
+ t_rise=100p t_fall=100p

*----------------------------------------------------------------
* Controls to vdd, both polarities
*----------------------------------------------------------------
Xsq_b         sq_a         vss vss vdd vdd sqb         sky130_fd_sc_hd__inv_4
Xsq           sqb          vss vss vdd vdd sq          sky130_fd_sc_hd__inv_4
Xtune_mode_b  tune_mode_a  vss vss vdd vdd tune_modeb  sky130_fd_sc_hd__inv_4
Xtune_mode    tune_modeb   vss vss vdd vdd tune_mode   sky130_fd_sc_hd__inv_4
* Reset also presets V_ctrl. Left on the hold capacitor, V_ctrl powers up
* at the capacitor's return, in the dead zone, where the ladder rings at
* ff_hot. The gate takes the pin itself, so it acts with the clock stopped.
Xpreset_b     preset_a     rst_n_buf vss vss vdd vdd presetb  sky130_fd_sc_hd__nor2b_2
Xpreset       presetb      vss vss vdd vdd preset      sky130_fd_sc_hd__inv_2
Xtrack_b      track_a      vss vss vdd vdd trackb      sky130_fd_sc_hd__inv_2
Xtrack        trackb       vss vss vdd vdd track       sky130_fd_sc_hd__inv_2
Xrst_pa_b     rst_pa_a     vss vss vdd vdd rstb_pa     sky130_fd_sc_hd__inv_2
Xrst_pa       rstb_pa      vss vss vdd vdd rst_pa      sky130_fd_sc_hd__inv_2
Xrst_pb_b     rst_pb_a     vss vss vdd vdd rstb_pb     sky130_fd_sc_hd__inv_2
Xrst_pb       rstb_pb      vss vss vdd vdd rst_pb      sky130_fd_sc_hd__inv_2
Xrst_va_b     rst_va_a     vss vss vdd vdd rstb_va     sky130_fd_sc_hd__inv_2
Xrst_va       rstb_va      vss vss vdd vdd rst_va      sky130_fd_sc_hd__inv_2
Xrst_vb_b     rst_vb_a     vss vss vdd vdd rstb_vb     sky130_fd_sc_hd__inv_2
Xrst_vb       rstb_vb      vss vss vdd vdd rst_vb      sky130_fd_sc_hd__inv_2
Xsel_p_b      sel_p_a      vss vss vdd vdd selb_p      sky130_fd_sc_hd__inv_2
Xsel_p        selb_p       vss vss vdd vdd sel_p       sky130_fd_sc_hd__inv_2
Xsel_v_b      sel_v_a      vss vss vdd vdd selb_v      sky130_fd_sc_hd__inv_2
Xsel_v        selb_v       vss vss vdd vdd sel_v       sky130_fd_sc_hd__inv_2

*----------------------------------------------------------------
* Status outputs
*----------------------------------------------------------------
Xout_busy      busy_a      vss vss vdd_dig vdd_dig busy      sky130_fd_sc_hd__buf_2
Xout_band_err  band_err_a  vss vss vdd_dig vdd_dig band_err  sky130_fd_sc_hd__buf_2

.ends
