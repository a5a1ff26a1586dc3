* start -- ring's tail filter at its release and the first count window after it
* ------------------------------------------------------------------------------
* start.sp -- filter release and first count window of the ring
* ------------------------------------------------------------------------------
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.option method=trap klu
.save v(ring_p) v(ring_n) v(ib_ring) v(xring.ibf) v(en)
.csparam vsupply={vdd}

* ------------------------------------------------------------------------------
* Timing
* ------------------------------------------------------------------------------
* The controller closes the filter bypass (fstart high) through its idle
* and start-up states and opens it 100 reference cycles (2.0 us) after
* enable. The band search's first count window opens 18 cycles (360 ns)
* after the release and lasts 32 (640 ns).
* The running ring sets the cost, so the start is split into two runs. The
* first brings the bias up with the ring held off and reads the filtered
* gate at the release. The second starts the running ring from its
* operating point with the bypass closed and opens it at 80 ns.
.param startup=2u enable=10n reference=30n release=80n settle=360n window=640n
.csparam enable_time={enable}
.csparam gate_time={enable+startup}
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
Vring_en  ring_en   0    {vdd}

* ------------------------------------------------------------------------------
* Enable and bypass drives
* ------------------------------------------------------------------------------
* Each source holds the inverse of its line, with 100 ps edges through
* 1 kohm into a kit inverter, as from the sequencer's flops. The sources
* are set for the second run and changed for the first. The enable
* source's DC value is low, so that an operating point alone has the bias
* on and gives the settled state.
Ven       en_n      0    dc 0 pwl(0 0 1n 0)
Ren       en_n      en_in 1k
Xen       en_in     0    0    vdd_logic vdd_logic en sky130_fd_sc_hd__inv_1
Vfstart   fstart_n  0    pwl(0 0 {release} 0 {release+0.1n} {vdd})
Rfstart   fstart_n  fstart_in 1k
Xfstart   fstart_in 0    0    vdd_logic vdd_logic fstart sky130_fd_sc_hd__inv_1

* ------------------------------------------------------------------------------
* Ring, its bias, both buffers and their next stages
* ------------------------------------------------------------------------------
* Band 7 at vctrl 0.40 V is both the cheapest and the harshest setting. The
* fixed part's share of the tail current, which scales a filter error into a
* frequency error, does not depend on the band and is largest at the low end
* of the control window, and the slowest band needs the fewest time steps.
* vctrl comes through R3 and C3 of the loop filter.
Vctrl     vctrl_src 0    0.40
Rctrl     vctrl_src vctrl 4k
Cctrl     vctrl     0    0.15p
Xbias     vdd 0 en ib_cp ib_amp ib_ring ib_buf bias
XDcp      ib_cp     ib_cp  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDamp     ib_amp    ib_amp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xring     vctrl band band band ring_en fstart ring_p ring_n ib_ring vdd 0 ring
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

* ============================================================================
* First run: bias start-up with the bypass closed
* ============================================================================
* The ring's own enable is held low, so that it does not oscillate and the
* run takes long steps. Its pin diode, filter, bypass and fixed-part gate
* still load ib_ring. The fixed part's gate then sits in triode with no
* drain current, which gives ibf more capacitance than in the running
* ring, so its settling here is if anything slower.
* Budget: a gate error dV moves the fixed part's current by gm/Id*dV and
* the ring by about its share of the tail current times that. At 0.40 V
* the share is at most 0.53 and the fixed part's gm/Id at most 7.1 /V
* (schematic operating points at the six corner ends), so
* the 100 uV of row start_gate moves the ring by at most 0.04%. With the
* 0.15% of row start_window the first count stays within 0.2%.
alter Vring_en dc=0
let enable_edge = enable_time + 0.1e-9
alter @ven[pwl] = [ 0 $&vsupply $&enable_time $&vsupply $&enable_edge 0 ]
alter @vfstart[pwl] = [ 0 0 1e-9 0 ]
alter @ikick[pwl] = [ 0 0 1e-9 0 ]

op
let ib_ring_op = v(ib_ring)
let ibf_op = v(xring.ibf)

