// -----------------------------------------------------------------------------
// scuclk_ctrl.sv -- clock generator controller, top level
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module scuclk_ctrl (
  input  logic       clk_ref,
  input  logic       rst_n,
  input  logic       fb,
  input  logic       psel,
  input  logic       penable,
  input  logic       pwrite,
  input  logic [3:0] paddr,
  input  logic [7:0] pwdata,
  output logic [7:0] prdata,
  output logic       en,
  output logic       fstart,
  output logic [2:0] band,
  output logic [3:0] icp,
  output logic       park,
  output logic [2:0] tap,
  output logic [4:0] ndiv,
  output logic       sel1,
  output logic       sel2,
  output logic       sel4,
  output logic       lock
);

  logic       ref_rst_n;
  logic       fb_rst_n;

  logic [8:0] fb_gray;
  logic [8:0] fb_gray_seen;
  logic [8:0] fb_count;
  logic [3:0] ref_gray;
  logic       ref_lost_fb;
  logic       ref_lost;
  logic       ref_lost_ack;
  logic       ref_lost_event;

  logic       start;
  logic       stop;
  logic       restart;
  logic       band_override;
  logic [2:0] band_setting;
  logic       icp_override;
  logic [3:0] icp_setting;

  logic       run;
  logic       band_error;
  logic       gain_error;
  logic       lock_timeout;
  logic [7:0] gain;
  logic       lock_held;
  logic       lock_drop;
  logic       lock_timeout_hit;

  // ==========================================================================
  // Resets
  // ==========================================================================
  // The fb domain stays in reset while the ring is off, so its flops are
  // never unknown without a clock.
  scuclk_reset_sync ref_reset (
    .clk        (clk_ref),
    .rst_n,
    .rst_sync_n (ref_rst_n)
  );

  scuclk_reset_sync fb_reset (
    .clk        (fb),
    .rst_n,
    .rst_sync_n (fb_rst_n)
  );

  // ==========================================================================
  // fb cycle count, sampled in the reference domain
  // ==========================================================================
  scuclk_gray_counter #(.WIDTH(9)) fb_counter (
    .clk   (fb),
    .rst_n (fb_rst_n),
    .gray  (fb_gray)
  );

  scuclk_sync #(.WIDTH(9)) fb_count_sync (
    .clk   (clk_ref),
    .rst_n (ref_rst_n),
    .d     (fb_gray),
    .q     (fb_gray_seen)
  );

  scuclk_gray_to_binary #(.WIDTH(9)) fb_count_decode (
    .gray   (fb_gray_seen),
    .binary (fb_count)
  );

  // ==========================================================================
  // Reference watchdog in the fb domain
  // ==========================================================================
  scuclk_gray_counter #(.WIDTH(4)) ref_counter (
    .clk   (clk_ref),
    .rst_n (ref_rst_n),
    .gray  (ref_gray)
  );

  scuclk_ref_watchdog watchdog (
    .fb,
    .rst_n    (fb_rst_n),
    .ref_gray,
    .ack      (ref_lost_ack),
    .lost     (ref_lost_fb)
  );

  scuclk_sync #(.WIDTH(1)) ref_lost_sync (
    .clk   (clk_ref),
    .rst_n (ref_rst_n),
    .d     (ref_lost_fb),
    .q     (ref_lost)
  );

  // ==========================================================================
  // Registers, sequencer and lock detector
  // ==========================================================================
  scuclk_registers registers (
    .clk            (clk_ref),
    .rst_n          (ref_rst_n),
    .psel,
    .penable,
    .pwrite,
    .paddr,
    .pwdata,
    .prdata,
    .start,
    .stop,
    .restart,
    .ndiv,
    .sel1,
    .sel2,
    .sel4,
    .band_override,
    .band_setting,
    .icp_override,
    .icp_setting,
    .lock           (lock_held && !ref_lost),
    .lock_drop,
    .band_error,
    .gain_error,
    .ref_lost_event,
    .calibrated     (run),
    .lock_timeout,
    .band,
    .code           (icp),
    .gain
  );

  scuclk_sequencer sequencer (
    .clk              (clk_ref),
    .rst_n            (ref_rst_n),
    .start,
    .stop,
    .restart,
    .band_override,
    .band_setting,
    .icp_override,
    .icp_setting,
    .count            (fb_count),
    .ref_lost,
    .lock_timeout_hit,
    .en,
    .fstart,
    .park,
    .tap,
    .band,
    .code             (icp),
    .gain,
    .run,
    .band_error,
    .gain_error,
    .lock_timeout,
    .ref_lost_event,
    .ref_lost_ack
  );

  scuclk_lock_detector lock_detector (
    .clk      (clk_ref),
    .rst_n    (ref_rst_n),
    .run,
    .cancel   (start || stop || restart),
    .ref_lost,
    .count    (fb_count),
    .lock     (lock_held),
    .drop     (lock_drop),
    .timeout  (lock_timeout_hit)
  );

  // Gated in the fb domain, so that lock falls while the reference is stopped
  assign lock = lock_held && !ref_lost_fb;

endmodule
