// ============================================================================
// tune_seq.sv    tuning sequencer: divider, detector schedule, preset, freeze
// ============================================================================

module tune_seq (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       tune,
    input  logic       dz,
    input  logic [2:0] band,
    output logic       sq,
    output logic       tune_mode,
    output logic       preset,
    output logic       track,
    output logic       rst_pa,
    output logic       rst_pb,
    output logic       rst_va,
    output logic       rst_vb,
    output logic       sel_p,
    output logic       sel_v,
    output logic       busy,
    output logic       band_err
);

  typedef enum logic [1:0] {HOLD = 2'd0, PRESET = 2'd1, TUNE = 2'd2} state_t;

  // --------------------------------------------------------------------------
  // Timing per band
  // --------------------------------------------------------------------------

  // period of sq in clock cycles
  function automatic logic [10:0] period(input logic [2:0] n);
    period = 11'd32 >> n;
  endfunction

  // PRESET lasts 64 clock cycles, at least one period in every band, so the
  // buffered vpreset can slew the 40 pF hold capacitor
  localparam logic [10:0] PRESET_CYCLES = 11'd64;

  // TUNE in clock cycles: 24 periods at band 0, 32 at band 1, 48 at band 2,
  // where the loop settles slowest at ss_cold, 64 at band 3 and 96 at band 4
  function automatic logic [10:0] tune_length(input logic [2:0] n);
    case (n)
      3'd0:    tune_length = 11'd768;
      3'd1:    tune_length = 11'd512;
      3'd2:    tune_length = 11'd384;
      3'd3:    tune_length = 11'd256;
      default: tune_length = 11'd192;
    endcase
  endfunction

  // The square wave and the detector schedule run through PRESET as well as
  // TUNE, so the ladder and every detector cell have settled on the tuning
  // wave before the first read that reaches the hold capacitor.
  function automatic logic running(input state_t state);
    running = (state == TUNE) | (state == PRESET);
  endfunction

  // Detector schedule at one half clock cycle, as {rst_va, rst_vb, rst_pa,
  // rst_pb, sel_v, sel_p}. Time is counted in quarter periods over two
  // periods, starting at a rising edge of sq.
  function automatic logic [5:0] schedule(input state_t    state,
                                          input logic [2:0] n,
                                          input logic [5:0] count,
                                          input logic       half);
    logic [5:0] phase;
    logic [6:0] halves;
    logic [2:0] quarter;
    logic       first;

    phase   = count & (6'h3f >> n);
    halves  = {phase, half};
    quarter = 3'(halves >> (3'd4 - n));
    first   = (state == PRESET);

    if (state == HOLD)
      schedule = 6'b0;
    else begin
      schedule[5] = (quarter == 3'd0);
      schedule[4] = (quarter == 3'd4);
      schedule[3] = (quarter == 3'd2);
      // Cell B of group P is also reset in PRESET, beside cell A, because it
      // is read for the first quarter period of TUNE and has not been reset
      // in this tuning phase otherwise.
      schedule[2] = (quarter == 3'd6) | (first & (quarter == 3'd2));
      schedule[1] = (quarter >= 3'd3) & (quarter <= 3'd6);
      schedule[0] = (quarter >= 3'd5) | (quarter == 3'd0);
    end
  endfunction

  // --------------------------------------------------------------------------
  // Reset synchronizer
  // --------------------------------------------------------------------------

  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // --------------------------------------------------------------------------
  // Pin synchronizers and requests
  // --------------------------------------------------------------------------

  state_t     state;
  logic [1:0] tune_sync;
  logic       tune_last;
  logic [1:0] dz_sync;
  logic [2:0] band_meta;
  logic [2:0] band_sync;
  logic [2:0] band_last;
  logic [1:0] settle;
  logic       ready;
  logic       start_request;
  logic [2:0] band_eff;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      tune_sync <= 2'b00;
      tune_last <= 1'b0;
      dz_sync   <= 2'b00;
      band_meta <= 3'd0;
      band_sync <= 3'd0;
      band_last <= 3'd0;
      settle    <= 2'd0;
    end else begin
      tune_sync <= {tune_sync[0], tune};
      tune_last <= tune_sync[1];
      dz_sync   <= {dz_sync[0], dz};
      band_meta <= band;
      band_sync <= band_meta;
      band_last <= band_sync;
      if (!ready) settle <= settle + 2'd1;
    end

  // Requests are ignored until the synchronizers hold the pins, and the
  // release of reset then makes the first one. The dead-zone flag is taken
  // in TUNE only: PRESET drives V_ctrl to vpreset whatever the flag says,
  // and HOLD is the normal mode, which a flag must not interrupt.
  assign ready         = (settle == 2'd3);
  assign start_request = (settle == 2'd2)
                       | (ready & tune_sync[1] & ~tune_last)
                       | (ready & (band_sync != band_last))
                       | (ready & dz_sync[1] & (state == TUNE));
  assign band_eff      = (band_sync > 3'd4) ? 3'd4 : band_sync;

  // --------------------------------------------------------------------------
  // State and phase counter
  // --------------------------------------------------------------------------

  state_t      state_next;
  logic [10:0] count;
  logic [10:0] count_next;
  logic [2:0]  band_run;
  logic [2:0]  band_next;

  always_comb begin
    state_next = state;
    count_next = count + 11'd1;
    band_next  = band_run;
    if (start_request) begin
      state_next = PRESET;
      count_next = 11'd0;
      band_next  = band_eff;
    end else
      case (state)
        PRESET:
          if (count == PRESET_CYCLES - 11'd1)
            state_next = TUNE;
        TUNE:
          if (count == PRESET_CYCLES + tune_length(band_run) - 11'd1) begin
            state_next = HOLD;
            count_next = 11'd0;
          end
        default:
          count_next = 11'd0;
      endcase
  end

  // --------------------------------------------------------------------------
  // Rising-edge registers
  // --------------------------------------------------------------------------

  logic [5:0] early;
  logic [5:0] late;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      state     <= HOLD;
      count     <= 11'd0;
      band_run  <= 3'd0;
      sq        <= 1'b0;
      tune_mode <= 1'b0;
      preset    <= 1'b0;
      track     <= 1'b0;
      busy      <= 1'b0;
      band_err  <= 1'b0;
      early     <= 6'b0;
    end else begin
      state     <= state_next;
      count     <= count_next;
      band_run  <= band_next;
      sq        <= running(state_next)
                 & ~count_next[4'd4 - {1'b0, band_next}];
      tune_mode <= (state_next != HOLD);
      preset    <= (state_next == PRESET);
      track     <= (state_next == TUNE);
      busy      <= (state_next != HOLD);
      band_err  <= (band_sync > 3'd4);
      early     <= {6{running(state_next)}}
                 & (schedule(state_next, band_next, count_next[5:0], 1'b0)
                  | schedule(state_next, band_next, count_next[5:0], 1'b1));
    end

  // --------------------------------------------------------------------------
  // Falling-edge registers
  // --------------------------------------------------------------------------

  // At band 4 a quarter period is half a clock cycle, so resets end and
  // muxes switch on falling edges there. Each schedule output is the AND of a
  // rising-edge and a falling-edge register, each covering the output over
  // its own whole clock cycle. The two never switch at one instant, so the
  // AND cannot glitch.
  always_ff @(negedge clk or negedge reset_n)
    if (!reset_n) late <= 6'b0;
    else          late <= ({6{running(state)}}
                          & schedule(state, band_run, count[5:0], 1'b1))
                        | ({6{running(state_next)}}
                          & schedule(state_next, band_next, count_next[5:0], 1'b0));

  assign {rst_va, rst_vb, rst_pa, rst_pb, sel_v, sel_p} = early & late;

endmodule