let gate_stop = gate_time + 10e-9
tran 1n $&gate_stop 0 2n
let en_rise = -1
let ib_ring_gate = -1
let ibf_gate = -1
let en_half = vsupply/2
meas tran en_rise when v(en)=$&en_half rise=1
meas tran ib_ring_gate find v(ib_ring) at=$&gate_time
meas tran ibf_gate find v(xring.ibf) at=$&gate_time
let ib_ring_settled = op1.ib_ring_op
let ibf_settled = op1.ibf_op
let gate_found = en_rise gt enable_time and ib_ring_gate gt 0 and ibf_gate gt 0 and ibf_settled gt 0
if gate_found
  let ib_ring_shift = 1e6*(ib_ring_gate - ib_ring_settled)
  let gate_shift = 1e6*(ibf_gate - ibf_settled)
  let gate_error = abs(gate_shift)
  echo "ib_ring_settled_v = $&ib_ring_settled"
  echo "ib_ring_shift_uv = $&ib_ring_shift"
  echo "gate_shift_uv = $&gate_shift"
  echo "gate_error_uv = $&gate_error"
else
  echo "start: enable edge or filter nodes not read, no gate_error_uv"
end

* ============================================================================
* Second run: release and first count window
* ============================================================================
* The ring starts from its operating point with the bypass closed and gets
* a short kick. Its mean frequency with the bypass closed, from 30 ns to the
* release, is the settled reference: no DC current flows in the filter, so
* ibf then sits where the open filter settles. A run with a second ring,
* its filter open from the start, read the same period to five digits
* before the release (tt, schematic).
alter Vring_en dc=$&vsupply
alter @ven[pwl] = [ 0 0 1e-9 0 ]
let release_edge = release_time + 0.1e-9
alter @vfstart[pwl] = [ 0 0 $&release_time 0 $&release_edge $&vsupply ]
alter @ikick[pwl] = [ 0 0 0.1e-9 0 0.11e-9 50e-6 0.15e-9 50e-6 0.16e-9 0 ]

* ------------------------------------------------------------------------------
* Period for the time step
* ------------------------------------------------------------------------------
* A short run at 25 steps a cycle or more gives the period once the ring's
* own start is over, and the long run then takes 50 steps a cycle. Vectors
* stay with their run's plot, so the period is handed on as text.
tran 5p 40n 0 80p
let swing = v(ring_p) - v(ring_n)
let probe_first = -1
let probe_last = -1
meas tran probe_first when swing=0 rise=1 td=20n
meas tran probe_last when swing=0 rise=3 td=20n
let probe_found = probe_first gt 20e-9 and probe_last gt probe_first
if probe_found
  let probe_period = (probe_last - probe_first)/2
  let probe_step = probe_period/50
  set period_text = "$&probe_period"
  set step_text = "$&probe_step"
else
  echo "start: fewer than 3 rising crossings from 20 to 40 ns, no window_error_pct"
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

* filter nodes, mean over the reference and over the window
  let lag = v(xring.ibf) - v(ib_ring)
  let gate_reference = -1
  let ib_ring_reference = -1
  let lag_reference = -1
  let gate_window = -1
  meas tran gate_reference avg v(xring.ibf) from=$&reference_open to=$&release_time
  meas tran ib_ring_reference avg v(ib_ring) from=$&reference_open to=$&release_time
  meas tran lag_reference avg lag from=$&reference_open to=$&release_time
  meas tran gate_window avg v(xring.ibf) from=$&window_open to=$&window_close
  let nodes_found = gate_reference gt 0 and ib_ring_reference gt 0 and gate_window gt 0 and lag_reference ne -1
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
    let bypass_uv = 1e6*lag_reference
    let offset_uv = 1e6*(gate_window - gate_reference)
    echo "start: $&reference_cycles and $&window_cycles cycles, time step $step_text s"
    echo "ib_ring_v = $&ib_ring_reference"
    echo "bypass_drop_uv = $&bypass_uv"
    echo "window_gate_offset_uv = $&offset_uv"
    echo "f_reference_mhz = $&f_reference_mhz"
    echo "f_window_mhz = $&f_window_mhz"
    echo "window_halves_pct = $&halves"
    echo "window_shift_pct = $&shift"
    echo "window_error_pct = $&error"
  else
    echo "start: $&missing measures missing, no window_error_pct"
  end
end
.endc
.end
