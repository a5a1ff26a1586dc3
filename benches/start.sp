* start -- ring frequency in the first count window after its tail filter opens
* ------------------------------------------------------------------------------
* start.sp -- first count window after the filter bypass opens
* ------------------------------------------------------------------------------
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.option method=trap klu
.save v(ring_p) v(ring_n) v(ib_ring) v(xring.ibf)

* ------------------------------------------------------------------------------
* Setting and timing
* ------------------------------------------------------------------------------
* The ring starts from its operating point with the bypass closed (fstart
* high), as through the controller's idle and start-up states, and gets a
* short kick. Its mean frequency with the bypass closed, from 40 ns to the
* release at 100 ns, is the settled reference. No DC current flows in the
* filter, so ibf then sits where the open filter settles. A run with a
* second ring, its filter open from the start, read the same frequency to
* 1e-5 before the release (tt, schematic). The count window opens 18
* reference cycles (360 ns) after the release and lasts 32 (640 ns).
* Band 7 at vctrl 0.40 V is both the cheapest and the harshest setting. The
* fixed part's share of the tail current, which scales a filter error into a
* frequency error, does not depend on the band and is largest at the low end
* of the control window, and the slowest band needs the fewest time steps.
.param reference=40n release=100n settle=360n window=640n
.csparam reference_open={reference}
.csparam release_time={release}
.csparam window_open={release+settle}
.csparam window_close={release+settle+window}

* ------------------------------------------------------------------------------
* Supplies and static controls
* ------------------------------------------------------------------------------
Vsupply   vdd       0    {vdd}
Vlogic    vdd_logic 0    {vdd}
Vband     band      0    {vdd}

* ------------------------------------------------------------------------------
* Bypass release
* ------------------------------------------------------------------------------
* The source holds the inverse of fstart, with a 100 ps edge through 1 kohm
* into a kit inverter, as from the sequencer's flop.
Vfstart   fstart_n  0    pwl(0 0 {release} 0 {release+0.1n} {vdd})
Rfstart   fstart_n  fstart_in 1k
Xfstart   fstart_in 0    0    vdd_logic vdd_logic fstart sky130_fd_sc_hd__inv_1

* ------------------------------------------------------------------------------
* Ring, its bias, both buffers and their next stages
* ------------------------------------------------------------------------------
* vctrl through R3 and C3 of the loop filter
Vctrl     vctrl_src 0    0.40
Rctrl     vctrl_src vctrl 4k
Cctrl     vctrl     0    0.15p
Xbias     vdd 0 vdd ib_cp ib_amp ib_ring ib_buf bias
XDcp      ib_cp     ib_cp  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDamp     ib_amp    ib_amp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xring     vctrl band band band vdd fstart ring_p ring_n ib_ring vdd 0 ring
Xbuf_fb   ring_p ring_n clk_fb   ib_buf vdd 0 cmos_buffer
Xbuf_out  ring_p ring_n clk_post ib_buf vdd 0 cmos_buffer
Xload_fb  clk_fb    0    0    vdd_logic vdd_logic load_fb   sky130_fd_sc_hd__inv_4
Xload_out clk_post  0    0    vdd_logic vdd_logic load_post sky130_fd_sc_hd__inv_4
Cwfb      clk_fb    0    10f
Cwpost    clk_post  0    10f
Ikick     0 ring_p pwl(0 0 0.1n 0 0.11n 50u 0.15n 50u 0.16n 0)

.control
set num_threads=1
set numdgt=10

* ------------------------------------------------------------------------------
* Period for the time step
* ------------------------------------------------------------------------------
* A short run gives the period once the ring's own start is over, and the
* long run then takes 50 steps a cycle. Vectors stay with their run's plot,
* so the period is handed on as text.
tran 5p 50n 0 40p
let swing = v(ring_p) - v(ring_n)
let probe_first = -1
let probe_last = -1
meas tran probe_first when swing=0 rise=1 td=25n
meas tran probe_last when swing=0 rise=3 td=25n
let probe_found = probe_first gt 25e-9 and probe_last gt probe_first
if probe_found
  let probe_period = (probe_last - probe_first)/2
  let probe_step = probe_period/50
  set period_text = "$&probe_period"
  set step_text = "$&probe_step"
