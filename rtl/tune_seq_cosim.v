// ============================================================================
// tune_seq_cosim.v    tune_seq with one input and one output vector
// ============================================================================

// vlnggen reorders separate ports, so ngspice's d_cosim sees the sequencer
// through one vector each way. The first node of a d_cosim vector is the
// most significant bit.
module tune_seq_cosim (
    input  wire [6:0]  pins_in,
    output wire [11:0] pins_out
);

  tune_seq core (
      .clk       (pins_in[6]),
      .rst_n     (pins_in[5]),
      .tune      (pins_in[4]),
      .dz        (pins_in[3]),
      .band      (pins_in[2:0]),
      .sq        (pins_out[11]),
      .tune_mode (pins_out[10]),
      .preset    (pins_out[9]),
      .track     (pins_out[8]),
      .rst_pa    (pins_out[7]),
      .rst_pb    (pins_out[6]),
      .rst_va    (pins_out[5]),
      .rst_vb    (pins_out[4]),
      .sel_p     (pins_out[3]),
      .sel_v     (pins_out[2]),
      .busy      (pins_out[1]),
      .band_err  (pins_out[0])
  );

endmodule
