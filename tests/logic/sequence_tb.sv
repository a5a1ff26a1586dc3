// -----------------------------------------------------------------------------
// sequence_tb.sv -- directed controller cases around a behavioural ring
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module sequence_tb;

  // ==========================================================================
  // Reference, bus and controller
  // ==========================================================================
  localparam real REF_HALF = 10.0;

  logic       clk_ref = 1'b0;
  logic       rst_n   = 1'b1;
  logic       fb      = 1'b0;
  logic       psel    = 1'b0;
  logic       penable = 1'b0;
  logic       pwrite  = 1'b0;
  logic [3:0] paddr   = 4'd0;
  logic [7:0] pwdata  = 8'd0;
  logic [7:0] prdata;
  logic       en;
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

  logic       ref_running = 1'b1;

  always begin
    if (ref_running) begin
      #(REF_HALF);
      clk_ref = ~clk_ref;
    end else begin
      #(1.0);
    end
  end

  scuclk_ctrl ctrl (.*);

  // ==========================================================================
  // Behavioural ring and feedback divider
  // ==========================================================================
  // Parked, the ring runs at its band and tap. Released, fb runs at the
  // reference frequency times (1 + fb_offset), as a loop in lock would.
  real  ring_top   = 1500.0;     // MHz, band 0 at the mid tap
  real  ring_slope = 0.6;        // relative change per volt
  real  fb_offset  = 0.0;
  logic fb_stop    = 1'b0;
  logic fb_aligned = 1'b0;       // released fb on the reference edges themselves

  function automatic real tap_volts(input logic [2:0] code);
    case (code)
      3'b100:  return 0.40;
      3'b000:  return 0.55;
      3'b010:  return 1.05;
      3'b110:  return 1.20;
      default: return 0.80;
    endcase
  endfunction

  function automatic real ring_mhz(input logic [2:0] code, input real volts);
    real f;
    f = ring_top / (1.17 ** code) * (1.0 + ring_slope * (volts - 0.80));
    return (f < 1.0) ? 1.0 : f;
  endfunction

  initial begin
    real half;
    forever begin
      if (!en || fb_stop) begin
        fb = 1'b0;
        #(1.0);
      end else if (!park && fb_aligned) begin
        @(clk_ref);
        fb = clk_ref;
      end else begin
        if (park)
          half = ndiv * 1000.0 / (2.0 * ring_mhz(band, tap_volts(tap)));
        else
          half = REF_HALF / (1.0 + fb_offset);
        #(half);
        fb = ~fb;
      end
    end
  end

  // ==========================================================================
  // Bus
  // ==========================================================================
  task automatic write(input logic [3:0] address, input logic [7:0] data);
    @(negedge clk_ref);
    psel    = 1'b1;
    pwrite  = 1'b1;
    paddr   = address;
    pwdata  = data;
    @(negedge clk_ref);
    penable = 1'b1;
    @(negedge clk_ref);
    psel    = 1'b0;
    penable = 1'b0;
    pwrite  = 1'b0;
  endtask

  task automatic read(input logic [3:0] address, output logic [7:0] data);
    @(negedge clk_ref);
    psel  = 1'b1;
    paddr = address;
    @(negedge clk_ref);
    penable = 1'b1;
    #(1.0);
    data = prdata;
    @(negedge clk_ref);
    psel    = 1'b0;
    penable = 1'b0;
  endtask

  // ==========================================================================
  // Checks
  // ==========================================================================
  localparam logic [3:0] CTRL = 0, NDIV = 1, POSTDIV = 2, BAND = 3, GAIN = 4, ICP = 5, STATUS = 6;

  // Sequencer codes, read through the hierarchy
  localparam logic [2:0] SETTLE = 3'd2, SEARCH_2 = 3'd0;

  int    failures = 0;
  int    case_failures;
  string case_name;
  real   enable_time;
  real   lock_time;
  int    lock_rises = 0;
  int    lock_falls = 0;

  always @(posedge lock) begin
    lock_rises++;
    lock_time = $realtime;
  end

  always @(negedge lock)
    lock_falls++;

  // Reference cycles with the filter bypass closed and open
  int bypass_closed = 0;
  int bypass_open   = 0;

  always @(negedge clk_ref)
    if (rst_n === 1'b1) begin
      if (fstart === 1'b1)
        bypass_closed++;
      else
        bypass_open++;
    end

  int invariant_failures = 0;

  always @(negedge clk_ref) begin
    string broken;
    broken = "";
    if (rst_n === 1'b1) begin
      if ({sel1, sel2, sel4} !== 3'b100 && {sel1, sel2, sel4} !== 3'b010 && {sel1, sel2, sel4} !== 3'b001)
        broken = "select not one-hot";
      // Reduction XOR is unknown when any bit is; $isunknown of this
      // concatenation read 1 in Icarus 13 with every bit known.
      else if (tap === 3'b011 || tap === 3'b101 || tap === 3'b111 ||
               (^{prdata, en, fstart, band, icp, park, tap, ndiv, lock}) === 1'bx)
        broken = "unknown output or tap code";
      else if (!en && (!park || tap !== 3'b001))
        broken = "off but not parked at mid";
      else if (!en && !fstart)
        broken = "off with the filter bypass open";
      else if (lock && park)
        broken = "lock while parked";
    end
    if (broken != "") begin
      if (invariant_failures < 5)
        $display("  invariant: %s at %t", broken, $realtime);
      invariant_failures++;
    end
  end

  task automatic expect_true(input logic condition, input string what);
    if (condition !== 1'b1) begin
      case_failures++;
      $display("  %s: %s failed at %t", case_name, what, $realtime);
    end
  endtask

  task automatic begin_case(input string name);
    case_name     = name;
    case_failures = 0;
    ring_top      = 1500.0;
    ring_slope    = 0.6;
    fb_offset     = 0.0;
    fb_stop       = 1'b0;
    fb_aligned    = 1'b0;
    ref_running   = 1'b1;
    #(7.3);
    rst_n = 1'b0;
    #(53.0);
    expect_true(fstart === 1'b1, "filter bypass closed in reset");
    rst_n = 1'b1;
    repeat (5) @(posedge clk_ref);
  endtask

  task automatic end_case;
    failures += (case_failures != 0);
    $display("case %s: %s", case_name, case_failures == 0 ? "pass" : "fail");
  endtask

  task automatic enable_loop;
    write(CTRL, 8'h01);
    enable_time = $realtime - REF_HALF;   // the write edge
  endtask

  // Waits by count of reference cycles, never by wall time
  task automatic wait_lock(input int cycles, output logic locked);
    locked = 1'b0;
    for (int i = 0; i < cycles && !locked; i++) begin
      @(posedge clk_ref);
      locked = lock;
    end
  endtask

  // Reference edges from now to the fall of fstart, read 1 ns after each
  // edge. Reads limit + 1 when it has not fallen by then and 0 when it was
  // not high to begin with.
  task automatic edges_to_bypass_open(input int limit, output int edges);
    edges = 0;
    if (fstart !== 1'b1)
      return;
    while (edges <= limit) begin
      @(posedge clk_ref);
      #(1.0);
      edges++;
      if (fstart !== 1'b1)
        return;
    end
  endtask

  // A gain trim on a ring of the given slope: lock at the code when the GAIN
  // lies in the range, or the gain error with the loop parked at that code.
  task automatic gain_range_case(input string name, input real slope, input logic in_range,
                                 input logic [3:0] code, input int gain_least, input int gain_most);
    logic       locked;
    logic [7:0] value;
    begin_case(name);
    ring_slope = slope;
    enable_loop();
    wait_lock(1500, locked);
    read(GAIN, value);
    $display("  GAIN %0d, code %0d, band %0d", value, icp, band);
    expect_true(value >= 8'(gain_least) && value <= 8'(gain_most),
                $sformatf("GAIN %0d to %0d", gain_least, gain_most));
    expect_true(icp == code, $sformatf("code %0d", code));
    if (in_range) begin
      expect_true(locked, "lock within 30 us");
      expect_status(8'h0c, 8'h00, "no gain or band error");
    end else begin
      expect_true(!locked && park, "parked");
      expect_status(8'h08, 8'h08, "gain error");
    end
    end_case();
  endtask

  task automatic expect_status(input logic [7:0] mask, input logic [7:0] value, input string what);
    logic [7:0] status;
    read(STATUS, status);
    if ((status & mask) !== value) begin
      case_failures++;
      $display("  %s: %s failed, STATUS %b", case_name, what, status);
    end
  endtask

  // ==========================================================================
  // Cases
  // ==========================================================================
  initial begin
    logic       locked;
    logic [7:0] value;
    int         falls;
    int         edges;
    int         closed;
    int         opened;

    $timeformat(-9, 1, " ns", 0);

    // Boot at N = 20. Band 2 has the larger room on this linear ring (16.1
    // against 15.5 counts for band 3), so it is kept.
    begin_case("boot_readback");
    enable_loop();
    wait_lock(1500, locked);
    expect_true(locked, "lock within 30 us");
    $display("  behavioural ring: lock %0.2f us after enable, band %0d, code %0d", (lock_time - enable_time) / 1000.0, band, icp);
    read(GAIN, value);
    $display("  GAIN %0d", value);
    expect_true(band == 3'd2, "band 2");
    expect_true(icp == 4'd8, "code 8");
    expect_true(value >= 8'd82 && value <= 8'd86, "GAIN 82 to 86");
    expect_status(8'hff, 8'h21, "lock and calibrated only");
    end_case();

    // Every N
    for (int n = 10; n <= 20; n++) begin
      begin_case($sformatf("boot_n%0d", n));
      write(NDIV, 8'(n));
      enable_loop();
      wait_lock(1500, locked);
      expect_true(locked, "lock within 30 us");
      $display("  behavioural ring: lock %0.2f us after enable, band %0d, code %0d", (lock_time - enable_time) / 1000.0, band, icp);
      expect_status(8'hfe, 8'h20, "no flag but calibrated");
      end_case();
    end

    // Retarget in lock
    begin_case("retarget");
    enable_loop();
    wait_lock(1500, locked);
    write(NDIV, 8'd15);
    expect_true(!lock, "lock cleared by the write");
    wait_lock(1500, locked);
    expect_true(locked && ndiv == 5'd15, "relock at N = 15");
    expect_status(8'h02, 8'h00, "no lock lost");
    end_case();

    // Refused settings
    begin_case("refused_settings");
    enable_loop();
    wait_lock(1500, locked);
    falls = lock_falls;
    write(NDIV, 8'd9);
    expect_true(ndiv == 5'd20, "N kept at 20 after 9");
    expect_status(8'h40, 8'h40, "setting error after 9");
    write(NDIV, 8'd21);
    expect_true(ndiv == 5'd20, "N kept at 20 after 21");
    write(POSTDIV, 8'd1);
    expect_true(sel2 && !sel1 && !sel4, "divide by 2 selected");
    expect_status(8'h40, 8'h00, "setting error cleared by a valid write");
    write(POSTDIV, 8'd2);
    expect_true(sel4 && !sel1 && !sel2, "divide by 4 selected");
    write(POSTDIV, 8'd3);
    expect_true(sel4 && !sel1 && !sel2, "divide by 4 kept after 3");
    expect_status(8'h40, 8'h40, "setting error after 3");
    write(POSTDIV, 8'd0);
    expect_true(sel1 && !sel2 && !sel4, "divide by 1 selected");
    repeat (200) @(posedge clk_ref);
    expect_true(lock && lock_falls == falls, "lock held through post-divide moves");
    end_case();

    // Recalibrate and disable
    begin_case("recalibrate_disable");
    enable_loop();
    wait_lock(1500, locked);
    write(CTRL, 8'h03);
    expect_true(!lock, "lock cleared by recalibrate");
    read(CTRL, value);
    expect_true(value == 8'h01, "recalibrate reads 0");
    wait_lock(1500, locked);
    expect_true(locked, "relock after recalibrate");
    write(CTRL, 8'h00);
    @(posedge clk_ref);
    #(1.0);
    expect_true(!en && park && tap == 3'b001 && !lock, "off, parked at mid");
    expect_status(8'h02, 8'h00, "no lock lost");
    end_case();

    // Ring too slow for the target: band error, parked, then mended
    begin_case("band_error");
    ring_top = 600.0;
    enable_loop();
    wait_lock(1500, locked);
    expect_true(!locked, "no lock");
    expect_true(en && park && tap == 3'b001, "parked at mid");
    expect_status(8'h2c, 8'h04, "band error alone");
    ring_top = 1500.0;
    write(CTRL, 8'h03);
    wait_lock(1500, locked);
    expect_true(locked, "lock after recalibrate");
    expect_status(8'h0c, 8'h00, "band error cleared");
    end_case();

    // Gain out of range or of wrong sign
    begin_case("gain_error_flat");
    ring_slope = 0.0;
    enable_loop();
    wait_lock(1500, locked);
    expect_true(!locked && park && tap == 3'b001, "parked at mid");
    expect_status(8'h08, 8'h08, "gain error");
    end_case();

    begin_case("gain_error_low");
    ring_slope = 0.2;
    enable_loop();
    wait_lock(1500, locked);
    read(GAIN, value);
    $display("  GAIN %0d, code %0d", value, icp);
    expect_true(!locked && icp == 4'd15, "parked, code 15");
    expect_status(8'h08, 8'h08, "gain error");
    end_case();

    begin_case("gain_error_high");
    ring_slope = 1.5;
    enable_loop();
    wait_lock(1500, locked);
    read(GAIN, value);
    $display("  GAIN %0d, code %0d", value, icp);
    expect_true(!locked && icp == 4'd7, "parked, code 7");
    expect_status(8'h08, 8'h08, "gain error");
    end_case();

    // Ends of the code range (Q = 630, code 7 to 15 covers a GAIN of 41 to
    // 96) and just beyond them. A window's count moves by one with its phase
    // against the reference, so each slope sits about 1.5 counts from the
    // end on its side.
    gain_range_case("gain_range_fast_end", 0.297, 1'b1, 4'd15, 41, 44);
    gain_range_case("gain_beyond_fast_end", 0.276, 1'b0, 4'd15, 37, 40);
    gain_range_case("gain_range_slow_end", 0.672, 1'b1, 4'd7, 93, 96);
    gain_range_case("gain_beyond_slow_end", 0.712, 1'b0, 4'd7, 97, 100);

    begin_case("gain_error_negative");
    ring_slope = -0.6;
    enable_loop();
    wait_lock(1500, locked);
    read(GAIN, value);
    expect_true(!locked && value == 8'd0, "parked, GAIN 0");
    expect_status(8'h08, 8'h08, "gain error");
    end_case();

    // fb stopped reads as no count
    begin_case("fb_stopped");
    fb_stop = 1'b1;
    enable_loop();
    wait_lock(1500, locked);
    expect_true(!locked && park && tap == 3'b001, "parked at mid");
    expect_status(8'h08, 8'h08, "gain error");
    end_case();

    // Reference lost in lock
    begin_case("reference_lost");
    enable_loop();
    wait_lock(1500, locked);
    ref_running = 1'b0;
    #(1000.0);
    expect_true(!lock, "lock low 1 us after the reference stopped");
    #(2000.0);
    ref_running = 1'b1;
    repeat (10) @(posedge clk_ref);
    expect_status(8'h13, 8'h10, "reference lost, no lock and no lock lost");
    wait_lock(1500, locked);
    expect_true(locked, "relock after the reference returned");
    write(STATUS, 8'h10);
    expect_status(8'h10, 8'h00, "reference lost cleared by writing 1");
    end_case();

    // A loop 0.5% off must lose lock
    begin_case("lock_slip");
    enable_loop();
    wait_lock(1500, locked);
    fb_offset = 0.005;
    falls = lock_falls;
    repeat (1000) @(posedge clk_ref);
    expect_true(lock_falls > falls, "lock fell");
    expect_status(8'h02, 8'h02, "lock lost");
    write(STATUS, 8'h02);
    expect_status(8'h02, 8'h00, "lock lost cleared by writing 1");
    end_case();

    // A loop 2% off never locks. The timeout comes 1000 cycles after the
    // release, 1042 cycles after the enable.
    begin_case("lock_timeout");
    fb_offset = 0.02;
    enable_loop();
    repeat (2200) @(posedge clk_ref);
    expect_true(lock_rises == 0 || !lock, "no lock");
    expect_true(park && tap == 3'b001, "parked at mid");
    expect_status(8'h80, 8'h80, "lock timeout");
    end_case();

    // Overrides
    begin_case("override");
    write(NDIV, 8'd14);
    write(BAND, 8'h85);
    write(ICP, 8'h8c);
    enable_loop();
    wait_lock(1500, locked);
    expect_true(locked && band == 3'd5 && icp == 4'd12, "lock at band 5, code 12");
    read(BAND, value);
    expect_true(value == 8'h85, "BAND reads 0x85");
    read(ICP, value);
    expect_true(value == 8'h8c, "ICP reads 0x8c");
    read(GAIN, value);
    expect_true(value > 8'd40, "GAIN measured");
    end_case();

    // Code override: a gain outside the code range raises no error. N = 19
    // puts the target well inside band 3, away from N = 20, where this flat
    // ring's bands barely overlap.
    begin_case("override_code_range");
    ring_slope = 0.2;
    write(NDIV, 8'd19);
    write(ICP, 8'h8c);
    enable_loop();
    wait_lock(1500, locked);
    read(GAIN, value);
    expect_true(locked && icp == 4'd12 && value < 8'd40, "lock at code 12 with a low GAIN");
    expect_status(8'h0c, 8'h00, "no gain or band error");
    end_case();

    // Edges of fb and the reference at the same instants
    begin_case("lock_aligned");
    fb_aligned = 1'b1;
    enable_loop();
    wait_lock(1500, locked);
    expect_true(locked, "lock within 30 us");
    falls = lock_falls;
    repeat (2000) @(posedge clk_ref);
    expect_true(lock && lock_falls == falls, "lock held for 40 us");
    end_case();

    // Reference lost during the band search
    begin_case("reference_lost_search");
    enable_loop();
    repeat (150) @(posedge clk_ref);
    ref_running = 1'b0;
    #(3000.0);
    ref_running = 1'b1;
    wait_lock(1500, locked);
    expect_true(locked, "lock after the reference returned");
    expect_status(8'h12, 8'h10, "reference lost, no lock lost");
    end_case();

    // Filter bypass: closed through the start-up, opened on the first
    // settling of the band search, 100 edges after the enable, and kept open
    // through every later step until the loop is disabled.
    begin_case("filter_bypass");
    expect_true(fstart === 1'b1 && !en, "bypass closed out of reset");
    enable_loop();
    edges_to_bypass_open(400, edges);
    $display("  bypass opened %0d edges after the enable", edges);
    expect_true(edges == 100 && fstart === 1'b0, "bypass opened 100 edges after the enable");
    expect_true(ctrl.sequencer.state == SETTLE && ctrl.sequencer.step == SEARCH_2, "first settling of the band search");
    closed = bypass_closed;
    wait_lock(1500, locked);
    expect_true(locked, "lock after the band search and trim");
    write(CTRL, 8'h03);
    expect_true(!lock, "lock cleared by recalibrate");
    wait_lock(1500, locked);
    expect_true(locked, "relock after recalibrate");
    write(NDIV, 8'd15);
    expect_true(!lock, "lock cleared by the new N");
    wait_lock(1500, locked);
    expect_true(locked, "relock at N = 15");
    ref_running = 1'b0;
    #(3000.0);
    ref_running = 1'b1;
    wait_lock(1500, locked);
    expect_true(locked, "relock after the reference returned");
    expect_status(8'h10, 8'h10, "reference lost");
    $display("  bypass closed for %0d reference cycles between the first settling and the disable", bypass_closed - closed);
    expect_true(bypass_closed == closed, "bypass open from the first settling to the disable");
    write(CTRL, 8'h00);
    #(1.0);
    expect_true(fstart === 1'b1 && !en, "bypass closed by the disable");
    closed = bypass_closed;
    opened = bypass_open;
    repeat (50) @(posedge clk_ref);
    #(REF_HALF + 1.0);
    expect_true(bypass_closed - closed == 50 && bypass_open == opened, "bypass closed while off");
    enable_loop();
    edges_to_bypass_open(400, edges);
    expect_true(edges == 100, "bypass opened 100 edges after the second enable");
    end_case();

    // Reference lost 40 edges into the start-up. The loss flag reaches the
    // sequencer through two flip-flops, so the start-up restarts two edges
    // after the reference's first edge back, runs its whole 100 cycles, and
    // the bypass opens 102 edges after that first edge.
    begin_case("reference_lost_startup");
    enable_loop();
    opened = bypass_open;
    repeat (40) @(posedge clk_ref);
    ref_running = 1'b0;
    #(3000.0);
    ref_running = 1'b1;
    expect_true(bypass_open == opened && fstart === 1'b1, "bypass closed up to the loss");
    @(posedge clk_ref);
    #(1.0);
    expect_true(fstart === 1'b1, "bypass closed on the first edge back");
    edges_to_bypass_open(400, edges);
    $display("  bypass opened %0d edges after the reference's first edge back", edges);
    expect_true(edges == 102, "bypass opened 102 edges after the first edge back");
    expect_true(ctrl.sequencer.state == SETTLE && ctrl.sequencer.step == SEARCH_2, "first settling of the band search");
    wait_lock(1500, locked);
    expect_true(locked, "lock after the start-up");
    expect_status(8'h12, 8'h10, "reference lost, no lock lost");
    end_case();

    // Enable toggled off and on within the start-up: the start-up begins
    // again at the second write, with the bypass closed throughout.
    begin_case("enable_toggle");
    enable_loop();
    opened = bypass_open;
    repeat (30) @(posedge clk_ref);
    write(CTRL, 8'h00);
    expect_true(fstart === 1'b1 && !en, "bypass closed while off");
    repeat (5) @(posedge clk_ref);
    enable_loop();
    expect_true(bypass_open == opened, "bypass closed through the toggle");
    edges_to_bypass_open(400, edges);
    $display("  bypass opened %0d edges after the second enable", edges);
    expect_true(edges == 100, "bypass opened 100 edges after the second enable");
    wait_lock(1500, locked);
    expect_true(locked, "lock after the toggle");
    end_case();

    // Writes of every kind at random moments, then a clean start
    begin_case("random_writes");
    begin
      int seed;
      int address;
      seed = 7;
      for (int i = 0; i < 300; i++) begin
        repeat ($urandom(seed) % 40) @(posedge clk_ref);
        address = $urandom(seed) % 8;
        write(4'(address), 8'($urandom(seed)));
        seed = seed + 1;
      end
    end
    write(CTRL, 8'h00);
    write(NDIV, 8'd20);
    write(POSTDIV, 8'd0);
    write(BAND, 8'h00);
    write(ICP, 8'h00);
    write(STATUS, 8'hff);
    enable_loop();
    wait_lock(1500, locked);
    expect_true(locked, "lock after the random writes");
    end_case();

    expect_true(invariant_failures == 0, "invariants on every edge");
    if (invariant_failures != 0)
      failures++;

    $display("directed_failures = %0d", failures);
    $finish;
  end

endmodule
