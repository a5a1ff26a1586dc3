// -----------------------------------------------------------------------------
// reset_tb.sv -- unknown outputs after reset, with fb stopped and running
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module reset_tb;

  // ==========================================================================
  // Stimulus
  // ==========================================================================
  localparam int  CASES       = 5;
  localparam int  OUTPUT_BITS = 32;
  localparam real REF_HALF    = 10.0;

  logic       clk_ref = 1'b0;
  logic       rst_n   = 1'b1;
  logic       psel    = 1'b0;
  logic       penable = 1'b0;
  logic       pwrite  = 1'b0;
  logic [3:0] paddr   = 4'd0;
  logic [7:0] pwdata  = 8'd0;

  logic [CASES-1:0] fb;
  logic             fb_fast = 1'b0;
  logic             fb_slow = 1'b0;
  logic             fb_ring = 1'b0;

  logic [OUTPUT_BITS-1:0] outputs [CASES];
  logic [OUTPUT_BITS-1:0] unknown [CASES];
  logic [CASES-1:0]       en;
  logic                   checking = 1'b0;
  string                  case_name [CASES];

  initial begin
    case_name[0] = "fb stopped low";
    case_name[1] = "fb stopped high";
    case_name[2] = "fb at 200 MHz";
    case_name[3] = "fb near 50 MHz";
    case_name[4] = "fb from the ring enable";
  end

  always #(REF_HALF) clk_ref = ~clk_ref;
  always #(2.5)      fb_fast = ~fb_fast;
  always #(10.013)   fb_slow = ~fb_slow;
  always #(6.7)      if (en[4] === 1'b1) fb_ring = ~fb_ring;

  assign fb = {fb_ring, fb_slow, fb_fast, 1'b1, 1'b0};

  // ==========================================================================
  // Controllers under test
  // ==========================================================================
  for (genvar c = 0; c < CASES; c++) begin : dut
    logic [7:0] prdata;
    logic       fstart;
    logic [2:0] band;
    logic [3:0] icp;
    logic       park;
    logic [2:0] tap;
    logic [4:0] ndiv;
    logic       sel1;
    logic       sel2;
    logic       sel4;
    logic       lock;

    scuclk_ctrl ctrl (
      .clk_ref, .rst_n, .fb(fb[c]),
      .psel, .penable, .pwrite, .paddr, .pwdata,
      .prdata, .en(en[c]), .fstart, .band, .icp, .park, .tap, .ndiv,
      .sel1, .sel2, .sel4, .lock);

    assign outputs[c] = {prdata, en[c], fstart, band, icp, park, tap, ndiv, sel1, sel2, sel4, lock};
  end

  // ==========================================================================
  // Unknown output bits, looked at every nanosecond
  // ==========================================================================
  initial begin
    $timeformat(-9, 1, " ns", 0);
    for (int c = 0; c < CASES; c++)
      unknown[c] = '0;
  end

  always #1 begin
    logic [OUTPUT_BITS-1:0] value;
    logic                   bit_value;
    if (checking) begin
      for (int c = 0; c < CASES; c++) begin
        value = outputs[c];
        for (int b = 0; b < OUTPUT_BITS; b++) begin
          bit_value = value[b];
          if ((bit_value !== 1'b0 && bit_value !== 1'b1) && !unknown[c][b]) begin
            unknown[c][b] = 1'b1;
            $display("unknown output bit %0d of '%s' at %t", b, case_name[c], $realtime);
          end
        end
      end
    end
  end

  // ==========================================================================
  // Bus
  // ==========================================================================
  task automatic write(input logic [3:0] address, input logic [7:0] data);
    @(negedge clk_ref);
    psel   = 1'b1;
    pwrite = 1'b1;
    paddr  = address;
    pwdata = data;
    @(negedge clk_ref);
    penable = 1'b1;
    @(negedge clk_ref);
    psel    = 1'b0;
    penable = 1'b0;
    pwrite  = 1'b0;
  endtask

  // Every register is read in turn, so prdata shows each of them
  task automatic read_around(input int cycles);
    for (int i = 0; i < cycles; i++) begin
      @(negedge clk_ref);
      psel  = (i % 2 == 0);
      paddr = 4'(i / 2);
    end
    psel = 1'b0;
  endtask

  task automatic pulse_reset(input real low_ns);
    #(3.3);
    rst_n = 1'b0;
    #(low_ns);
    rst_n = 1'b1;
  endtask

  // ==========================================================================
  // Sequence
  // ==========================================================================
  int total;

  initial begin
    #(2.0);
    rst_n = 1'b0;
    #(3.0);
    checking = 1'b1;
    #(97.1);
    rst_n = 1'b1;

    // Enable still 0
    read_around(200);

    // Enable, then the whole sequence to its end
    write(4'd0, 8'h01);
    read_around(2000);

    // Reset while running, enable again
    pulse_reset(57.0);
    read_around(100);
    write(4'd0, 8'h01);
    read_around(1500);

    checking = 1'b0;
    total = 0;
    for (int c = 0; c < CASES; c++)
      for (int b = 0; b < OUTPUT_BITS; b++)
        total += unknown[c][b];
    $display("unknown_outputs = %0d", total);
    $finish;
  end

endmodule
