// Successive-approximation search that centres the filter's f0 on the calibration tone.
`timescale 1ns / 1ps

module cal_sar (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        cmp,        // 1: Z above its mean at the strobe, f0 high
    output logic [5:0]  code,
    output logic        half,
    output logic [13:0] tone,
    output logic        tone_en,
    output logic        cmp_en,
    output logic        precharge,
    output logic        done
);

  localparam logic [5:0] NOMINAL_CODE = 6'd19;
  localparam int QUIET_PERIODS = 8;     // PRE held and tone off after release
  localparam int BIT_PERIODS = 6;
  localparam int VOTE_PERIODS = 3;      // last periods of a bit give one decision each

  typedef enum logic [1:0] {QUIET, SEARCH, HOLD} state_t;

  // RESET SYNCHRONISER
  logic [1:0] reset_sync;
  logic       run_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign run_n = reset_sync[1];

  // TONE STAIRCASE
  function automatic logic [13:0] thermometer(input logic [2:0] step);
    logic [3:0] count;
    case (step)
      3'd0: count = 4'd7;
      3'd1: count = 4'd12;
      3'd2: count = 4'd14;
      3'd3: count = 4'd12;
      3'd4: count = 4'd7;
      3'd5: count = 4'd2;
      3'd6: count = 4'd0;
      default: count = 4'd2;
    endcase
    for (int i = 0; i < 14; i++) thermometer[i] = (i < count);
  endfunction

  // SEQUENCER
  state_t     state, state_next;
  logic [2:0] step, step_next;          // tone step shown during this cycle
  logic [2:0] period, period_next;      // tone period within the quiet wait or the bit
  logic [2:0] bit_index, bit_next;      // bit under trial
  logic [1:0] votes, votes_next;        // high decisions in this bit
  logic [5:0] trial, trial_next;

  function automatic logic voting(input state_t s, input logic [2:0] p);
    return (s == SEARCH) && (p >= 3'(BIT_PERIODS - VOTE_PERIODS));
  endfunction

  always_comb begin
    state_next  = state;
    step_next   = step + 3'd1;
    period_next = period;
    bit_next    = bit_index;
    votes_next  = votes;
    trial_next  = trial;

    // The comparator latched on the falling edge inside step 0, so its decision
    // is read on the rising edge that ends step 0.
    if (voting(state, period) && step == 3'd0 && cmp)
      votes_next = votes + 2'd1;

    if (step == 3'd7) begin
      case (state)
        QUIET: begin
          period_next = period + 3'd1;
          if (period == 3'(QUIET_PERIODS - 1)) begin
            state_next  = SEARCH;
            period_next = 3'd0;
            trial_next  = 6'b100000;
          end
        end

        SEARCH: begin
          period_next = period + 3'd1;
          if (period == 3'(BIT_PERIODS - 1)) begin
            period_next = 3'd0;
            votes_next  = 2'd0;
            if (votes >= 2'd2) trial_next[bit_index] = 1'b0;
            if (bit_index == 3'd0) begin
              state_next = HOLD;
            end else begin
              bit_next = bit_index - 3'd1;
              trial_next[bit_index - 3'd1] = 1'b1;
            end
          end
        end

        default: period_next = period;
      endcase
    end
  end

  always_ff @(posedge clk or negedge run_n) begin
    if (!run_n) begin
      state     <= QUIET;
      step      <= 3'd0;
      period    <= 3'd0;
      bit_index <= 3'd5;
      votes     <= 2'd0;
      trial     <= NOMINAL_CODE;
    end else begin
      state     <= state_next;
      step      <= step_next;
      period    <= period_next;
      bit_index <= bit_next;
      votes     <= votes_next;
      trial     <= trial_next;
    end
  end

  // OUTPUT REGISTERS
  // Outputs are registered from the next state, so each one changes on the same
  // rising edge as the step it belongs to.
  always_ff @(posedge clk or negedge run_n) begin
    if (!run_n) begin
      code      <= NOMINAL_CODE;
      half      <= 1'b0;
      tone      <= '0;
      tone_en   <= 1'b0;
      cmp_en    <= 1'b0;
      precharge <= 1'b1;
      done      <= 1'b0;
    end else begin
      code      <= trial_next;
      half      <= (state_next == HOLD);
      done      <= (state_next == HOLD);
      precharge <= (state_next == QUIET);
      tone_en   <= (state_next == SEARCH);
      tone      <= (state_next == SEARCH) ? thermometer(step_next) : '0;
      cmp_en    <= voting(state_next, period_next) && step_next == 3'd0;
    end
  end

endmodule
