// -----------------------------------------------------------------------------
// scuclk_gray_to_binary.sv -- Gray code to binary decoder
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module scuclk_gray_to_binary #(
  parameter int WIDTH = 9
) (
  input  logic [WIDTH-1:0] gray,
  output logic [WIDTH-1:0] binary
);

  for (genvar i = 0; i < WIDTH; i++) begin : decode
    assign binary[i] = ^gray[WIDTH-1:i];
  end

endmodule
