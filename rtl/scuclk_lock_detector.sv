// -----------------------------------------------------------------------------
// scuclk_lock_detector.sv -- lock, loss of lock and lock timeout
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module scuclk_lock_detector #(
  parameter int WINDOW  = 32,
  parameter int TIMEOUT = 1000
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       run,          // loop released
  input  logic       cancel,       // commanded fall, from a register write
  input  logic       ref_lost,     // watchdog flag, synchronised
  input  logic [8:0] count,        // fb cycles modulo 512
  output logic       lock,
  output logic       drop,         // lock fell on a count error
  output logic       timeout
);

  logic [8:0]        mark;
  logic [4:0]        phase;
  logic [9:0]        waited;
  logic [1:0]        streak;
  logic signed [1:0] history0;
  logic signed [1:0] history1;
  logic signed [1:0] history2;
  logic signed [2:0] accumulated;

  logic [8:0]        counted;
  logic signed [9:0] error;
  logic              window_end;
  logic              good;
  logic signed [3:0] span_error;
  logic signed [3:0] accumulated_next;
  logic signed [1:0] step;

  assign counted    = count - mark;
  assign error      = $signed({1'b0, counted}) - 10'(WINDOW);
  assign window_end = (phase == 5'(WINDOW - 1));
  assign good       = (error >= -10'sd1) && (error <= 10'sd1);
  assign step       = $signed(error[1:0]);

  // Telescoping sums: four good windows add up to the 128-cycle count error.
  assign span_error       = 4'(history0) + 4'(history1) + 4'(history2) + 4'(step);
  assign accumulated_next = 4'(accumulated) + 4'(step);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      mark        <= '0;
      phase       <= '0;
      waited      <= '0;
      streak      <= '0;
      history0    <= '0;
      history1    <= '0;
      history2    <= '0;
      accumulated <= '0;
      lock        <= 1'b0;
      drop        <= 1'b0;
      timeout     <= 1'b0;
    end else begin
      drop    <= 1'b0;
      timeout <= 1'b0;

      // Parked, commanded off or reference lost: hold the first window open
      if (!run || cancel || ref_lost) begin
        mark        <= count;
        phase       <= '0;
        waited      <= '0;
        streak      <= '0;
        accumulated <= '0;
        lock        <= 1'b0;
      end else begin
        phase <= phase + 1'b1;

        // Window end
        if (window_end) begin
          mark <= count;

          if (lock) begin
            if (!good || accumulated_next > 4'sd1 || accumulated_next < -4'sd1) begin
              lock   <= 1'b0;
              drop   <= 1'b1;
              streak <= '0;
              waited <= '0;
            end else begin
              accumulated <= 3'(accumulated_next);
            end
          end else if (good) begin
            history2 <= history1;
            history1 <= history0;
            history0 <= step;
            if (streak == 2'd3 && span_error == 4'sd0) begin
              lock        <= 1'b1;
              accumulated <= '0;
            end
            if (streak != 2'd3)
              streak <= streak + 1'b1;
          end else begin
            streak <= '0;
          end
        end

        // Timeout while unlocked
        if (!lock && !(window_end && good && streak == 2'd3 && span_error == 4'sd0)) begin
          if (waited == 10'(TIMEOUT - 1))
            timeout <= 1'b1;
          else
            waited <= waited + 1'b1;
        end
      end
    end
  end

endmodule
