// -----------------------------------------------------------------------------
// scuclk_gray_counter.sv -- free-running counter with a registered Gray output
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module scuclk_gray_counter #(
  parameter int WIDTH = 9
) (
  input  logic             clk,
  input  logic             rst_n,
  output logic [WIDTH-1:0] gray
);

  logic [WIDTH-1:0] binary;
  logic [WIDTH-1:0] binary_next;

  assign binary_next = binary + 1'b1;

  // Gray output straight from a flop, so that it may cross clock domains
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      binary <= '0;
      gray   <= '0;
    end else begin
      binary <= binary_next;
      gray   <= binary_next ^ (binary_next >> 1);
    end
  end

endmodule
