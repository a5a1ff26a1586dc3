// -----------------------------------------------------------------------------
// scuclk_sequencer.sv -- start-up, band search and gain trim
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module scuclk_sequencer #(
  parameter int STARTUP_CYCLES      = 100,
  parameter int SETTLE_CYCLES       = 18,    // 16 after a move, 2 for the count synchroniser
  parameter int SEARCH_WINDOW       = 32,
  parameter int ROOM_WINDOW         = 96,
  parameter int TRIM_WINDOW         = 256,
  parameter int RETURN_CYCLES       = 16,
  parameter int REF_WAIT            = 64
) (
  input  logic       clk,
  input  logic       rst_n,

  input  logic       start,
  input  logic       stop,
  input  logic       restart,
  input  logic       band_override,
  input  logic [2:0] band_setting,
  input  logic       icp_override,
  input  logic [3:0] icp_setting,

  input  logic [8:0] count,
  input  logic       ref_lost,
  input  logic       lock_timeout_hit,

  output logic       en,
  output logic       fstart,
  output logic       park,
  output logic [2:0] tap,
  output logic [2:0] band,
  output logic [3:0] code,
  output logic [7:0] gain,
  output logic       run,
  output logic       band_error,
  output logic       gain_error,
  output logic       lock_timeout,
  output logic       ref_lost_event,
  output logic       ref_lost_ack
);

  // ==========================================================================
  // States and steps
  // ==========================================================================
  localparam logic [2:0] IDLE      = 3'd0;
  localparam logic [2:0] STARTUP   = 3'd1;
  localparam logic [2:0] SETTLE    = 3'd2;
  localparam logic [2:0] COUNT     = 3'd3;
  localparam logic [2:0] SOLVE     = 3'd4;
  localparam logic [2:0] TRACK     = 3'd5;
  localparam logic [2:0] PARKED    = 3'd6;
  localparam logic [2:0] WAIT_REF  = 3'd7;

  localparam logic [2:0] SEARCH_2   = 3'd0;
  localparam logic [2:0] SEARCH_1   = 3'd1;
  localparam logic [2:0] SEARCH_0   = 3'd2;
  localparam logic [2:0] ROOM_FAST  = 3'd3;
  localparam logic [2:0] ROOM_SLOW  = 3'd4;
  localparam logic [2:0] TRIM_HIGH  = 3'd5;
  localparam logic [2:0] TRIM_LOW   = 3'd6;

  localparam logic [2:0] TAP_LOW    = 3'b000;
  localparam logic [2:0] TAP_MID    = 3'b001;
  localparam logic [2:0] TAP_HIGH   = 3'b010;
  localparam logic [2:0] TAP_BOTTOM = 3'b100;
  localparam logic [2:0] TAP_TOP    = 3'b110;

  localparam logic [8:0] TARGET     = 9'(SEARCH_WINDOW);

  // A[6] down to A[0], from the oscillator bench's window ends at -40 and 125 C, tt, drawn ring
  localparam logic [34:0] ALLOWANCE = {-5'sd3, -5'sd2, 5'sd0, 5'sd2, 5'sd5, 5'sd8, 5'sd10};

  // ==========================================================================
  // Registers
  // ==========================================================================
  logic [2:0] state,         state_next;
  logic [2:0] step,          step_next;
  logic [9:0] timer,         timer_next;
  logic [8:0] mark,          mark_next;
  logic [2:0] search_result, search_result_next;
  logic [8:0] count_fast,    count_fast_next;
  logic [8:0] count_low,     count_low_next;
  logic [8:0] count_high,    count_high_next;
  logic       hold_code,     hold_code_next;
  logic [2:0] band_next;
  logic [3:0] code_next;
  logic [7:0] gain_next;
  logic       band_error_next;
  logic       gain_error_next;
  logic       lock_timeout_next;
  logic       ref_lost_event_next;
  logic [2:0] tap_next;

  // ==========================================================================
  // Count arithmetic
  // ==========================================================================
  logic [8:0]         measured;
  logic [9:0]         window_last;
  logic               fast;
  logic signed [11:0] room_fast;
  logic signed [11:0] room_slow;
  logic [2:0]         faster;
  logic signed [11:0] allowance;
  logic               keep_fast;
  logic               begin_run;

  logic [7:0] solved_gain;
  logic [3:0] solved_code;
  logic       slope_ok;
  logic       code_ok;
  logic       window_ok;

  // The count wraps at 512. A room window reads at most about 400 at the
  // fastest feedback (200 MHz), so ROOM_WINDOW must not grow past 127.
  assign measured    = count - mark;
  assign window_last = (step >= TRIM_HIGH) ? 10'(TRIM_WINDOW - 1)
                     : (step >= ROOM_FAST) ? 10'(ROOM_WINDOW - 1)
                     :                       10'(SEARCH_WINDOW - 1);
  assign fast        = (measured > TARGET);

  // Rooms in counts, taken while the slower candidate is counted at the top
  // tap, so that the faster one is band - 1. The allowance is the warming
  // from -40 to 125 C and counts at half weight, since the calibration's own
  // temperature is unknown: a calibration anywhere in the range then errs by
  // at most half of it. A room below the window never wins over one inside
  // it, and a tie keeps the faster band.
  assign faster    = band - 1'b1;
  assign allowance = 12'($signed(ALLOWANCE[5 * faster +: 5]));
  assign room_fast = 12'(ROOM_WINDOW) - $signed({3'b0, count_fast});
  assign room_slow = $signed({3'b0, measured}) - 12'(ROOM_WINDOW);
  assign keep_fast = (room_fast >= 0 && room_slow < 0)
                  || (!(room_fast < 0 && room_slow >= 0)
                      && 2 * room_fast + allowance >= 2 * room_slow);

  scuclk_gain_code #(.WINDOW(TRIM_WINDOW)) solver (
    .count_low,
    .count_high,
    .gain      (solved_gain),
    .code      (solved_code),
    .slope_ok,
    .code_ok,
    .window_ok
  );

  // ==========================================================================
  // Next state
  // ==========================================================================
  always_comb begin
    state_next          = state;
    step_next           = step;
    timer_next          = timer;
    mark_next           = mark;
    search_result_next  = search_result;
    count_fast_next     = count_fast;
    count_low_next      = count_low;
    count_high_next     = count_high;
    hold_code_next      = hold_code;
    band_next           = band;
    code_next           = code;
    gain_next           = gain;
    band_error_next     = band_error;
    gain_error_next     = gain_error;
    lock_timeout_next   = lock_timeout;
    ref_lost_event_next = 1'b0;
    begin_run           = 1'b0;

    case (state)
      STARTUP: begin
        timer_next = timer + 1'b1;
        if (timer == 10'(STARTUP_CYCLES - 1))
          begin_run = 1'b1;
      end

      SETTLE: begin
        timer_next = timer + 1'b1;
        if (timer == 10'(SETTLE_CYCLES - 1)) begin
          mark_next  = count;
          timer_next = '0;
          state_next = COUNT;
        end
      end

      COUNT: begin
        timer_next = timer + 1'b1;
        if (timer == window_last) begin
          timer_next = '0;
          state_next = SETTLE;
          step_next  = step + 1'b1;

          case (step)
            // Successive approximation, bit 2 first. Too fast keeps the bit.
            SEARCH_2, SEARCH_1: begin
              search_result_next = fast ? band : search_result;
              band_next          = (fast ? band : search_result) | (3'b010 >> step);
            end

            // Last bit: the band measured and its neighbour on the side the
            // count points to. The band here is odd, so only a count too fast
            // at band 7 leaves one candidate, and no neighbour wraps.
            SEARCH_0: begin
              if (fast && band == 3'd7)
                step_next = TRIM_HIGH;
              else if (!fast)
                band_next = band - 1'b1;
            end

            // Faster candidate at the bottom tap, then the slower at the top
            ROOM_FAST: begin
              count_fast_next = measured;
              band_next       = band + 1'b1;
            end

            ROOM_SLOW: begin
              if (keep_fast)
                band_next = band - 1'b1;
            end

            // Trim from the high tap first, a short move from the top
            TRIM_HIGH: begin
              count_high_next = measured;
            end

            default: begin
              count_low_next = measured;
              state_next     = SOLVE;
            end
          endcase
        end
      end

      // Results on the first cycle, then back to mid before release
      SOLVE: begin
        timer_next = timer + 1'b1;
        if (timer == '0) begin
          gain_next       = solved_gain;
          code_next       = hold_code ? code : solved_code;
          gain_error_next = !slope_ok || (!hold_code && !code_ok);
          band_error_next = slope_ok && !window_ok;
          if (!slope_ok || (!hold_code && !code_ok) || !window_ok)
            state_next = PARKED;
        end else if (timer == 10'(RETURN_CYCLES - 1)) begin
          state_next = TRACK;
        end
      end

      TRACK: begin
        if (lock_timeout_hit) begin
          lock_timeout_next = 1'b1;
          state_next        = PARKED;
        end
      end

      WAIT_REF: begin
        timer_next = timer + 1'b1;
        if (!ref_lost || timer == 10'(REF_WAIT - 1))
          begin_run = 1'b1;
      end

      default: ;
    endcase

    // New setting
    if (restart && state != IDLE && state != STARTUP)
      begin_run = 1'b1;

    // Band search and trim from the mid tap
    if (begin_run) begin
      band_error_next   = 1'b0;
      gain_error_next   = 1'b0;
      lock_timeout_next = 1'b0;
      hold_code_next    = icp_override;
      if (icp_override)
        code_next = icp_setting;
      timer_next = '0;
      state_next = SETTLE;
      if (band_override) begin
        band_next = band_setting;
        step_next = TRIM_HIGH;
      end else begin
        search_result_next = '0;
        band_next          = 3'b100;
        step_next          = SEARCH_2;
      end
    end

    // Reference lost, seen once the reference is back. A loss during the
    // start-up restarts it instead, since WAIT_REF would begin the band
    // search before the start-up had run its count.
    if (state != IDLE && ref_lost && !ref_lost_ack) begin
      ref_lost_event_next = 1'b1;
      timer_next          = '0;
      state_next          = (state == STARTUP) ? STARTUP : WAIT_REF;
    end

    // Enable
    if (start) begin
      band_error_next   = 1'b0;
      gain_error_next   = 1'b0;
      lock_timeout_next = 1'b0;
      timer_next        = '0;
      state_next        = STARTUP;
      band_next         = band_override ? band_setting : 3'b100;
    end

    if (stop)
      state_next = IDLE;
  end

  // ==========================================================================
  // Analog controls, from the next state so that they come straight from flops
  // ==========================================================================
  always_comb begin
    tap_next = TAP_MID;
    if (state_next == SETTLE || state_next == COUNT)
      case (step_next)
        ROOM_FAST: tap_next = TAP_BOTTOM;
        ROOM_SLOW: tap_next = TAP_TOP;
        TRIM_HIGH: tap_next = TAP_HIGH;
        TRIM_LOW:  tap_next = TAP_LOW;
        default:   ;
      endcase
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state          <= IDLE;
      step           <= SEARCH_2;
      timer          <= '0;
      mark           <= '0;
      search_result  <= '0;
      count_fast     <= '0;
      count_low      <= '0;
      count_high     <= '0;
      hold_code      <= 1'b0;
      band           <= 3'b100;
      code           <= 4'd10;
      gain           <= '0;
      band_error     <= 1'b0;
      gain_error     <= 1'b0;
      lock_timeout   <= 1'b0;
      ref_lost_event <= 1'b0;
      ref_lost_ack   <= 1'b0;
      en             <= 1'b0;
      fstart         <= 1'b1;
      park           <= 1'b1;
      tap            <= TAP_MID;
      run            <= 1'b0;
    end else begin
      state          <= state_next;
      step           <= step_next;
      timer          <= timer_next;
      mark           <= mark_next;
      search_result  <= search_result_next;
      count_fast     <= count_fast_next;
      count_low      <= count_low_next;
      count_high     <= count_high_next;
      hold_code      <= hold_code_next;
      band           <= band_next;
      code           <= code_next;
      gain           <= gain_next;
      band_error     <= band_error_next;
      gain_error     <= gain_error_next;
      lock_timeout   <= lock_timeout_next;
      ref_lost_event <= ref_lost_event_next;
      ref_lost_ack   <= ref_lost;
      en             <= (state_next != IDLE);
      fstart         <= (state_next == IDLE || state_next == STARTUP);
      park           <= (state_next != TRACK);
      tap            <= tap_next;
      run            <= (state_next == TRACK);
    end
  end

endmodule
