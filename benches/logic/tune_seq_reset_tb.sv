// ============================================================================
// tune_seq_reset_tb.sv    unknown outputs after reset, tuning sequencer
// ============================================================================

`timescale 1ns / 1ps

module tune_seq_reset_tb;

  localparam realtime PERIOD = 1000.0 / 35.328;

  logic       clk   = 1'bx;
  logic       rst_n = 1'bx;
  logic       tune  = 1'bx;
  logic       dz    = 1'bx;
  logic [2:0] band  = 3'bxxx;

  logic [11:0] outputs;
  logic [11:0] unknown = '0;
  bit          watching = 0;
  int          samples  = 0;

  tune_seq dut (
      .clk       (clk),
      .rst_n     (rst_n),
      .tune      (tune),
      .dz        (dz),
      .band      (band),
      .sq        (outputs[11]),
      .tune_mode (outputs[10]),
      .preset    (outputs[9]),
      .track     (outputs[8]),
      .rst_pa    (outputs[7]),
      .rst_pb    (outputs[6]),
      .rst_va    (outputs[5]),
      .rst_vb    (outputs[4]),
      .sel_p     (outputs[3]),
      .sel_v     (outputs[2]),
      .busy      (outputs[1]),
      .band_err  (outputs[0])
  );

  // Every output bit is looked at every 2 ns once reset has been driven
  // low, and a bit that is ever X or Z counts once.
  always begin
    #2;
    if (watching) begin
      samples++;
      for (int bit_index = 0; bit_index < 12; bit_index++)
        if ($isunknown(outputs[bit_index])) unknown[bit_index] = 1'b1;
    end
  end

  task automatic run_clock(input int count);
    repeat (count) begin
      #(PERIOD / 2) clk = 1'b1;
      #(PERIOD / 2) clk = 1'b0;
    end
  endtask

  initial begin
    // reset with the clock and every other pin unknown
    #10 rst_n = 1'b0;
    #1  watching = 1;
    #20;
    repeat (4) begin
      #(PERIOD / 2) clk = 1'b1;
      #(PERIOD / 2) clk = 1'bx;
    end
    clk = 1'b0;

    // pins driven as at power-up, then reset let go through a whole tuning
    // phase at band 4 and a request at band 0
    tune = 1'b0;
    dz   = 1'b0;
    band = 3'd4;
    run_clock(4);
    rst_n = 1'b1;
    run_clock(400);
    tune = 1'b1;
    band = 3'd0;
    run_clock(900);

    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", $countones(unknown));
    $display("tune_seq_reset_tb done");
    $finish;
  end

endmodule
