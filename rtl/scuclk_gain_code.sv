// -----------------------------------------------------------------------------
// scuclk_gain_code.sv -- pump code and window check from the tap counts
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module scuclk_gain_code #(
  parameter int Q           = 630,   // code = round(Q / delta)
  parameter int WINDOW      = 256,   // count at lock over one trim window
  parameter int CODE_MIN    = 7,
  parameter int CODE_MAX    = 15
) (
  input  logic [8:0] count_low,
  input  logic [8:0] count_high,
  output logic [7:0] gain,
  output logic [3:0] code,
  output logic       slope_ok,       // delta > 0
  output logic       code_ok,        // round(Q / delta) within CODE_MIN..CODE_MAX
  output logic       window_ok       // lock point inside the control window
);

  logic signed [9:0]  delta;
  logic        [9:0]  magnitude;
  logic signed [14:0] delta_wide;
  logic signed [14:0] offset;
  logic               too_large;
  logic               too_small;
  logic [CODE_MAX:CODE_MIN+1] reached;

  assign delta      = $signed({1'b0, count_high}) - $signed({1'b0, count_low});
  assign magnitude  = delta;
  assign delta_wide = 15'(delta);
  assign offset     = 15'(WINDOW) - 15'({6'b0, count_low});
  assign slope_ok   = (delta > 0);

  // Gain register
  assign gain = (delta < 0)          ? 8'd0
              : (delta > 10'sd255)    ? 8'd255
              :                         delta[7:0];

  // Rounded code without a divider. round(Q/d) >= k holds exactly when
  // d*(2k-1) <= 2Q, that is d <= floor(2Q/(2k-1)) for a positive d.
  for (genvar k = CODE_MIN + 1; k <= CODE_MAX; k++) begin : threshold
    assign reached[k] = (magnitude <= 10'((2 * Q) / (2 * k - 1)));
  end

  assign too_large = slope_ok && (magnitude <= 10'((2 * Q) / (2 * CODE_MAX + 1)));
  assign too_small = slope_ok && (magnitude >  10'((2 * Q) / (2 * CODE_MIN - 1)));
  assign code_ok   = slope_ok && !too_large && !too_small;

  always_comb begin
    code = 4'(CODE_MIN);
    if (!slope_ok || too_large)
      code = 4'(CODE_MAX);
    else
      for (int k = CODE_MIN + 1; k <= CODE_MAX; k++)
        if (reached[k])
          code = 4'(k);
  end

  // Lock point against the control window. The count is taken as linear in
  // the control voltage between the taps (11/36 and 21/36 of VDD), so the
  // lock point lies offset / delta tap spans above the low tap, and a
  // straight line would put the window (8/36 to 24/36) at -0.3 to 1.3 spans.
  // The ring's curve is compressive and lies below the line at both ends:
  // its tables put the window's top 1.20 to 1.27 spans up and its bottom
  // 0.33 to 0.38 spans down. The top is taken at 1.15 spans, so that every
  // target beyond band 0's top raises the error, and the bottom stays at
  // -0.3, already inside every table's bottom. Out of the window:
  //   10 * offset < -3 * delta  or  20 * offset > 23 * delta
  assign window_ok = slope_ok
      && !(offset * 15'sd10 < delta_wide * -15'sd3)
      && !(offset * 15'sd20 > delta_wide * 15'sd23);

endmodule
