// -----------------------------------------------------------------------------
// scuclk_ref_watchdog.sv -- reference-loss detector clocked by fb
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module scuclk_ref_watchdog #(
  parameter int WIDTH       = 4,
  parameter int QUIET_LIMIT = 16
) (
  input  logic             fb,
  input  logic             rst_n,       // fb domain
  input  logic [WIDTH-1:0] ref_gray,    // reference domain
  input  logic             ack,         // reference domain
  output logic             lost
);

  logic [WIDTH-1:0] ref_seen;
  logic [WIDTH-1:0] ref_last;
  logic             ack_seen;
  logic [4:0]       quiet;
  logic             moved;

  scuclk_sync #(.WIDTH(WIDTH)) ref_sync (
    .clk (fb),
    .rst_n,
    .d   (ref_gray),
    .q   (ref_seen)
  );

  scuclk_sync #(.WIDTH(1)) ack_sync (
    .clk (fb),
    .rst_n,
    .d   (ack),
    .q   (ack_seen)
  );

  assign moved = (ref_seen != ref_last);

  // The flag stays up until the reference domain has acknowledged it, so the
  // gated lock output cannot rise again before the reference domain clears it.
  always_ff @(posedge fb or negedge rst_n) begin
    if (!rst_n) begin
      ref_last <= '0;
      quiet    <= '0;
      lost     <= 1'b0;
    end else begin
      ref_last <= ref_seen;

      if (moved)
        quiet <= '0;
      else if (quiet != 5'(QUIET_LIMIT))
        quiet <= quiet + 1'b1;

      if (!moved && quiet == 5'(QUIET_LIMIT - 1))
        lost <= 1'b1;
      else if (moved && ack_seen)
        lost <= 1'b0;
    end
  end

endmodule