else
  echo "start: fewer than 3 rising crossings from 25 to 50 ns, no window_error_pct"
end

* ------------------------------------------------------------------------------
* Reference, release and count window
* ------------------------------------------------------------------------------
* Each mean runs from the first rising crossing after its opening over as
* many whole cycles as the probe's period leaves inside.
if probe_found
  tran 5p $&window_close 0 $step_text
  let swing = v(ring_p) - v(ring_n)
  let period = $period_text
  let missing = 0

  let reference_cycles = floor(0.98*((release_time - reference_open)/period - 1))
  let reference_rise = reference_cycles + 1
  let reference_first = -1
  let reference_last = -1
  meas tran reference_first when swing=0 rise=1 td=$&reference_open
  meas tran reference_last when swing=0 rise=$&reference_rise td=$&reference_open
  let reference_found = reference_first gt reference_open and reference_last gt reference_first and reference_last lt release_time
  if reference_found
    let f_reference = reference_cycles/(reference_last - reference_first)
  else
    echo "start: no $&reference_rise rising crossings before the release"
    let missing = missing + 1
  end

  let window_cycles = floor(0.98*((window_close - window_open)/period - 1))
  let half_rise = floor(window_cycles/2) + 1
  let last_rise = window_cycles + 1
  let window_first = -1
  let window_middle = -1
  let window_last = -1
  meas tran window_first when swing=0 rise=1 td=$&window_open
  meas tran window_middle when swing=0 rise=$&half_rise td=$&window_open
  meas tran window_last when swing=0 rise=$&last_rise td=$&window_open
  let window_found = window_first gt window_open and window_middle gt window_first and window_last gt window_middle and window_last lt window_close
  if window_found
    let f_window = window_cycles/(window_last - window_first)
    let f_early = (half_rise - 1)/(window_middle - window_first)
    let f_late = (last_rise - half_rise)/(window_last - window_middle)
  else
    echo "start: no $&last_rise rising crossings in the window"
    let missing = missing + 1
  end

* filter nodes just before the release and at the window's opening
  let ibf_release = -1
  let ib_ring_release = -1
  let ibf_open = -1
  let ib_ring_open = -1
  let before_release = release_time - 0.5e-9
  meas tran ibf_release find v(xring.ibf) at=$&before_release
  meas tran ib_ring_release find v(ib_ring) at=$&before_release
  meas tran ibf_open find v(xring.ibf) at=$&window_open
  meas tran ib_ring_open find v(ib_ring) at=$&window_open
  let nodes_found = ibf_release gt 0 and ib_ring_release gt 0 and ibf_open gt 0 and ib_ring_open gt 0
  if not nodes_found
    echo "start: filter nodes not read"
    let missing = missing + 1
  end

  if missing eq 0
    let shift = 100*(f_window - f_reference)/f_reference
    let error = abs(shift)
    let halves = 100*(f_late - f_early)/f_reference
    let f_reference_mhz = f_reference/1e6
    let f_window_mhz = f_window/1e6
    let bypass_uv = 1e6*(ibf_release - ib_ring_release)
    let open_uv = 1e6*(ibf_open - ib_ring_open)
    echo "start: $&reference_cycles and $&window_cycles cycles, time step $step_text s"
    echo "f_reference_mhz = $&f_reference_mhz"
    echo "f_window_mhz = $&f_window_mhz"
    echo "window_halves_pct = $&halves"
    echo "ib_ring_release_v = $&ib_ring_release"
    echo "bypass_drop_uv = $&bypass_uv"
    echo "window_gate_offset_uv = $&open_uv"
    echo "window_shift_pct = $&shift"
    echo "window_error_pct = $&error"
  else
    echo "start: $&missing measures missing, no window_error_pct"
  end
end
.endc
.end
