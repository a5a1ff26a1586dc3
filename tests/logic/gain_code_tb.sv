// -----------------------------------------------------------------------------
// gain_code_tb.sv -- pump code and window check against real arithmetic
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module gain_code_tb;

  logic [8:0] count_low;
  logic [8:0] count_high;
  logic [7:0] gain;
  logic [3:0] code;
  logic       slope_ok;
  logic       code_ok;
  logic       window_ok;

  scuclk_gain_code solver (.*);

  // ==========================================================================
  // Reference from the lock-point formula, in 36ths of VDD
  // ==========================================================================
  task automatic reference(input int low, input int high,
                           output int gain_expected, output int code_expected,
                           output logic slope_expected, output logic code_ok_expected,
                           output logic window_expected);
    int  delta;
    int  raw;
    real lock_point;
    delta          = high - low;
    gain_expected  = (delta < 0) ? 0 : (delta > 255) ? 255 : delta;
    slope_expected = (delta > 0);
    if (delta > 0) begin
      raw              = $rtoi($floor(630.0 / delta + 0.5));
      code_ok_expected = (raw >= 7 && raw <= 15);
      code_expected    = (raw < 7) ? 7 : (raw > 15) ? 15 : raw;
      lock_point       = 11.0 + real'(256 - low) / real'(delta) * 10.0;
      window_expected  = (lock_point >= 8.0 - 1e-9) && (lock_point <= 22.5 + 1e-9);
    end else begin
      code_ok_expected = 1'b0;
      code_expected    = 15;
      window_expected  = 1'b0;
    end
  endtask

  int mismatches = 0;

  initial begin
    int   gain_expected;
    int   code_expected;
    logic slope_expected;
    logic code_ok_expected;
    logic window_expected;
    int   delta;

    // Every pair of 9-bit counts
    for (int low = 0; low < 512; low++) begin
      for (int high = 0; high < 512; high++) begin
        count_low  = 9'(low);
        count_high = 9'(high);
        #1;
        reference(low, high, gain_expected, code_expected,
                  slope_expected, code_ok_expected, window_expected);
        if (gain !== 8'(gain_expected) || code !== 4'(code_expected)
            || slope_ok !== slope_expected || code_ok !== code_ok_expected
            || window_ok !== window_expected) begin
          if (mismatches < 10)
            $display("mismatch at low %0d high %0d: gain %0d code %0d flags %b%b%b",
                     low, high, gain, code, slope_ok, code_ok, window_ok);
          mismatches++;
        end
      end
    end

    // Codes at the ends and middle of the expected gain range
    for (int i = 0; i < 3; i++) begin
      delta      = (i == 0) ? 41 : (i == 1) ? 64 : 96;
      count_low  = 9'(256 - delta / 2);
      count_high = 9'(256 - delta / 2 + delta);
      #1;
      $display("delta %0d: code %0d", delta, code);
    end

    $display("gain_code_mismatches = %0d", mismatches);
    $finish;
  end

endmodule
