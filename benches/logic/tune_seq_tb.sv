// ============================================================================
// tune_seq_tb.sv    self-checking testbench of the tuning sequencer
// ============================================================================

`timescale 1ns / 1ps

module tune_seq_tb;

  localparam realtime PERIOD = 1000.0 / 35.328;
  localparam realtime SKEW   = 7.0;

  logic       clk = 0;
  logic       clock_on = 1;
  logic       rst_n = 0;
  logic       tune = 0;
  logic       dz = 0;
  logic [2:0] band = 3'd4;

  logic [11:0] actual;
  logic [11:0] expected;

  int samples  = 0;
  int failures = 0;
  int phases   = 0;

  tune_seq dut (
      .clk       (clk),
      .rst_n     (rst_n),
      .tune      (tune),
      .dz        (dz),
      .band      (band),
      .sq        (actual[11]),
      .tune_mode (actual[10]),
      .preset    (actual[9]),
      .track     (actual[8]),
      .rst_pa    (actual[7]),
      .rst_pb    (actual[6]),
      .rst_va    (actual[5]),
      .rst_vb    (actual[4]),
      .sel_p     (actual[3]),
      .sel_v     (actual[2]),
      .busy      (actual[1]),
      .band_err  (actual[0])
  );

  tune_seq_ref reference (
      .clk      (clk),
      .rst_n    (rst_n),
      .tune     (tune),
      .dz       (dz),
      .band     (band),
      .expected (expected)
  );

  // --------------------------------------------------------------------------
  // Clock and comparison
  // --------------------------------------------------------------------------

  always begin
    #(PERIOD / 2);
    if (clock_on) clk = ~clk;
  end

  // Outputs are compared a nanosecond before every clock edge and every
  // 100 ns while the clock is stopped.
  task automatic compare(input string where);
    samples++;
    for (int bit_index = 0; bit_index < 12; bit_index++)
      if (actual[bit_index] !== expected[bit_index]) begin
        failures++;
        if (failures <= 20)
          $display("mismatch at %0.1f ns (%s): output bit %0d is %b, reference %b",
                   $realtime, where, bit_index, actual[bit_index], expected[bit_index]);
      end
  endtask

  always @(clk) begin
    #(PERIOD / 2 - 1.0);
    compare("edge");
  end

  always begin
    #100;
    if (!clock_on) compare("stopped clock");
  end

  always @(negedge actual[1]) if (rst_n) phases++;

  // --------------------------------------------------------------------------
  // Stimulus steps
  // --------------------------------------------------------------------------

  task automatic cycles(input int count);
    repeat (count) @(posedge clk);
    #(SKEW);
  endtask

  task automatic wait_hold();
    int guard = 0;
    while (actual[1] !== 1'b0 && guard < 2000) begin
      cycles(1);
      guard++;
    end
  endtask

  task automatic wait_state(input int bit_index);
    int guard = 0;
    while (actual[bit_index] !== 1'b1 && guard < 2000) begin
      cycles(1);
      guard++;
    end
  endtask

  task automatic pulse_tune();
    tune = 1; cycles(4); tune = 0; cycles(2);
  endtask

  task automatic apply_reset(input int count);
    #(3.0);
    rst_n = 0;
    #(5.0);
    compare("reset asserted");
    cycles(count);
    rst_n = 1;
    cycles(1);
  endtask

  initial begin
    // power-up at band 4
    cycles(5);
    rst_n = 1;
    cycles(2);
    wait_hold();
    cycles(10);

    // every band from HOLD, by a band change
    for (int n = 0; n <= 4; n++) begin
      band = n[2:0];
      cycles(8);
      wait_hold();
      cycles(20);
    end

    // tune request in HOLD, in PRESET and in TUNE
    band = 3'd2; cycles(8); wait_hold(); cycles(5);
    pulse_tune(); cycles(10);
    pulse_tune(); wait_state(8); cycles(100);
    pulse_tune(); wait_hold(); cycles(5);

    // band change in PRESET and in TUNE
    band = 3'd3; cycles(20);
    band = 3'd1; wait_state(8); cycles(57);
    band = 3'd4; wait_hold(); cycles(5);

    // illegal bands, from HOLD and during tuning
    band = 3'd5; cycles(8); wait_state(8); cycles(30);
    band = 3'd7; cycles(8); wait_hold(); cycles(5);
    band = 3'd6; wait_hold(); cycles(5);
    band = 3'd4; wait_hold(); cycles(5);

    // tune held high for two phases' time
    tune = 1; cycles(800); tune = 0; cycles(5); wait_hold(); cycles(5);

    // dead-zone flag in HOLD, PRESET and TUNE, during reset, and held
    dz = 1; cycles(30); dz = 0; cycles(5);
    pulse_tune(); cycles(10); dz = 1; cycles(20); dz = 0; wait_state(8); cycles(40);
    dz = 1; cycles(3); dz = 0; cycles(100);
    dz = 1; cycles(200); dz = 0; wait_hold(); cycles(5);
    dz = 1; apply_reset(4); cycles(2); dz = 0; wait_hold(); cycles(5);

    // reset in HOLD, PRESET and TUNE, at band 2 and band 4
    band = 3'd2; cycles(8); wait_hold(); cycles(3);
    apply_reset(3); cycles(20);
    apply_reset(2); wait_state(8); cycles(33);
    apply_reset(6); wait_hold(); cycles(5);
    band = 3'd4; cycles(8); wait_state(8); cycles(17);
    apply_reset(1); wait_state(9); cycles(9);
    apply_reset(2); wait_hold(); cycles(5);

    // stopped clock in TUNE and in HOLD, at band 4 and band 0
    pulse_tune(); wait_state(8); cycles(41);
    #(3.0); clock_on = 0; #(2000.0); clock_on = 1;
    cycles(2); wait_hold(); cycles(5);
    clock_on = 0; #(1000.0); clock_on = 1; cycles(5);
    band = 3'd0; cycles(8); wait_state(8); cycles(300);
    #(11.0); clock_on = 0; #(1500.0); clock_on = 1;
    wait_hold(); cycles(10);

    $display("samples = %0d", samples);
    $display("phases = %0d", phases);
    $display("failures = %0d", failures);
    $display("tune_seq_tb done");
    $finish;
  end

endmodule
