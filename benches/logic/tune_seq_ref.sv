// ============================================================================
// tune_seq_ref.sv    cycle-based reference model of the tuning sequencer
// ============================================================================

`timescale 1ns / 1ps

module tune_seq_ref (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        tune,
    input  logic        dz,
    input  logic [2:0]  band,
    output logic [11:0] expected
);

  localparam int HOLD   = 0;
  localparam int PRESET = 1;
  localparam int TUNE   = 2;

  localparam int PRESET_CYCLES = 64;

  // pins as the sequencer has seen them
  bit       release_1, release_2;
  bit       tune_1, tune_2, tune_seen;
  bit       dz_1, dz_2;
  bit [2:0] band_1, band_2, band_seen;
  int       cycles_up;

  // tuning phase
  int mode;
  int cycle;
  int band_run;
  bit band_error;
  bit half;

  function automatic int tune_cycles(input int n);
    if (n == 0)      return 768;
    else if (n == 1) return 512;
    else if (n == 2) return 384;
    else if (n == 3) return 256;
    else             return 192;
  endfunction

  function automatic int legal(input int n);
    return (n > 4) ? 4 : n;
  endfunction

  // Quarter period of the two-period detector cycle, 0 to 7, at a half
  // clock cycle of the phase.
  function automatic int quarter(input int t, input bit second_half, input int n);
    return ((2 * t + second_half) / (1 << (4 - n))) % 8;
  endfunction

  // A restart request that the next rising edge will act on, from the pins
  // as they stand now.
  function automatic bit restart_due();
    return (cycles_up == 2)
         | ((cycles_up == 3) & tune_2 & !tune_seen)
         | ((cycles_up == 3) & (band_2 != band_seen))
         | ((cycles_up == 3) & dz_2 & (mode == TUNE));
  endfunction

  function automatic logic [5:0] schedule(input int state, input int t, input bit second_half,
                                         input int n);
    int q;
    q = quarter(t, second_half, n);
    if (state == HOLD) return '0;
    return {q == 2, (q == 6) | ((state == PRESET) & (q == 2)), q == 0, q == 4,
            (q >= 5) | (q == 0), (q >= 3) & (q <= 6)};
  endfunction

  always @(posedge clk or negedge rst_n) begin : clocked
    bit request;

    if (!rst_n) begin
      release_1 = 0; release_2 = 0;
      tune_1 = 0; tune_2 = 0; tune_seen = 0;
      dz_1 = 0; dz_2 = 0;
      band_1 = 0; band_2 = 0; band_seen = 0;
      cycles_up = 0;
      mode = HOLD; cycle = 0; band_run = 0; band_error = 0;
      half = 0;
    end else begin
      request = restart_due();

      // tuning phase
      if (request) begin
        mode = PRESET; cycle = 0; band_run = legal(band_2);
      end else if (mode == PRESET) begin
        cycle++;
        if (cycle == PRESET_CYCLES) mode = TUNE;
      end else if (mode == TUNE) begin
        cycle++;
        if (cycle == PRESET_CYCLES + tune_cycles(band_run)) begin
          mode = HOLD; cycle = 0;
        end
      end
      band_error = (band_2 > 4);

      // pin synchronizers, which start one edge after reset is let go
      if (release_2) begin
        tune_seen = tune_2; tune_2 = tune_1; tune_1 = tune;
        dz_2 = dz_1; dz_1 = dz;
        band_seen = band_2; band_2 = band_1; band_1 = band;
        if (cycles_up < 3) cycles_up++;
      end
      release_2 = release_1;
      release_1 = 1;
      half = 0;
    end
  end

  always @(negedge clk)
    if (rst_n) half = 1;

  // outputs
  // The detector controls change on both clock edges at band 4, where each
  // is the AND of a rising-edge and a falling-edge register. A control that
  // is high in the first half of the last cycle before a restart therefore
  // stays high through the second half when the new phase starts with it
  // high (rst_va and sel_p).
  always_comb begin : outputs
    bit         on;
    int         period;
    logic [5:0] now, first_half, restart;
    on       = (mode != HOLD);
    period   = 32 >> band_run;
    now      = schedule(mode, cycle, half, band_run);
    expected = '0;
    if (half && on && restart_due()) begin
      first_half = schedule(mode, cycle, 1'b0, band_run);
      restart    = schedule(PRESET, 0, 1'b0, legal(band_2));
      now        = now | (first_half & restart);
    end
    {expected[7], expected[6], expected[5], expected[4], expected[3], expected[2]} = now;
    expected[11] = on & ((cycle % period) < (period / 2));
    expected[10] = on;
    expected[9]  = (mode == PRESET);
    expected[8]  = (mode == TUNE);
    expected[1]  = on;
    expected[0]  = band_error;
  end

endmodule
