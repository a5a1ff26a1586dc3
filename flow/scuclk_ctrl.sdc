# ------------------------------------------------------------------------------
# scuclk_ctrl.sdc -- clocks, ports and crossings of the controller
# ------------------------------------------------------------------------------
current_design scuclk_ctrl

# ============================================================================
# Clocks
# ============================================================================
# fb is timed at the fastest ring over the smallest N: 2188 MHz at ff, -40 C
# on the extracted ring, over 10, rounded up to 222 MHz.
set ref_period 20.0
set fb_period  4.5

create_clock -name clk_ref -period $ref_period [get_ports clk_ref]
create_clock -name fb      -period $fb_period  [get_ports fb]
set_clock_uncertainty 0.10 [all_clocks]

# 5% derate on cells and nets, early and late
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ============================================================================
# Ports
# ============================================================================
set bus_inputs [get_ports {psel penable pwrite paddr[*] pwdata[*]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
set_load 0.010 [all_outputs]

set_input_delay  -clock clk_ref -max 4.0 $bus_inputs
set_input_delay  -clock clk_ref -min 0.5 $bus_inputs
set status_output [get_ports lock]
set block_outputs [get_ports {prdata[*] en fstart band[*] icp[*] park tap[*] ndiv[*] sel1 sel2 sel4}]
set_output_delay -clock clk_ref -max 4.0 $block_outputs
set_output_delay -clock clk_ref -max 1.0 $status_output
set_output_delay -clock clk_ref -min 0.0 [all_outputs]

# ============================================================================
# Crossings
# ============================================================================
# Each crossing lands on the first flop of a two-flop synchroniser: Gray
# counts both ways, the reference-loss flag and its acknowledge. The data is
# bounded by the faster clock's period so that a Gray count's bits arrive
# within one fb cycle of each other; hold is not checked across.
set fb_first  [get_pins {watchdog.ref_sync.first*/D watchdog.ack_sync.first*/D}]
set ref_first [get_pins {fb_count_sync.first*/D ref_lost_sync.first*/D}]
set_max_delay -ignore_clock_latency $fb_period -from [get_clocks clk_ref] -to $fb_first
set_max_delay -ignore_clock_latency $fb_period -from [get_clocks fb] -to $ref_first
set_false_path -hold -from [get_clocks clk_ref] -to $fb_first
set_false_path -hold -from [get_clocks fb] -to $ref_first

# rst_n is asynchronous: it clears both reset synchronisers at once and is
# released through their two flops, so its bound is one fb period.
set_input_delay -clock clk_ref 0.0 [get_ports rst_n]
set_max_delay -ignore_clock_latency $fb_period -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# lock is the reference-domain flag gated by the fb-domain loss flag, so it
# changes on either clock and is read through the user's own synchroniser,
# which is why its output delay is short. Its fb part gets the same bound as
# the crossings above.
set_max_delay -ignore_clock_latency $fb_period -from [get_clocks fb] -to [get_ports lock]
set_false_path -hold -from [get_clocks fb] -to [get_ports lock]
