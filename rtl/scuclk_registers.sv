// -----------------------------------------------------------------------------
// scuclk_registers.sv -- register file behind the APB-style port
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module scuclk_registers (
  input  logic       clk,
  input  logic       rst_n,

  input  logic       psel,
  input  logic       penable,
  input  logic       pwrite,
  input  logic [3:0] paddr,
  input  logic [7:0] pwdata,
  output logic [7:0] prdata,

  output logic       start,
  output logic       stop,
  output logic       restart,
  output logic [4:0] ndiv,
  output logic       sel1,
  output logic       sel2,
  output logic       sel4,
  output logic       band_override,
  output logic [2:0] band_setting,
  output logic       icp_override,
  output logic [3:0] icp_setting,

  input  logic       lock,
  input  logic       lock_drop,
  input  logic       band_error,
  input  logic       gain_error,
  input  logic       ref_lost_event,
  input  logic       calibrated,
  input  logic       lock_timeout,
  input  logic [2:0] band,
  input  logic [3:0] code,
  input  logic [7:0] gain
);

  // ==========================================================================
  // Map
  // ==========================================================================
  localparam logic [3:0] CTRL    = 4'd0;
  localparam logic [3:0] NDIV    = 4'd1;
  localparam logic [3:0] POSTDIV = 4'd2;
  localparam logic [3:0] BAND    = 4'd3;
  localparam logic [3:0] GAIN    = 4'd4;
  localparam logic [3:0] ICP     = 4'd5;
  localparam logic [3:0] STATUS  = 4'd6;

  localparam logic [7:0] NDIV_MIN = 8'd10;
  localparam logic [7:0] NDIV_MAX = 8'd20;

  logic       enable;
  logic       write;
  logic       ndiv_valid;
  logic       postdiv_valid;
  logic [1:0] postdiv;
  logic       setting_error;
  logic       lock_lost;
  logic       ref_lost;
  logic [7:0] status;

  assign write         = psel && penable && pwrite;
  assign ndiv_valid    = (pwdata >= NDIV_MIN) && (pwdata <= NDIV_MAX);
  assign postdiv_valid = (pwdata <= 8'd2);

  // ==========================================================================
  // Commands to the sequencer
  // ==========================================================================
  assign start   = write && paddr == CTRL && pwdata[0] && !enable;
  assign stop    = write && paddr == CTRL && !pwdata[0] && enable;
  assign restart = enable && write
                && ((paddr == CTRL && pwdata[0] && pwdata[1])
                 || (paddr == NDIV && ndiv_valid));

  // ==========================================================================
  // Writes
  // ==========================================================================
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      enable        <= 1'b0;
      ndiv          <= 5'd20;
      sel1          <= 1'b1;
      sel2          <= 1'b0;
      sel4          <= 1'b0;
      band_override <= 1'b0;
      band_setting  <= 3'd0;
      icp_override  <= 1'b0;
      icp_setting   <= 4'd0;
      setting_error <= 1'b0;
      lock_lost     <= 1'b0;
      ref_lost      <= 1'b0;
    end else begin
      if (write) begin
        case (paddr)
          CTRL: enable <= pwdata[0];

          NDIV: begin
            setting_error <= !ndiv_valid;
            if (ndiv_valid)
              ndiv <= pwdata[4:0];
          end

          POSTDIV: begin
            setting_error <= !postdiv_valid;
            if (postdiv_valid) begin
              sel1 <= (pwdata[1:0] == 2'd0);
              sel2 <= (pwdata[1:0] == 2'd1);
              sel4 <= (pwdata[1:0] == 2'd2);
            end
          end

          BAND: begin
            band_override <= pwdata[7];
            band_setting  <= pwdata[2:0];
          end

          ICP: begin
            icp_override <= pwdata[7];
            icp_setting  <= pwdata[3:0];
          end

          default: ;
        endcase
      end

      // Sticky flags, cleared by writing 1, set again by a new event
      if (write && paddr == STATUS && pwdata[1])
        lock_lost <= 1'b0;
      if (lock_drop)
        lock_lost <= 1'b1;

      if (write && paddr == STATUS && pwdata[4])
        ref_lost <= 1'b0;
      if (ref_lost_event)
        ref_lost <= 1'b1;
    end
  end

  // Select kept one-hot in flops, so that no decoder glitch reaches the divider
  assign postdiv = {sel4, sel2};

  // ==========================================================================
  // Reads
  // ==========================================================================
  assign status = {lock_timeout, setting_error, calibrated, ref_lost,
                   gain_error, band_error, lock_lost, lock};

  always_comb begin
    prdata = 8'd0;
    if (psel) begin
      case (paddr)
        CTRL:    prdata = {7'd0, enable};
        NDIV:    prdata = {3'd0, ndiv};
        POSTDIV: prdata = {6'd0, postdiv};
        BAND:    prdata = {band_override, 4'd0, band};
        GAIN:    prdata = gain;
        ICP:     prdata = {icp_override, 3'd0, code};
        STATUS:  prdata = status;
        default: prdata = 8'd0;
      endcase
    end
  end

endmodule
