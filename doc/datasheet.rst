================================
scuclk clock generator datasheet
================================

1. Description
==============

scuclk is an integer-N charge-pump PLL for SKY130 at 1.8 V. It multiplies a
50 MHz reference by N = 10 to 20 to 500 to 1000 MHz, and a post-divider of 1,
2 or 4 extends the output down to 125 MHz. The oscillator is a three-stage
differential ring whose frequency is set coarsely by a 3-bit band bank and
finely by the control voltage. The supply is 1.71 to 1.89 V and the junction
temperature -40 to 125 °C.

The loop gain is set by ratios. The pump's unit current is 7/36 of the supply
across a res_high_po resistor, so Icp·R1 follows VDD whatever the process and
temperature. The gain trim parks the control voltage at taps of a res_high_po
ladder across the same supply and counts feedback cycles at each, so the count
difference is proportional to KVCO·VDD/N, and a pump code set from it cancels
VDD, KVCO and N. A SystemVerilog controller clocked from the reference powers
the loop up, picks the band, trims the pump code and reports lock (section 7).

2. Ports
========

The ports of the analog top level ``scuclk`` (``spice/scuclk.spice``) are
listed below. Control inputs are CMOS levels driven by the controller.

.. list-table::
   :header-rows: 1
   :widths: 18 8 60

   * - Port
     - Dir
     - Function
   * - ref
     - in
     - 50 MHz reference, received by the detector's input stage. Its edges
       must take at most 1 ns (0 to 100%) from a source of at most 1 kΩ. The
       pump bench drives ref so, and the loop bench, which gives
       static_phase_error, with 250 ps edges through 200 Ω. The receiver's
       rising trip point lies below half supply, so a slower edge moves fb
       ahead of ref at the pins by a share of the edge, most at ff and cold,
       and can fail static_phase_error there. No bench of the project drives
       slower edges.
   * - clk_out
     - out
     - output clock, drives four sky130_fd_sc_hd__clkbuf_16 and 50 fF
   * - en
     - in
     - enables the bias, and through it the whole loop
   * - fstart
     - in
     - high shorts the resistor of the ring's fixed-part gate filter, so the
       filter settles with the bias; low in operation
   * - band2..band0
     - in
     - oscillator band, 0 fastest, 7 slowest
   * - icp3..icp0
     - in
     - pump code, Icp = code × Iunit
   * - park
     - in
     - steers the pump to its dummy node and holds the filter at a tap
   * - tap2..tap0
     - in
     - park tap: 000 low, 001 mid, 010 high, 100 bottom, 110 top (011 gives
       mid, 101 bottom and 111 top)
   * - n4..n0
     - in
     - feedback divide ratio N, 8 to 31 (10 to 20 in use)
   * - sel1, sel2, sel4
     - in
     - one-hot post-divide select
   * - vdd, vss
     - supply
     - 1.8 V supply and ground

The controller ``scuclk_ctrl`` (``rtl/scuclk_ctrl.sv``) has the ports below.
Its outputs en, fstart, band, icp, park, tap, ndiv and sel drive the analog
ports of the same names.

.. list-table::
   :header-rows: 1
   :widths: 18 8 60

   * - Port
     - Dir
     - Function
   * - clk_ref
     - in
     - 50 MHz reference, the controller's clock
   * - rst_n
     - in
     - asynchronous reset, active low
   * - fb
     - in
     - feedback divider output, second clock domain
   * - psel, penable, pwrite, paddr[3:0], pwdata[7:0]
     - in
     - APB-style register port
   * - prdata[7:0]
     - out
     - register read data
   * - en, band[2:0], icp[3:0], park, tap[2:0], ndiv[4:0], sel1, sel2, sel4
     - out
     - loop controls
   * - fstart
     - out
     - ring filter bypass, from a flip-flop, 1 in reset: high in idle and
       start-up, low from the first settling of the band search through
       search, trim, tracking, reference waits and restarts, until the loop is
       disabled
   * - lock
     - out
     - lock flag (STATUS bit 0), gated by the fb-domain reference-loss flag,
       so it is asynchronous to clk_ref and must be synchronised by its user

3. Blocks
=========

Each analog block is one hand-written subcircuit in ``spice/``. Their contents
are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 18 70

   * - Block
     - Content
   * - bias
     - Beta multiplier on an 8.8 kΩ res_high_po, start-up, power-down clamps,
       NMOS sinks for the pump, its amplifiers, the ring and the buffers. Drawn
       (section 9).
   * - pfd
     - Input inverter pair on each input (the reference receiver), NAND set
       gates with arming latches, NAND output latches, reset through NAND,
       res_high_po and inverters.
   * - charge_pump
     - 36-cell res_high_po ladder across vdd (Iunit fraction 7/36, park taps
       8/36, 11/36, 16/36, 21/36 and 24/36), amplifier forcing the fraction across Rref, binary up
       and down sources steered between cp_out and a dummy node, replica
       amplifier setting the down sinks, two-stage dummy buffer that doubles as
       the park driver (40 boost units and a 200 µA sink while parked, its
       amplifier at four times its current) with a transmission gate to c1_top.
   * - loop_filter
     - R1 9.8 kΩ, C1 56 pF, C2 0.4 pF, R3 4 kΩ, C3 0.12 pF in res_high_po and
       cap_mim_m3_1, with 15 fF of estimated wiring on cp_out and vctrl.
   * - ring
     - Three stages of a low-threshold NMOS pair (16/0.15 µm) with
       low-threshold PMOS diode and cross-coupled loads, on 96/0.5 µm tails.
       The tail is a fixed 80 µA from ib_ring, whose mirror gate is
       filtered by 400 kΩ of res_xhigh_po and 2.5 pF to vdd with an LVT
       NMOS bypass on fstart, plus a native source follower
       with 7.9 kΩ of res_high_po degeneration, mirrored into the tails by a
       stack of two 125/0.5 µm devices at 1/1.72 of a tail, whose drain is
       held at the tails' own voltage by a replica load. Seven MIM units of
       36.6 to 74.2 fF (ratio 1.125, 4 µm wide) on each of the six nodes, each
       with its own switch, decoded from the band code by kit logic cells.
       Drawn (section 9).
   * - cmos_buffer
     - NMOS pair on a 140 µA tail, push-pull output, two inverters. Placed twice.
       Drawn (section 9).
   * - feedback_divider
     - Four divide-by-2/3 cells with range extension, N = 8 to 31. Cells 0
       and 1 are TSPC, with the first-stage pull-down of each modulus
       flip-flop at L 0.5 µm. Cells 2 and 3 are static kit flip-flops and
       gates.
   * - post_divider
     - TSPC divide by 2 and a Johnson divide by 4, one synchroniser and enable
       flip-flop a path on a strobe of its own clock, break-before-make
       enables, NAND merge and output driver.

4. Loop parameters
==================

The loop is designed for a crossover near 2.8 MHz at every N after the trim.
Its parameters are listed below. The measured values come from the block runs
of bench model in the CI run of section 8 (transistors, tt, with ss and ff
where given).

.. list-table::
   :header-rows: 1
   :widths: 30 20 40

   * - Parameter
     - Value
     - Note
   * - Reference
     - 50 MHz
     -
   * - Control window
     - 0.40 to 1.20 V
     -
   * - Park taps
     - 0.400, 0.550, 0.800, 1.050, 1.200 V
     - 0.380 to 1.140 V at ss, 0.420 to 1.260 V at ff
   * - Icp at code 10
     - 71.3 / 71.5 µA up / down
     - 57.1 µA at ss, 89.1 µA at ff
   * - Trim
     - code = round(630/Δcount), 7 to 15
     - Δcount over 256 reference cycles between the low and high taps
   * - Filter, fitted
     - R1 9.83 kΩ, C1 56.0 pF, C2 0.40 pF, R3 4.00 kΩ, C3 0.18 pF
     - with the pump's output and the ring's input as loads
   * - Filter zero
     - 289 kHz
     - R1·C1
   * - Detector reset
     - 305 ps
     - 383 ps at ss, 240 ps at ff
   * - Divider delay
     - 538 ps
     - 642 ps at ss, 452 ps at ff, on the extracted ring and buffers

5. Characteristics
==================

Every figure below says whether it comes from transistors or from the model.
The ring, the bias block and the CMOS buffers are drawn (section 9), and every
bench simulates them as extracted layout (capacitance only). The detector,
pump, filter and both dividers are schematic netlists with junction areas and
estimated wire loads. ngspice's devices are silent in transient, so no
transient below shows random jitter, and the jitter of section 5.5 is an
estimate.

5.1 Specification rows
----------------------

The rows of the specification, as judged by ``signoff run signoff/scuclk.toml``
at tt (1.80 V, 25 °C), ss (1.71 V, 125 °C, high passives) and ff (1.89 V,
-40 °C, low passives), are listed below. Where a row is taken at both
temperature ends, the worse of the two is given. The source of each figure is
named in the last column.

.. list-table::
   :header-rows: 1
   :widths: 24 10 11 11 11 20

   * - Row
     - Limit
     - tt
     - ss
     - ff
     - Source
   * - tuning_low
     - ≤ 500 MHz
     - 300.3
     - 210.5
     - 454.1
     - transistors (extracted ring, bias, buffers), bench osc (worse of -40 and 125 °C)
   * - tuning_high
     - ≥ 1000 MHz
     - 1549.8
     - 1252.5
     - 1975.9
     - transistors (extracted ring, bias, buffers), bench osc (worse of -40 and 125 °C)
   * - band_overlap
     - ≥ 10 %
     - 44.45
     - 43.58
     - 45.68
     - transistors (extracted ring, bias, buffers), bench osc (worse of -40 and 125 °C)
   * - bandwidth_low
     - ≥ 2.0 MHz
     - 2.52
     - 2.57
     - 2.52
     - model fitted to transistor block runs (extracted ring, detector, pump, filter), bench model
   * - bandwidth_high
     - ≤ 4.0 MHz
     - 3.16
     - 3.40
     - 3.07
     - model fitted to transistor block runs (extracted ring, detector, pump, filter), bench model
   * - phase_margin
     - ≥ 55 deg
     - 61.34
     - 57.57
     - 63.25
     - model fitted to transistor block runs (extracted ring, detector, pump, filter), bench model
   * - jitter
     - ≤ 15 ps
     - 13.23
     - 11.23
     - 13.74
     - model, estimate from the impulse sensitivity function and .noise (extracted ring, detector, pump, filter), bench model
   * - lock_time
     - ≤ 30 us
     - 24.04
     - 24.04
     - 26.60
     - model, bench model
   * - lock_hold
     - ≤ 0
     - 0
     - 0
     - 0
     - model, bench model
   * - ripple_jitter
     - ≤ 25 ps
     - 123.3
     - 155.7
     - 120.7
     - model, bench model (stretch)
   * - lock_typical
     - ≤ 200 ps
     - 61.07
     - —
     - —
     - settling run (extracted detector, pump, filter, bias; XSPICE ring and dividers), bench loop
   * - lock
     - ≤ 200 ps
     - 61.07
     - 63.37
     - 74.07
     - settling run, bench loop
   * - reference_spur
     - ≤ -32 dBc
     - -40.69
     - -43.84
     - -38.39
     - settling run, bench loop
   * - static_phase_error
     - ≤ 120 ps
     - 34.34
     - 3.30
     - 5.34
     - settling run, bench loop
   * - power
     - ≤ 14 mW
     - 5.92
     - —
     - —
     - ten cycles of the whole loop on transistors (extracted ring, bias, buffers, detector, pump, filter; schematic dividers), bench loop
   * - model_agreement
     - ≤ 20 %
     - 14.69
     - 9.23
     - 18.20
     - settling run against model, bench loop
   * - static_phase_error_mismatch
     - ≤ 120 ps
     - 50.27
     - —
     - —
     - transistors (extracted detector, pump, filter, bias), bench pump (worst of 30 samples)
   * - divider_range
     - ≤ 0
     - 0
     - 0
     - 0
     - transistors (dividers and buffers on a clock replayed from the extracted ring alone), bench divider (both temperature ends)
   * - no_runt
     - ≥ 0.8
     - 0.932
     - 0.897
     - 0.963
     - transistors (post-divider and buffer on a 1 GHz clock replayed from the extracted ring alone), bench postdiv
   * - logic_bench
     - ≤ 0
     - 0
     - —
     - —
     - RTL, bench logic
   * - logic_reset
     - ≤ 0
     - 0
     - —
     - —
     - RTL, bench logic
   * - park_settle
     - ≤ 2 mV
     - 0.440
     - 0.486
     - 0.452
     - transistors (extracted pump, filter, bias), bench park
   * - start_gate
     - ≤ 100 µV
     - 0.017
     - 2.987
     - 0.491
     - transistors (extracted ring, bias, buffers), bench start (worse of -40 and 125 °C)
   * - start_window
     - ≤ 0.15 %
     - 0.0148
     - 0.0188
     - 0.0114
     - transistors (extracted ring, bias, buffers), bench start (worse of -40 and 125 °C)
   * - route_violations
     - ≤ 0
     - 0
     - —
     - —
     - routed controller (OpenROAD flow, slow and fast Liberty), bench flow
   * - slack_slow
     - ≥ 0 ns
     - 0.184
     - —
     - —
     - routed controller, ss_100C_1v60 with 5% derate, bench flow
   * - slack_fast
     - ≥ 0 ns
     - 0.097
     - —
     - —
     - routed controller, ff_n40C_1v95 with 5% derate, bench flow

The run that made these figures is named in section 8. Every row is met at
tt, ss and ff. ripple_jitter is a stretch row, printed and gating nothing.

5.2 Closed loop
---------------

The whole loop on transistors takes 28 to 40 minutes wall and 35 to 51
CPU-minutes a corner on the extracted ring, and more under a CI run's load.
The bench ``loop`` (program ``scuclk_loop``) therefore runs the two runs that
the specification allows in its place, at 1 GHz, N = 20, post-divide 1, and
each figure names its run.

Both start from one preset at the controller's lock point. The band is the
one that the controller keeps for N = 20 (section 6), chosen by the same rule
from runs of the ring alone on its own bias, each started and judged as a
point of the oscillator bench: three at the mid tap for the successive
approximation, then the faster candidate at the bottom tap and the slower at
the top tap for the rooms. The bench prints the counts and rooms it used.
Two 62 ns runs of the whole closed-loop deck with the pump code held at
zero (held runs), 30 mV apart and started from the DC operating point of bias,
pump, filter, ring and buffers, give the output frequency at two control
voltages. Their frequency is taken from 20 ns on, and they are refused until it
has settled. The open band units' plates float, so each is preset moved by
the same step as its output's start push, which keeps its operating-point
charge (failure 12.9). Two that bracket
the target with their dividers on the same ring edge give the preset control
voltage and its feedback edges by interpolation, and otherwise a secant adds a
run.

The ten-cycle run is the whole loop on transistors from the preset, with the
reference on the preset's feedback edges. The dividers start from zero, so fb
rises once before the ring has run a cycle, and the first count is partial. A
feedback edge is used only with two or more ring edges before it, so the
reference starts on the end of that partial count, where the dividers stand at
their terminal count, as cycle 1, and cycle 0 has no reference edge. At ss,
-40 °C and 1.71 V a reference placed on the power-up edge had left the loop
673 ps off before release (design review V7). The pump code is written to 10
through kit buffers before cycle 2, once a whole edge pair has cleared the
detector's power-up state. The reference then leads by 400 ps for cycles 3 to
5 and lags by 400 ps for cycles 6 to 8. The run fails unless it starts within
100 ps of lock, every reference cycle holds exactly 20 output cycles, and C1
charges while the reference leads and discharges while it lags. The row power
is the mean supply power over its cycles 2 to 10. The run ends 2 ns after the
last reference edge, so a feedback edge more than 1 ns late there leaves an
interval out and fails the count.

The settling run has the detector, pump, filter, bias and code buffers on
transistors, and an XSPICE oscillator (d_osc) and dividers (d_fdiv) fitted at
the corner. The oscillator takes its tuning from the held runs' output
frequencies, the feedback divider its delay (ring crossing to fb) from the
same held runs, and
the ring's control input its capacitance from an .ac run of the ring (0.04 pF).
Its time step is held to 100 ps, and the oscillator's events add a time point
at every ring edge. A short run with the code held at zero gives its feedback edges, on which the
reference is placed. The pump code is written before cycle 3, and a 1 ns step
comes on cycle 35 of 68. The run fails when the error before release exceeds
100 ps, or when the error over the five cycles before the step drifts by more
than 1 ps a cycle, because the loop's R1·C1 doublet (0.6 to 0.75 µs) still
moves it by about 1 ps a cycle at cycle 15 at ss. The static phase error is the
mean over those five cycles, without mismatch. Lock error and spur are taken
over the last 20 cycles, the spur from the XSPICE oscillator's edges, so it
holds the ripple on the control voltage and not the ring's own supply
coupling. The model is run from its own lock point with parameters measured at
the same corner and the same step on the same cycle. Each response is taken
from its own mean error over the five cycles before the step, and the largest
difference between the two is given as a share of the step.

The checks of both runs in the CI run of section 8 are listed below.

.. list-table::
   :header-rows: 1
   :widths: 46 14 14 14

   * - Figure
     - tt
     - ss
     - ff
   * - preset band, control voltage
     - 2, 0.889 V
     - 0, 0.601 V
     - 3, 0.637 V
   * - model bench's controller, N = 20
     - 2, 0.873 V
     - 0, 0.586 V
     - 3, 0.626 V
   * - ten cycles: error at release (limit 100 ps)
     - 5.9 ps
     - 2.2 ps
     - 2.1 ps
   * - ten cycles: ring cycles a reference cycle
     - 20 to 20
     - 20 to 20
     - 20 to 20
   * - ten cycles: C1 while the reference leads, lags
     - +0.64, -1.07 mV
     - +0.52, -1.06 mV
     - +0.81, -1.65 mV
   * - settling run: error before release (limit 100 ps)
     - 6.3 ps
     - 1.4 ps
     - 2.7 ps
   * - settling run: drift before the step (limit 1 ps a cycle)
     - +0.10 ps
     - +0.01 ps
     - +0.01 ps

The bench's band is the model bench's controller's at every corner. Its
control voltage lies 11 to 16 mV above the model's lock point. The held
runs, which set it, ran 0.1 to 0.3% below the ring alone at the same control
voltage in the runs of failure 12.9, and the rest of the difference was not
traced.

The settling run's error before release at tt fell from 36.9 to 2.5 ps when
its detector was started idle (failure 13.7).

``make loop-whole`` runs the whole loop on transistors for 53 cycles instead
(release on cycle 6, step on cycle 20), with the same judging. It is a
recorded run outside CI. Its last runs, at tt and ss on the extracted ring,
bias and buffers (single-bench runs of commit a197920, before the drift check),
gave a lock error of 57.7 and 54.1 ps, a static phase error of 21.0 and
46.3 ps, a spur of -42.7 and -55.2 dBc, 5.90 and 5.54 mW and a model agreement
of 13.5 and 14.6%. They took 40 and 28 minutes wall and 51 and 35 CPU-minutes
beside other workers' runs. It was not run at ff.

``make sweep`` runs the preset search and the ten transistor cycles of the
bench at every N from 10 to 20 and every post-divide (``scuclk_loop cycles N
P``), with the pump at its 1 GHz code of 10. Each run must count N ring
cycles in every reference cycle at the divider's clock, give N × 8 / P output
edges over the eight judged cycles (N / P in each where P divides N), and
correct with the right sign. At tt all 33 runs passed (commit ffbd79d,
extracted ring, bias and buffers, 1969 s wall and 8882 CPU-seconds, four runs
at a time). The power over the ten cycles is listed below for post-divide 1,
2 and 4, and the C1 moves while the reference leads and lags were +0.87 to
+0.97 mV and -1.43 to -1.52 mV at every setting. The sweep was not run at ss
or ff.

.. list-table::
   :header-rows: 1
   :widths: 10 10 10 10 10 10 10 10 10 10 10 10

   * - N
     - 10
     - 11
     - 12
     - 13
     - 14
     - 15
     - 16
     - 17
     - 18
     - 19
     - 20
   * - band
     - 5
     - 5
     - 4
     - 4
     - 4
     - 3
     - 3
     - 3
     - 2
     - 2
     - 2
   * - P = 1, mW
     - 4.93
     - 5.38
     - 5.00
     - 5.38
     - 5.78
     - 5.25
     - 5.59
     - 5.93
     - 5.34
     - 5.61
     - 5.90
   * - P = 2, mW
     - 4.82
     - 5.27
     - 4.87
     - 5.24
     - 5.63
     - 5.09
     - 5.42
     - 5.74
     - 5.15
     - 5.41
     - 5.68
   * - P = 4, mW
     - 4.77
     - 5.21
     - 4.81
     - 5.17
     - 5.56
     - 5.01
     - 5.33
     - 5.65
     - 5.05
     - 5.31
     - 5.58

The lock transient at tt is shown in
``doc/plots/lock_transient_tt.png``, drawn by ``scripts/plot_lock.py`` from
the tt loop run of the CI run of commit 426013f (section 8).

.. figure:: plots/lock_transient_tt.png
   :width: 90%

   Lock transient at tt, 1 GHz (settling run and ten transistor cycles)

5.3 Oscillator
--------------

The bench ``osc`` (program ``scuclk_osc``) runs the extracted ring with its
extracted bias, both extracted buffers and a kit inverter on each buffer at
every corner and both temperature ends. Each point starts from the balanced DC
point with a 50 µA, 50 ps pulse into one output, settles for four cycles and is
measured over four, whose halves must agree within 0.2%. Every band rises with
its control, so the range and overlap rows are set by the window ends: in
sign-off each band is run at 0.4, 0.8 and 1.2 V, and the three points must
rise. The settled sweep in steps of 0.1 V, with the KVCO table (local slope at
the window ends and taps, chord between the taps), is ``make osc``
(``scuclk_osc sweep``). The model bench measures that sweep at each corner's
own temperature and the other end for its cases, and prints the KVCO,
pushing and lock-point tables (band, lock voltage, local slope against the
chord and room left against drift for each N). The tuning curves at tt, 25 °C
are in ``doc/plots/tuning_tt.png``, drawn by ``scripts/plot_tuning.py`` from
one single run of ``scuclk_osc sweep`` through ``scripts/run_bench.sh`` on
the extracted ring, bias and buffers of commit 41d9751 (transistors), which
runs ngspice without sign-off's start-up file.

.. figure:: plots/tuning_tt.png
   :width: 90%

   Tuning curves of the eight bands at tt, 25 °C (transistors, extracted ring)

Pushing over 1.71 to 1.89 V at the mid tap is 18 to 26%/V on the drawn ring,
3.2 to 4.7% over the range. At fixed band and control voltage the ring moves by
up to 7.5% from one temperature end to the other. The least room between a
lock point and its band's window end after both, at fixed band, is 5.99% at
tt, -0.12% at ss and 5.68% at ff (section 5.4). The local slope at the lock
points lies within 0.95 to 1.14 of the tap chord at each corner's own
temperature, the 1.14 at ss in band 0 at 0.485 V (model bench, CI run of
section 8).

The fixed tail part's mirror gate is filtered at 160 kHz (400 kΩ and 2.5 pF
to vdd, near 200 kHz as extracted), so that the bias block's noise no longer
reaches the tails' common gate. The filter would take microseconds to settle
from power-up (failure 2.15), so an LVT NMOS across its resistor, on the
controller's fstart, shorts it through idle and start-up and opens it on the
move into the first search window's settling (section 6). The bench ``start``
holds the ring, its bias and both buffers, all extracted, at every corner and
both temperature ends. The bias starts from a real enable edge with the ring
held off, so that ib_ring carries the ring's own input devices and the filter,
and the filter node must lie within 100 µV of its settled value at 2 µs (row
``start_gate``). The running ring then starts from its operating point with the
bypass closed, in band 7 at 0.40 V, where the fixed part carries the largest
share of the tail and the run is cheapest, and the bypass is opened through a
kit inverter. The mean frequency over the first 32-cycle window after 18
settling cycles must lie within 0.15% of the ring's before release (row
``start_window``). A 100 µV gate error moves the ring by at most 0.04%, so the
first count is within 0.2%. The switch's charge lowers the filter node by
about 65 µV (bench start on the extracted ring, single runs of e8c078f), which
the filter's resistor then restores.

5.4 Loop model
--------------

The model is an event-driven simulation of the loop around the Verilated
controller. The bench ``model`` measures every block at its corner (pump table,
park taps, filter network, detector reset, divider delay, the ring's
control-path pole, and the ring tables at both temperature ends) and runs the
cases below from reset. The filter is solved exactly between events in its
modes, the detector keeps both currents on for the measured reset width, the
park driver settles with a 40 ns time constant, and the ring phase is
integrated from the band tables with pushing. The cases take about 5 s.

The tables reach past the control window, so that a lock point drifted
beyond a window end is simulated and not clamped. Each band is measured at
0 V, where the fixed tail part alone runs the ring (the native V-to-I carries
1.6 to 12.7 µA there against the fixed part's 80 µA at ss, cold and hot, in
a single .dc run of the extracted ring, transistors), at 0.2 V, across the
window in steps of 0.1 V, and at 0.1 V under the supply, where the pump's up
current has fallen to half (model bench's pump shape at ss and ff). The pump's up and
down currents against cp_out are one .dc shape at code 11, which scales every
code's current at the mid tap, so the loop sees the real mismatch and the
real end of the pump's range. Rows and tables that judge the window (range,
overlap, KVCO, room) read the window part of each band only.

The cases are listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 60

   * - Case
     - Content
   * - boot
     - from reset at every N from 10 to 20 with every post-divide, lock time
       from the enable write
   * - retarget
     - one loop moved across every N, each followed by /2, /4 and /1
   * - reference loss
     - the reference stops for 5 µs while locked and returns
   * - out of range
     - a target no band reaches, then N = 15 at 50 MHz
   * - temperature drift
     - calibrated at one temperature end, the ring moved to the other over
       100 µs, every N, both ways
   * - supply drift
     - calibrated at the corner's supply, moved to the far end of 1.71 to
       1.89 V over 100 µs, every N
   * - combined drift
     - calibrated at each of the four pairs of a temperature end and a
       supply end, both moved to the opposite ends over 100 µs, every N

Falls of lock after a write of N or CTRL, and from a stopped reference until
lock sets again, are commanded. Every other fall counts in ``lock_drops``.
Lock is judged by the loop as well as by the lock bit. Over every hold the
ring phase is compared with N reference cycles, and a hold that slips by
half a ring cycle or more, or drifts by more than 10 ppm over its last half,
while the lock bit is set counts as a fall and is printed by name. Each drift
case holds for 40 µs after its move, long enough for the lock detector to
act on a 0.1% error (two counts). The combined cases' calibrations at both
temperature ends and both supply ends count among the trimmed lock points. The
bandwidth and phase margin are taken from the linearised loop at every lock
point that the controller reaches in these cases, with the trimmed code, the
local KVCO at the lock point, the sampling delay e^(-sT/2), the divider delay
and the ring's control-path pole. The ripple figure sweeps 10 mV peak-to-peak
on the supply from 10 kHz to 10 MHz through the measured pushing and the
loop's error transfer. In the supply and combined drift cases the park taps
and the pump's unit current follow the supply, as their ladder does.

The bandwidth and phase margin at the drifted lock points, with the code
trimmed before the drift, are given below beside those at the trimmed lock
points (model, bench model of the run in section 8). The specification's
rows hold the trimmed points only. The drifted figures outside 2.0 to
4.0 MHz or under 55° stand in ``signoff/pending`` with their cases
(drift_bandwidth_temperature and drift_bandwidth_combined).

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Lock points
     - tt
     - ss
     - ff
   * - trimmed (134 points)
     - 2.52 to 3.16 MHz, 61.34°
     - 2.57 to 3.40 MHz, 57.57°
     - 2.52 to 3.07 MHz, 63.25°
   * - temperature drift
     - 2.14 to 3.65 MHz, 58.85°
     - 1.91 to 4.46 MHz, 49.32°
     - 1.85 to 4.13 MHz, 58.04°
   * - supply drift
     - 2.42 to 3.25 MHz, 60.94°
     - 2.96 to 3.47 MHz, 56.71°
     - 2.25 to 2.72 MHz, 64.74°
   * - combined drift
     - 1.89 to 4.14 MHz, 54.92°
     - 1.63 to 5.25 MHz, 42.32°
     - 1.65 to 4.65 MHz, 54.78°

The model bench also prints the room from each lock point of N = 10 to 20
to the window's ends, at the corner and after the ring has moved to both
temperature ends and both supply ends at fixed band. The least room after
drift is 5.99% at tt, -0.12% at ss and 5.68% at ff. With the nearer-count
band choice it was 4.69, 5.84 and -0.50% (model, single runs of the bench
on b7b5299). At ss,
N = 16 is kept in band 1 at 0.505 V. At 1.71 V the bottom and top taps sit
20 and 60 mV below the window's ends, which credits the faster band, and the
warming allowance adds to it (design review X4). Moved to -40 °C and 1.89 V
from that calibration, the combined case settles at 0.399 V, 1 mV below the
window, where the pump's up and down currents still agree within 0.03%, and
its ring phase slips by 0.015 cycles over the 40 µs hold. It is the only
moved lock point outside the window at tt, ss and ff. Judged on the ring
phase, no hold slipped and no lock fell in any case (lock_drops 0).

With the table read below 0.40 V, the band search sees the ring at the bottom
tap (0.38 V at 1.71 V) as it runs, not at the clamped window end, so at ss
N = 10 is now kept in band 3 at 0.486 V (band 4 at 0.926 V before), with
1.5% of least room after drift.

5.5 Phase noise and jitter
--------------------------

ngspice has no periodic noise analysis, so the jitter at 1 GHz is an estimate
from the impulse sensitivity function and ``.noise``, combined through the
loop's transfer functions in the model. The bench ``model`` runs these decks at
its corner, at the band, control voltage and pump code that the controller
chose for N = 20.

The extracted ring runs on its extracted bias with both buffers and their
inverter loads. A free transient and one kicked transient for each of two nodes
(an inner stage's output and the ring's output), each with 20 kicks of 1 fC,
one every five cycles at phases spread over the cycle, give the impulse
sensitivity of both nodes from the shift of the output's edges (5 ps steps,
trap). The kicks' voltage steps give the node
capacitance and a sign check. A 1 µA step into the tails' common gate in the
same run gives the frequency per volt on that node. Each kicked node's stage,
held at 12 points of the cycle, gives the short-circuit noise currents of its
outputs by ``.noise``, and the ring at its DC point gives the noise voltage on
the tails' gate. The phase noise then follows Hajimiri and Lee, with white noise
weighted by the rms and flicker by the mean of the sensitivity.

The pump's output noise is taken with both sources on and both off, and each is
gated by the reset pulse. R1 and R3 give 4kT/R through the fitted network, and
the detector's input stages give their input-referred noise at the trip point
over the input edge. The feedback divider enters only through its output edge
rate, since its TSPC stages have no DC operating point for ``.noise``. The band
switches' thermal noise and the buffers' noise are not included.

Two development runs outside the bench check the ring's part. A seeded white
current of 1e-22 A²/Hz injected into the inner node gave 0.384 ps of period
jitter over 240 cycles against 0.396 ps predicted from the kicks, and a 10 MHz
sine into the tails' gate gave a phase deviation within 0.1% of that predicted
from the step's gain. The phase noise by source at tt is plotted in
``doc/plots/phase_noise_tt.png``, drawn by ``scripts/plot_phase_noise.py`` from
the tt model run of the CI run of commit 426013f (section 8).

.. figure:: plots/phase_noise_tt.png
   :width: 90%

   Phase noise at 1 GHz by source at tt (model, estimate)

The figures at 1 GHz, integrated from 10 kHz to 20 MHz, are listed below
(model, estimate from the impulse sensitivity function and ``.noise``, bench
model of the run in section 8). The ring's share is split into the stages' white
and flicker noise and the noise on the tails' common gate. The shares add in
power.

.. list-table::
   :header-rows: 1
   :widths: 40 14 14 14

   * - Source
     - tt
     - ss
     - ff
   * - Total (limit 15 ps)
     - 13.24 ps
     - 11.23 ps
     - 13.75 ps
   * - Ring
     - 13.16 ps
     - 11.08 ps
     - 13.68 ps
   * - of which stages, white
     - 9.83 ps
     - 8.04 ps
     - 9.81 ps
   * - of which stages, flicker
     - 5.24 ps
     - 2.98 ps
     - 6.24 ps
   * - of which tails' common gate
     - 7.01 ps
     - 7.02 ps
     - 7.19 ps
   * - Pump and detector
     - 0.98 ps
     - 1.36 ps
     - 0.92 ps
   * - R1 and R3
     - 0.99 ps
     - 1.24 ps
     - 1.02 ps
   * - Detector receivers and divider edge
     - 0.05 ps
     - 0.07 ps
     - 0.05 ps

The row is met at every corner. Before the fixed part's gate was filtered the
estimate was 23.85, 25.55 and 24.86 ps (CI run of 6b5a63d), 21.0 to 24.0 ps of
it from noise on the tails' common gate, which moves all three tails together.
That node cannot be filtered itself, because vctrl reaches the tails through
it, so the filter sits on the fixed part's mirror gate, and the tails' gate
part fell to 7.0 to 7.1 ps. The estimate counts the filter resistor's thermal
noise, which ngspice gives only with enable_noisy_r set on its command line
(failure 13.1); a lone resistor of each kind in the same run must give 4kTR
within 3%, and both gave 1.0000. The resistor adds 0.13 to 0.15 ps to the
tails' gate part.

The phase noise at fixed offsets, at 1 GHz, is given below for the free
ring (the extracted ring on its own bias at the band and control voltage of
N = 20, with its buffers) and for the locked output, in which the loop's
transfer functions shape every source (model, estimate from the impulse
sensitivity function and ``.noise``, bench model of the run in section 8).
At 100 kHz, inside the loop's bandwidth, the loop suppresses the ring's
noise by 37 to 41 dB, and at 10 MHz the locked output lies 2.2 to 2.8 dB
above the free ring, where the loop's peaking and the pump's noise add to it.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - dBc/Hz at 1 GHz
     - tt
     - ss
     - ff
   * - free ring, 100 kHz
     - −53.4
     - −54.1
     - −51.1
   * - free ring, 1 MHz
     - −83.1
     - −84.6
     - −81.8
   * - free ring, 10 MHz
     - −105.1
     - −106.1
     - −104.6
   * - locked output, 100 kHz
     - −90.9
     - −90.9
     - −91.9
   * - locked output, 1 MHz
     - −90.9
     - −93.8
     - −90.7
   * - locked output, 10 MHz
     - −102.8
     - −103.3
     - −102.1

``make ring-noise`` (``scuclk_model --ring-noise``, outside CI) runs the same
decks on the free ring in every band at the mid tap (0.799 V) at tt. Its one
run on the ring with its filter, on the sources of commit 426013f beside other
runs, took 555 s wall and 1239 CPU-seconds, and gave the figures below at each
band's own frequency and scaled to 1 GHz by 20·log10(1 GHz/f) (model,
estimate from the impulse sensitivity function and ``.noise``). Against the
ring without the filter (commit 1158e32) the filter lowered the noise by 1.25 to 1.31
dB at 100 kHz, 5.9 to 6.7 dB at 1 MHz and 3.7 to 4.6 dB at 10 MHz.

.. list-table::
   :header-rows: 1
   :widths: 8 12 12 12 12 14 14 14

   * - Band
     - f, MHz
     - 100 kHz
     - 1 MHz
     - 10 MHz
     - 100 kHz at 1 GHz
     - 1 MHz at 1 GHz
     - 10 MHz at 1 GHz
   * - 0
     - 1406.5
     - −51.27
     - −81.84
     - −104.00
     - −54.23
     - −84.80
     - −106.97
   * - 1
     - 1188.4
     - −51.90
     - −82.00
     - −104.08
     - −53.40
     - −83.50
     - −105.58
   * - 2
     - 966.0
     - −53.25
     - −83.12
     - −105.08
     - −52.95
     - −82.82
     - −104.78
   * - 3
     - 779.2
     - −54.95
     - −84.72
     - −106.56
     - −52.78
     - −82.55
     - −104.40
   * - 4
     - 631.6
     - −56.76
     - −86.49
     - −108.24
     - −52.77
     - −82.50
     - −104.25
   * - 5
     - 516.8
     - −58.55
     - −88.28
     - −109.96
     - −52.82
     - −82.54
     - −104.23
   * - 6
     - 427.1
     - −60.27
     - −90.01
     - −111.65
     - −52.88
     - −82.63
     - −104.26
   * - 7
     - 356.7
     - −61.91
     - −91.67
     - −113.28
     - −52.95
     - −82.72
     - −104.32

Scaled to 1 GHz the bands lie within 1.5 dB of each other at 100 kHz and
within 2.3 and 2.7 dB at 1 and 10 MHz, the fast bands lowest, so the ring's
noise depends little on the band at a given control voltage. Its spectrum
falls by about 30 dB a decade from 100 kHz to 1 MHz, where flicker noise
sets it, and by 22 dB a decade from 1 to 10 MHz.

5.6 Charge pump, park driver and bias
-------------------------------------

The bench ``pump`` runs the extracted detector, pump, filter and bias at the
trim's 1 GHz code in 30 mismatch samples at tt. The offset slides by 14 ps a
cycle over one 0.25 µs run, and a line fitted to the net charge per cycle
against the offset over cycles 2 to 11 (-64 to +62 ps) gives the offset that
nulls it. The operating point holds the replica loop near its running value,
so two lead-in cycles suffice. The bench holds the truncation error with
trtol = 0.5 at a 200 ps step limit: at ff its null lies 0.5 ps from a run at
trtol = 1 and a 10 ps limit, and 0.1 ps at tt (``doc/failures.rst`` 15.3).
The same bench on nominal devices at tt, ss and ff is the row pump_offset of
``signoff/scuclk_pump.toml`` (section 9). With C1 held at 0.5 to 1.0 V
instead of 0.8 V the nominal null spans +22.5 to -64.4 ps over the three
corners (extracted layout, single runs with ``signoff sim``), so it moves by
-80 to -105 ps a volt of control voltage. ``make mismatch`` runs the same bench
with 100 samples at tt outside CI; its last run (commit a32a600, 523 s wall,
1798 CPU-seconds) was on the schematic detector, pump and filter and the
bench's earlier settings, where the nulling offset had a mean of -14.4 ps and
a standard deviation of 15.9 ps, and it has not been run on the drawn
blocks. The bench ``park`` moves the park driver between the taps
as the band choice and the gain trim do (mid, bottom, top, high, low and mid
again) and reports the largest distance of vctrl from the tap 320 to 480 ns
after each move, when the next count window opens (design review R4). In a
separate run with a 60-cycle hold at the top tap, vctrl came within 2 mV of
the top tap 86, 137 and 78 ns after the 0.8 V move from the bottom tap at tt,
ss and ff. The upward moves are driven by the 40 boost units, and the downward
ones, limited by the 200 µA sink, took at most 9 cycles, so every move keeps
the same 18 cycles before its window (transistors, bench park, commit
bd86b0d). The bias starts during a 5 µs supply ramp at every corner
(``benches/dev/bias_tb.sp``).

5.7 Detector
------------

The detector was run by ``benches/dev/pfd_tb.sp`` with ref through 1 kΩ and 1 ns
edges and fb from a kit inverter. Up minus down is linear through zero with no
dead zone at every corner (gain 0.98 to 1.00). On the schematic the reset
pulse was 317 ps at tt, 399 ps at ss and 252 ps at ff, and 268 to 393 ps at
the crossings of section 5.9. The input stages differ in delay by -30 to +37
ps over the corners, and the up/upb crossings by up to 43 ps at ss. These
figures are from the development bench of the first loop, on the schematic.
The drawn detector's wiring slows every stage by about half, and the model
bench's reset run on the extracted detector reads 482, 601 and 389 ps at tt,
ss and ff (``doc/failures.rst`` 15.7). The development bench has not been
run on the drawn detector.

5.8 Dividers
------------

The bench ``divider`` checks two feedback dividers at the ring's fastest
(band 0, 1.2 V) and slowest (band 7, 0.4 V) settings. A run of the extracted
ring alone on its own bias at each setting gives its frequency and one
settled period of its outputs. That period is replayed as a sum of five to
seven harmonics through 100 Ω into both cmos_buffer, each with its next stage,
so the buffers see the ring's own swing and edges, and the dividers run on
their outputs. The clock is 5% faster than the ring alone at the fastest
setting and 5% slower at the slowest, where the TSPC cells hold their dynamic
nodes longest. The ring itself runs with both dividers in the loop bench.
Each divider steps through its share of N with one bit flipped at each
change, and holds each value for the longest output period that can be under
way at the change, its own period and two clock periods. The period after the
first fb edge that follows a change is checked: the Nth rising clock edge
after that edge must come before the second fb edge and the next clock edge
after it, and the second fb edge must come before the next change. The deck
damps its trapezoidal integration (``xmu=0.4``) and holds its step to the
smaller of a thirtieth of the clock period and 45 ps, because coarser steps
dropped counts at the slowest setting (``doc/failures.rst`` 10.13 and 10.15).

The bench ``postdiv`` picks the band nearest 1 GHz from runs of the ring alone
in bands 0 and 7 at 0.8 V, sets vctrl by one estimate step, and accepts the
ring within 5% of 1 GHz, with one secant step otherwise. Its captured period
is replayed at exactly 1 GHz into cmos_buffer, which drives the post-divider,
four sky130_fd_sc_hd__clkbuf_16 and 50 fF. The select steps through six
changes (1→2, 2→4, 4→1, 1→4, 4→2, 2→1) with real edges at times unrelated
to the clock, and the bench reports the narrowest output phase over half the
1 GHz period.

5.9 Crossings
-------------

Each block's shortest bench was run once outside CI at the crossings that the
specification's ranges allow, with the drawn blocks as extracted layout
(``make crossings`` on commit 7b75b05, transistors, two runs at a time, 932
CPU-seconds and 6 minutes wall). The divider and post-divider ran on the
ring's replayed clock (section 5.8), and the park bench with the five moves
of the band choice and the gain trim. The four crossings are listed below.

.. list-table::
   :header-rows: 1
   :widths: 12 22 22 22 22

   * - Name
     - ssc
     - ffh
     - ssl
     - ffp
   * - Transistors
     - ss
     - ff
     - ss
     - ff
   * - Passives
     - high
     - low
     - low
     - high
   * - Supply, temperature
     - 1.71 V, -40 °C
     - 1.71 V, 125 °C
     - 1.71 V, 125 °C
     - 1.89 V, -40 °C

The results are listed below against the rows of the signed-off corners.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Block (bench)
     - ssc
     - ffh
     - ssl
     - ffp
   * - ring, bias, buffers (osc): lowest and highest frequency, least
       overlap
     - 194 / 1349 MHz, 56%
     - 439 / 1903 MHz, 47%
     - 337 / 1445 MHz, 43%
     - 260 / 1880 MHz, 52%
   * - feedback divider (divider): miscounts of 22
     - 0
     - 0
     - 0
     - 0
   * - post-divider (postdiv): runts, narrowest pulse
     - 0, 0.926
     - 0, 0.875
     - 0, 0.895
     - 0, 0.996
   * - detector, pump, filter (pump): static phase error, no mismatch;
       schematic blocks
     - 33.5 ps
     - 34.1 ps
     - 0.4 ps
     - 37.4 ps
   * - the same, drawn blocks
     - 33.5 ps
     - 34.2 ps
     - 4.2 ps
     - 35.4 ps
   * - park driver (park): settling; schematic blocks
     - 2.08 mV
     - 1.21 mV
     - 0.39 mV
     - 1.44 mV
   * - the same, drawn blocks
     - 2.07 mV
     - 1.21 mV
     - 0.39 mV
     - 1.46 mV

The pump and park benches were run again at the four crossings on the drawn
detector, pump and filter (``BENCHES="pump park" scripts/crossings.sh`` on
commit 365d718, extracted layout, single runs). Every figure met its row
except the park driver at ssc, on the schematic and on the drawn pump alike.
Its move from the mid tap down to the bottom tap (0.38 V at 1.71 V) lies 2.07
mV from the tap 320 to 480 ns after the move on the drawn pump (2.08 mV on
the schematic), against the 2 mV of park_settle, and the other four moves
there settle to 1.26 mV or less. The bottom-tap moves came with
the band choice after the earlier crossing runs on 01b615e, whose park bench
had none and gave 0.33 mV at ssc. The case stands in ``signoff/pending``
(crossing_runs). On 01b615e's deck the divider had miscounted at ffp, where
its step was too coarse (``doc/failures.rst`` 10.15), and it now counts
every N there on the replayed clock. The cmos_buffer runs inside the osc,
divider and postdiv benches, and the loop filter inside the pump and park
benches.

At ssl the settled sweep of every band (``make osc`` at that corner) gives a
local slope of 1.19 of the tap chord at the low tap and 0.79 at the high tap
in band 0 (0.54 on the first ring), and 1.005 to 1.009 at the middle tap
(transistors, single run). The model bench at ssl, one single run outside CI
on e61f56d's sources (``BENCHES=model scripts/crossings.sh``, model fitted to
transistor block runs at ssl, extracted ring), held lock in every case with
no slipped hold (lock_drops 0), and gives bandwidths of 2.51 to 4.21 MHz and
a phase margin of at least 55.1° over its 134 trimmed lock points. The
4.21 MHz, above the 4.0 MHz of bandwidth_high, is the combined case N = 19
calibrated at -40 °C and 1.89 V (band 2, code 11, 0.513 V), where the local
slope lies well above the tap chord, and the lock points from reset give
2.51 to 3.13 MHz. After the moves it gives 1.62 to 5.48 MHz, and the least
room after drift is 2.69%. These misses belong to the ring's curvature
(``ring_kvco_linearity``) and the band drift, and are listed in
``signoff/pending`` (``crossing_runs``).

The transistor loop (bench ``loop``) ran once at each of the two crossings of
supply with temperature, ssc and ffh, outside CI, each at the band that the
controller's rule chooses there: first on e61f56d's sources (extracted ring
with its filter, bias and buffers, schematic detector, pump and filter), and
again on 365d718's with the detector, pump and filter drawn
(``BENCHES=loop JOBS=2 scripts/crossings.sh``, single runs, transistors).
Every run locked, and every figure met the row of the signed-off corners, as
listed below. Lock, static phase error, spur and
model agreement come from the settling run, and the counts and power from
the ten cycles on transistors. The runs before, at the band nearest 1 GHz
(band 1 at 0.820 V at ssc), gave 78.9 ps of lock error at ssc.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure (row's limit)
     - ssc, schematic blocks
     - ffh, schematic blocks
     - ssc, drawn blocks
     - ffh, drawn blocks
   * - preset band and vctrl
     - 0, 0.558 V
     - 3, 0.697 V
     - 0, 0.558 V
     - 3, 0.697 V
   * - lock error (200 ps)
     - 62.8 ps
     - 95.9 ps
     - 61.0 ps
     - 98.6 ps
   * - static phase error (120 ps)
     - 10.0 ps
     - 17.7 ps
     - 9.7 ps
     - 20.5 ps
   * - drift before the step (1 ps a cycle)
     - +0.018 ps
     - +0.097 ps
     - -0.007 ps
     - +0.152 ps
   * - reference spur (-32 dBc)
     - -42.7 dBc
     - -38.2 dBc
     - -41.7 dBc
     - -37.5 dBc
   * - model agreement (20%)
     - 4.4%
     - 11.5%
     - 5.5%
     - 12.8%
   * - output cycles in each of ten reference cycles
     - 20
     - 20
     - 20
     - 20
   * - power (14 mW)
     - 3.60 mW
     - 6.85 mW
     - 3.60 mW
     - 6.85 mW

6. Calibration and lock
=======================

A write of CTRL.enable = 1 starts the sequence below. Cycles are reference
cycles counted from the edge that takes the write. Every count window opens
18 cycles after the move or band change before it, which is 16 cycles of
settling plus the two flip-flops of the count synchroniser. The park bench
shows every move of the sequence within 2 mV of its tap after at most 9
cycles at tt, ss and ff (section 5.6), the move from the bottom tap to the top
one included.

.. list-table::
   :header-rows: 1
   :widths: 22 48 12 12

   * - Step
     - Action
     - Cycles
     - Ends at
   * - start-up
     - bias and ring enabled, parked at the mid tap, band 4, the ring's
       filter bypass closed
     - 100
     - 100
   * - band search
     - successive approximation on the band at the mid tap, three windows
       of 32
     - 150
     - 250
   * - band choice
     - the faster candidate counted at the bottom tap and the slower at the
       top tap, 96 cycles each, and the band with more room kept
     - 228
     - 478
   * - gain trim
     - 256-cycle counts at the high and then the low tap, in the chosen band
     - 548
     - 1026
   * - return
     - results taken, parked at the mid tap again
     - 16
     - 1042
   * - acquisition and lock
     - park released, lock set at the end of a 32-cycle window
     - at least 128
     - at least 1170

Release therefore comes 20.8 µs after the write, and an ideal loop shows lock
at 23.4 µs. The filter bypass opens with the move into the first search
window's settling. A reference lost during the start-up restarts it with its
full count, so the bypass stays closed until 100 cycles after the reference
returns. A write of N or of the recalibrate bit skips the start-up and
releases 942 cycles after the write. With the band override the search and
the choice are skipped.

The last search window always counts an odd band, since its trial bit is
set. When that count is too fast, the band measured is the faster candidate F
and the next one the slower candidate S = F + 1. Otherwise S is the band
measured and F = S − 1. A count too fast at band 7 leaves band 7 alone, and
the choice is skipped. No other end case exists, and no band outside 0 to 7 is
ever driven. The rooms are counted as integers in windows of 96, where one
count is 1.04% of the target:

- room of F below the target, r_F = 96 − c_F, with c_F its count at the
  bottom tap (8/36 of VDD),
- room of S above the target, r_S = c_S − 96, with c_S its count at the top
  tap (24/36 of VDD).

F is kept when 2·r_F + A[F] ≥ 2·r_S, and a tie keeps F. A negative room never
wins, so S is kept when r_F alone is negative and F when r_S alone is. A[F] is the
warming allowance of the pair F and F + 1, from the oscillator bench's window
ends at -40 and 125 °C at tt on the extracted ring (one run of the bench
osc through ``signoff sim`` on commit 353bdd4, transistors):
warming over the whole range takes 4.7 to 11.1% off a band's top and adds 0.1
to 8.7% at its bottom, the fast bands losing most at the top and the slow
bands gaining most at the bottom. A[F] is the loss of S's room at the top
less the loss of F's room at the bottom, in counts of 96.

.. list-table::
   :header-rows: 1
   :widths: 20 10 10 10 10 10 10 10

   * - Pair F, F + 1
     - 0, 1
     - 1, 2
     - 2, 3
     - 3, 4
     - 4, 5
     - 5, 6
     - 6, 7
   * - A[F], counts
     - 10
     - 8
     - 5
     - 2
     - 0
     - −2
     - −3

The allowance counts at half weight because the controller cannot know the
temperature it calibrates at. Cooling widens both rooms on this ring, so the
room that matters is the one at 125 °C, and the measured rooms reach it with
the whole allowance from -40 °C and with none from 125 °C. At half weight the
choice errs by at most half the allowance anywhere in the range. At full
weight it moved N = 20 at tt into band 1 at 0.49 V (failure 12.2).

The pump code is round(630/Δcount), computed by comparing Δcount·(2k − 1)
with 1260 for each code k, and saturates at 7 and 15. The gain error is raised
when Δcount is zero or negative or the unsaturated code lies outside 7 to 15,
so the trim covers Δcount 41 to 96, and adjacent codes differ by at most
14%. At ss, -40 °C the drawn ring reads up to 86 (N = 11 in band 3), which
code 8 to 15 with Q = 640 left parked with the gain error (failure 14.4). In
the CI run of section 8 the model's calibrations at every corner, both
temperature ends and both supply ends use codes 7 to 14, and code 7 only at
ss, calibrated at -40 °C.
The band error is raised only when the line through the two counts puts the
lock point outside the control window. With the taps at 11/36 and 21/36 of
VDD a straight line would put the window at −0.3 to 1.3 tap spans from the low
tap, but the ring's curve lies below the line at both ends, and the model
bench's ring tables at tt and ss put the window's top at 1.20 to 1.27 spans
and its bottom at −0.33 to −0.38. The error is therefore raised when
10·(256 − c_low) < −3·Δcount or 20·(256 − c_low) > 23·Δcount, so that every
target beyond band 0's top or below band 7's bottom raises it. Targets
within about 3% inside those two ends raise it too, and all of them lie
outside 500 to 1000 MHz at every corner (section 5.1). On either error, or on
a lock timeout, the loop stays parked at the mid tap with the flag set until
N or the recalibrate bit is written.

Windows of 32 cycles run back to back from the release. Lock sets when the
last four windows are each within one count of 32 and sum to exactly 128. From
then on the count error of each window is accumulated, and lock clears when a
window is off by two or more or the accumulated error reaches two in
magnitude. After such a fall the detector starts again, and the timeout (1000
cycles) restarts at the fall. Note that a loop stuck 0.5% off therefore clears
lock and sets the lock-lost bit, then may set lock again after four good
windows, and toggles about every 7.5 µs while it stays stuck.

A watchdog clocked by fb samples a 4-bit Gray reference counter and raises its
flag after 16 fb cycles without a change. The lock pin is gated by that flag,
so it falls while the reference domain is stopped. The flag stays up until the
reference domain has acknowledged it. When the reference returns, the
controller sets the reference-lost bit and reruns the band search and trim.

7. Controller
=============

The controller (``rtl/scuclk_ctrl.sv``) is synthesisable SystemVerilog clocked
from the reference. Divided cycles are counted by a free-running 9-bit Gray
counter clocked by fb, which the reference domain samples through two
flip-flops. Every count is the difference of two such samples modulo 512, so a
stopped fb reads as no count and never stalls the sequence. The fb domain
leaves reset through its own synchroniser and stays reset while the ring is
off.

The register port is APB-style with 4-bit addresses and 8-bit data. A write is
taken at the reference edge where psel, penable and pwrite are high, and
prdata is driven from paddr while psel is high. The registers are listed below.

.. list-table::
   :header-rows: 1
   :widths: 8 12 10 60

   * - Addr
     - Name
     - Reset
     - Bits
   * - 0
     - CTRL
     - 0x00
     - 0 enable, 1 recalibrate (self-clearing, reads 0)
   * - 1
     - NDIV
     - 0x14
     - 4:0 N. A value outside 10 to 20 is refused with the setting error.
   * - 2
     - POSTDIV
     - 0x00
     - 1:0 divide by 1, 2 or 4. Code 3 is refused with the setting error.
   * - 3
     - BAND
     - 0x04
     - 2:0 band in use, 7 override. A write is taken at the next calibration.
   * - 4
     - GAIN
     - 0x00
     - 7:0 Δcount between the low and high taps, saturated to 0 to 255
   * - 5
     - ICP
     - 0x0A
     - 3:0 pump code in use, 7 override. A write is taken at the next
       calibration.
   * - 6
     - STATUS
     - 0x00
     - see below

The status bits are set and cleared as listed below. Bits 1 and 4 are cleared
by writing 1 to them.

.. list-table::
   :header-rows: 1
   :widths: 6 18 38 38

   * - Bit
     - Name
     - Set
     - Cleared
   * - 0
     - lock
     - by the lock detector
     - by a count error, a lost reference or a write of enable, N or
       recalibrate
   * - 1
     - lock lost
     - when lock falls on a count error
     - by writing 1
   * - 2
     - band error
     - when the lock point lies outside the control window
     - when a new calibration starts
   * - 3
     - gain error
     - when Δcount is not positive or the code lies outside 7 to 15
     - when a new calibration starts
   * - 4
     - reference lost
     - when the reference returns after the watchdog flagged it
     - by writing 1
   * - 5
     - calibrated
     - while the loop is released after a trim without error
     - when the loop is parked
   * - 6
     - setting error
     - when an N or post-divide write is refused
     - by the next valid N or post-divide write
   * - 7
     - lock timeout
     - when lock is not reached within 1000 cycles of release
     - when a new calibration starts

A post-divide write moves the one-hot select at once, and the select is held
in three flip-flops so that no decoder glitch reaches the post-divider. The
controller is lint-clean in Verilator and maps in Yosys with no latch
(``rtl/lint.sh``).

7.1 Physical implementation
---------------------------

The controller is taken through the kit's stock OpenROAD flow for sky130hd
by ``flow/run.sh`` (``make flow``, and the bench ``flow`` in sign-off):
synthesis with Yosys's SystemVerilog reader, floorplan at 35% utilisation,
placement, clock tree, global and detailed routing. The flow repairs and
times two corners at once, the slow Liberty view ss_100C_1v60 and the fast
view ff_n40C_1v95, with a 5% derate early and late on cells and nets, 0.1 ns
of clock uncertainty and a hold margin of 0.1 ns. The constraints are in
``flow/scuclk_ctrl.sdc`` and are summarised below.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Item
     - Constraint
   * - clk_ref
     - 20 ns (50 MHz)
   * - fb
     - 4.5 ns (222 MHz), the fastest extracted ring (2188 MHz at ff,
       -40 °C) over the smallest N
   * - register port inputs
     - 0.5 to 4 ns after clk_ref, driven by a buf_2
   * - outputs
     - 4 ns before clk_ref (lock 1 ns), 10 fF each
   * - Gray counts, loss flag and its acknowledge
     - into the first flop of a two-flop synchroniser, at most one fb
       period from launch, no hold check
   * - rst_n
     - asynchronous assert, at most one fb period to the reset
       synchronisers, no hold check
   * - lock
     - its fb-domain part at most one fb period to the port

The lock port changes on either clock, so it must be read through a
synchroniser. Nothing else is cut. The routed block holds 1483 cells besides
its fill and tap cells, 209 of them flip-flops, in a die of 38,800 µm². The bench ``flow`` reads its figures
from the flow's own reports: the violations from the detailed router's DRC
report, checked against the router's last count in its log, and the worst
setup and hold slack of every path group at each corner from OpenSTA on the
final database with the flow's extracted parasitics. A report that is missing
or cannot be read fails the bench, as does a final SDC that derates by less
than 5%. The results of the CI run of section 8 are listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 20 20 30

   * - Figure
     - Slow
     - Fast
     - Row
   * - violations after detailed routing
     - 0
     -
     - route_violations
   * - worst setup slack
     - 0.160 ns
     - 2.922 ns
     -
   * - worst hold slack
     - 0.234 ns
     - 0.073 ns
     -
   * - worst of setup and hold
     - 0.160 ns
     - 0.073 ns
     - slack_slow, slack_fast

8. Verification
===============

CI (``.ci/run``) builds the bench programs, the model and the Verilated
controller, runs the CTest cases of the measurement and model code (known-answer
signals, both orders of a worst pick, a swapped sign, missing and garbled
input), then runs ``signoff run`` on ``signoff/scuclk_ring.toml``,
``signoff/scuclk_pump.toml`` and ``signoff/scuclk.toml``, in that order. The
first two judge the drawn blocks (section 9), and the benches of the third are
listed below.

.. list-table::
   :header-rows: 1
   :widths: 12 16 30 30

   * - Bench
     - Kind
     - Content
     - Rows
   * - osc
     - command, tt, ss, ff at -40 and 125 °C
     - ring, bias, buffers and their loads at the window ends and middle of
       every band
     - tuning_low, tuning_high, band_overlap
   * - pump
     - deck, 30 mismatch samples at tt
     - extracted detector, pump, filter and bias at the 1 GHz code
     - static_phase_error_mismatch
   * - park
     - deck, tt, ss, ff
     - park moves of the band choice and the gain trim
     - park_settle (project row)
   * - start
     - deck, tt, ss, ff at -40 and 125 °C
     - bias from a real enable edge with the ring held off and its filter
       bypass closed, then the running ring released by fstart
     - start_gate, start_window (project rows)
   * - divider
     - command, tt, ss, ff at -40 and 125 °C
     - feedback dividers and buffers on the ring's replayed outputs at both
       ends of its range
     - divider_range
   * - postdiv
     - command, tt, ss, ff
     - post-divider and buffer on the ring's outputs replayed at 1 GHz
       through every select change
     - no_runt
   * - model
     - command, tt, ss, ff
     - block runs at the corner, the loop model's cases (drift cases
       included), the room after drift, the jitter estimate and the spot
       phase noise
     - bandwidth_low, bandwidth_high, phase_margin, jitter, lock_time,
       lock_hold, ripple_jitter (stretch)
   * - loop
     - command, tt, ss, ff
     - at 1 GHz: the settling run (detector, pump, filter and bias on
       transistors, XSPICE oscillator and dividers fitted at the corner) with
       the model on the same step, and ten reference cycles of the whole loop
       on transistors
     - lock_typical, lock, reference_spur, static_phase_error,
       model_agreement (settling run), power (ten cycles)
   * - logic
     - command, no corners
     - Icarus reset test, directed controller cases, the self-checking bench
       around the model
     - logic_bench, logic_reset
   * - flow
     - command, no corners
     - the controller through the OpenROAD flow, timed at the slow and fast
       Liberty views (section 7.1)
     - route_violations, slack_slow, slack_fast

Seven planted faults, each a patch applied to a copy, must turn a passing
check into a failing one: the band units of a column spaced by the MIM-to-MIM
rule alone (drc of ``signoff/scuclk_ring.toml``), C1's top plate strapped to
cp_out, which shorts R1 (lvs of ``signoff/scuclk_pump.toml``), the post-divider's divide-by-1
gate fed from the raw select (no_runt), the park driver's boost sink enabled
by the inverted park line (park_settle), the lock detector judging a sliding
window (logic_bench), the fb-domain Gray counters on a synchronous reset
(logic_reset), and the pump code bus declared in reverse (bandwidth_low). The
post-divider and pump-code faults rerun long benches at every corner, so they
run only with the release bars (``signoff run --release``), and CI runs the
other five.

``signoff run signoff/scuclk.toml --release`` was run on a clean clone of
365d718, with the detector, pump and filter drawn, and ended SIGNOFF PASS in
1283 s wall and 5807 s of user time: its spec check passed every row with the
figures of the CI run, and all five of its planted faults were caught, the two
release faults included. The pump code bus reversed, with the layouts rebuilt
from the patched schematic, read a bandwidth of 0.39 MHz at ss against the
2.0 MHz of bandwidth_low, and the post-divider's ungated select a narrowest
pulse of 0.27 at ff against 0.8. The same run on e61f56d, before the three
blocks were drawn, had ended SIGNOFF PASS as well. The drawn ring's configuration last ran with the
release bars on commit a32a600, where it ended SIGNOFF PASS with its layout
fault caught.

The figures of sections 5.1, 5.2, 5.4, 5.5 and 9 come from one run of
``.ci/run`` on a clean clone of commit 365d718 with an empty HOME and a copy
of shared/ beside it, on 8 cores, timed with ``/usr/bin/time``. ``signoff
run`` ended SIGNOFF PASS on all three configurations.
``signoff/scuclk_ring.toml`` passed its drc, lvs, pex, spec (ring_range at
six corner ends) and fault checks, ``signoff/scuclk_pump.toml`` its drc, lvs
and pex checks on the four cells, its row pump_offset at tt, ss and ff and
its planted fault, and ``signoff/scuclk.toml`` met every row at every corner,
the project rows park_settle, start_gate and start_window included, and each
of the three planted faults that it runs in CI failed its row (the park
fault 254 to 272 mV against 2 mV). All 176 CTest cases passed. The run took
930 s (16 minutes) wall and 4744 s (1.32 CPU-hours) of user time, inside the
30 minutes and 1.5 CPU-hours that CI is held to, with 656 s to spare. Every
bench's longest run stayed under a third of its time-out (loop 302 of
2400 s, model 225 of 1200 s, flow 174 of 1800 s, divider 80 of 900 s, the
drawn group's pump 19 of 600 s). The same code less the pump faults' layout
rebuild (commit 85a3c52) gave the same row figures in 995 s wall and 5086 s
of user time, and its park fault was not caught, because the fault changed
the schematic while every bench simulated the drawn pump. The figures of
sections 5.3 and 7.1 come from the run of e61f56d, whose ring, oscillator
and controller are unchanged since, and before this work the runs of
e61f56d, ca20ef5 and 256235d took 5257, 5329 and 5000 s of user time. Two
later runs the same way on e16d744, whose benches, netlists and layouts are
those of 365d718 (the commits between change documents, comments and the
layout scripts' helpers, with geometrically identical GDS), gave the same
row figures, exit 0 and SIGNOFF PASS on all three configurations, but took
5507 s and 5861 s of user time (1102 and 1136 s wall), over the 1.5
CPU-hours that CI is held to, and later runs on 9323c26 and 25cb126
(datasheet changes) took 6614 s (1307 s wall) and 7550 s (1473 s wall). The
loop bench alone printed 1315, 1657, 1846, 1971 and 2533 s of processor time
in the five runs, so the machine ran up to 1.9 times slower, and the budget is
not met. Every bench's longest run stayed under a third of its time-out in
those runs too (loop 600 of 2400 s at most). The case stands in ``signoff/pending`` as
``ci_processor_budget``. The phase noise and lock
transient plots come from the run of 426013f.

Earlier runs of the same way on the same machine are listed below, all with
exit 0 and each bench's longest run under a third of its time-out. Up to
6b5a63d they ran the ring without its filter and gave the figures of the run
of 55cef72 (SIGNOFF OPEN on the main configuration, with jitter unmet), and
the first four took more than 1.5 CPU-hours because the machine ran slower
(``doc/failures.rst`` 11.9). From 6b5a63d on, the transient decks other than
the closed loop solve with KLU and the decks that kept every node keep only
those their checks read (``doc/failures.rst`` 11.10), which gave the same
figures to the last printed digit but one. The runs of e13e772, 426013f and
ed2d5c4 hold the quiet ring and its start-up path, and those of 6141629 and
e61f56d the model's tables past the window and the loop bench at the
controller's band.

.. list-table::
   :header-rows: 1
   :widths: 22 30 16 16 16

   * - Commit
     - Sign-off bench runs at once
     - Wall
     - User time
     - CPU-hours
   * - 9a1535a
     - 4
     - 1200 s
     - 5605 s
     - 1.56
   * - e68d0ce
     - 3
     - 1447 s
     - 5758 s
     - 1.60
   * - ea15cef
     - 4
     - 1212 s
     - 5812 s
     - 1.61
   * - 7628c65
     - 4
     - 1296 s
     - 6179 s
     - 1.72
   * - 6b5a63d
     - 4
     - 1092 s
     - 4993 s
     - 1.39
   * - e13e772
     - 4
     - 1087 s
     - 5538 s
     - 1.54
   * - 426013f
     - 4
     - 964 s
     - 4705 s
     - 1.31
   * - ed2d5c4
     - 4
     - 1067 s
     - 5233 s
     - 1.45
   * - 6141629
     - 4
     - 1141 s
     - 5627 s
     - 1.56
   * - e61f56d
     - 4
     - 1047 s
     - 5257 s
     - 1.46
   * - ca20ef5
     - 4
     - 1043 s
     - 5329 s
     - 1.48
   * - 256235d
     - 4
     - 1005 s
     - 5000 s
     - 1.39
   * - 365d718
     - 4
     - 930 s
     - 4744 s
     - 1.32
   * - e16d744
     - 4
     - 1102 s
     - 5507 s
     - 1.53
   * - e16d744
     - 4
     - 1136 s
     - 5861 s
     - 1.63
   * - 9323c26
     - 4
     - 1307 s
     - 6614 s
     - 1.84

Sign-off starts bench runs on half the cores (``SIGNOFF_JOBS``), because a
simulation that shares its core with another takes about 40% more processor
time, and three eighths bought none (run of e68d0ce). The processor time of each bench over all its corner runs and samples is
listed below. The command benches print their own processor time with that of
their simulations, and those figures are from the CI run. The deck benches
cannot print theirs, so pump, park, ring and start were run alone with
``signoff sim`` on the commits named, timed with ``/usr/bin/time``; the pump,
park and ring runs came before the change of solver, and the pump bench has
gained the ten devices of the wider tap select since. The longest run is the
span from a run folder's creation to its last file in the CI run of e61f56d,
against the bench's time-out.

.. list-table::
   :header-rows: 1
   :widths: 16 20 22 18 14

   * - Bench
     - Runs
     - Processor time
     - Longest run under load
     - Time-out
   * - model
     - 3
     - 1556 s (CI)
     - 256 s (ff)
     - 1200 s
   * - loop
     - 3
     - 1198 s (CI)
     - 303 s (tt)
     - 2400 s
   * - divider
     - 6
     - 735 s (CI)
     - 105 s (ss, -40 °C)
     - 900 s
   * - pump
     - 30 samples
     - 355 s (alone, 8c9525a)
     - 16 s a sample
     - 600 s
   * - ring (drawn ring's configuration)
     - 6
     - 307 s (alone, 8c9525a)
     - 33 s (tt, 125 °C)
     - 600 s
   * - flow
     - 1
     - 303 s (CI)
     - 216 s
     - 1800 s
   * - osc
     - 6
     - 250 s (CI)
     - 31 s (ff, -40 °C)
     - 1200 s
   * - postdiv
     - 3
     - 147 s (CI)
     - 53 s (ff)
     - 900 s
   * - logic
     - 1
     - 21 s (CI)
     - 21 s
     - 600 s
   * - park
     - 3
     - 33 s (alone, bd86b0d)
     - 8 s (ss)
     - 300 s
   * - start
     - 6
     - 273 s (alone, e8c078f)
     - 62 s (ff, -40 °C)
     - 600 s

The rest of the run's time went into the build, the planted faults (the park
bench again at three corners, the logic bench twice and one rebuild of the
Verilated controller) and the drawn blocks' DRC, LVS and extraction. Every
bench's longest run stayed under a third of its time-out. Before these cuts,
in CI runs of 6d2b20f, dc26cd3 and 5bd5492 (2.33 to 2.84 CPU-hours), the
divider bench's longest run took 508 to 723 s of its 900 s, the model's 408 to
486 s and the loop's 674 to 812 s (``doc/failures.rst`` section 11).

The processor times in the table above are from the runs named there, before
the detector, pump and filter were drawn. In the CI run of 365d718 the
command benches printed 1328 s (model), 1315 s (loop), 540 s (divider),
187 s (osc) and 114 s (postdiv), and the pump bench's longest sample took
11 s. The dividers are not drawn, so their figures come from the schematic.

9. Layout
=========

The ring, the bias block, the buffer, the detector, the charge pump and the
loop filter are drawn by short klayout.db scripts (``layout/ring.py``,
``layout/bias.py``, ``layout/cmos_buffer.py``, ``layout/pfd.py``,
``layout/charge_pump.py``, ``layout/loop_filter.py``) on the device and
contact drawing of ``layout/devices.py``, since the kit's KLayout PCells do
not run here. ``make gds`` writes the six GDS files to ``build/gds``, and
nothing drawn is committed. Magic extracts each cell with capacitance only,
and every sign-off configuration simulates those netlists in place of the
schematics. The two dividers are still schematics with estimated wire
loads.

The ring's three stages stand side by side in slices two bank columns wide,
NMOS at the bottom and PMOS mirrored above, with the six node tracks between
them in phase order, so that neighbouring tracks are 60° apart. Every node
climbs on metal 4 to its own column of seven units, which stands over its
half of the stage, with each unit's switch beside it in one finger. The
control part (V-to-I, fixed part, tail reference and replica) is placed left
of the stages, and the band decoder, in kit logic cells with their well taps,
above it. The fixed part's 2.5 pF filter capacitor lies over the control part
with its bottom plate on vdd, so that it shields the filter node, and the
filter's resistor and bypass switch stand above the decoder, under no wire
but that plate. Magic extracts the resistor as the kit's 0.35 µm xhigh_po
model, 311 kΩ at tt where the schematic's generic model gives 400 kΩ, so the
extracted filter corner lies near 200 kHz. Devices are drawn with few, tall fingers, with tap columns beside
them, because every extracted finger is a device in every bench. The cells
are listed below (extracted layout, ``signoff run signoff/scuclk_ring.toml``).

.. list-table::
   :header-rows: 1
   :widths: 18 22 14 14

   * - Cell
     - Size
     - Area
     - Extracted devices
   * - ring
     - 119.85 × 114.39 µm
     - 13 710 µm²
     - 166 MOS, 43 MIM, 2 resistors
   * - bias
     - 79.30 × 19.92 µm
     - 1 580 µm²
     - 21 MOS, 1 resistor
   * - cmos_buffer
     - 46.35 × 24.64 µm
     - 1 142 µm²
     - 18 MOS

The drawn ring is shown in ``doc/plots/ring_layout.png``, drawn by
``scripts/plot_layout.py`` from the built GDS.

.. figure:: plots/ring_layout.png
   :width: 60%

   Drawn ring (119.85 × 114.39 µm)

The routed controller is shown in ``doc/plots/controller_layout.png``, drawn
by the same script from the final GDS of a single run of the bench ``flow``
on the sources of commit a32a600, which gave the figures of the CI run
(194.9 × 194.9 µm).

.. figure:: plots/controller_layout.png
   :width: 60%

   Routed controller (sky130hd cells)

In the CI run of section 8, ``signoff run signoff/scuclk_ring.toml`` passed
its drc (KLayout's deck and Magic's full rules), lvs (netgen) and pex checks on
all three cells with no error. Density rules run only on cells marked for them
and antenna rules are not run, and neither was run here. The row
``ring_range`` is judged on the bench ``ring`` (``benches/ring.sp``), which
steps the control voltage of the extracted ring in band 0 over 0.4, 0.8 and
1.2 V, on the extracted bias and buffers with a kit inverter on each buffer.
Its figure is the frequency at 1.2 V, listed below (extracted layout).

.. list-table::
   :header-rows: 1
   :widths: 24 16 16 16

   * - ring_range (≥ 1000 MHz)
     - tt
     - ss
     - ff
   * - -40 °C
     - 1730.8 MHz
     - 1342.2 MHz
     - 2187.9 MHz
   * - 125 °C
     - 1544.6 MHz
     - 1247.9 MHz
     - 1970.2 MHz

The configuration's planted fault, ``tests/faults/layout_plate_spacing.patch``,
spaces the band units of a column by the MIM-to-MIM rule alone, which leaves
their bottom plates closer than capm.2b allows, and the drc check fails on it.

The detector, the pump and the filter are judged as drawn by
``signoff/scuclk_pump.toml`` together with the drawn bias, whose bench holds
all four. The detector and pump scripts take each device's nets and size from
the schematic and place the devices in the order that the script lists, and
LVS then compares the drawn connections with the schematic. The cells are
listed below (extracted layout, ``signoff run signoff/scuclk_pump.toml``);
the wiring capacitance is the pex figure, the sum of every extracted
capacitor that is no device.

.. list-table::
   :header-rows: 1
   :widths: 16 22 12 28 12

   * - Cell
     - Size
     - Area
     - Extracted devices
     - Wiring
   * - pfd
     - 152.56 × 20.74 µm
     - 3 163 µm²
     - 69 MOS, 1 resistor
     - 313 fF
   * - charge_pump
     - 697.84 × 87.32 µm
     - 60 935 µm²
     - 255 MOS (6 dummies), 46 resistors (4 dummies), 4 MIM
     - 2 851 fF
   * - loop_filter
     - 189.95 × 170.95 µm
     - 32 472 µm²
     - 27 MIM, 2 resistors
     - 2 506 fF

The detector's up half stands left of its centre line and its dn half is the
mirror image, device for device and track for track, NMOS over the substrate
tap and PMOS under the well tap with five metal-2 tracks between them. The
reset path stands on the line, and resetb runs 18.56 µm to each output latch.
The extracted capacitances (Magic, layout of 365d718) of the nets that must
match agree within 0.06 fF
(up 13.77 fF and dn 13.84 fF in all, up_setb and dn_setb 9.51 fF, ref_clean
and fb_clean 10.70 fF). ref and fb enter at the two side edges, and up, upb,
dn and dnb leave at the top edge towards the pump. The wiring slows every
stage by about half, so the reset pulse is longer than the schematic's
(section 5.7).

The pump is one row of NMOS over the substrate tap and one of PMOS under the
well tap, cut into sections placed left to right: reference, code select,
source and sink arrays, steering logic and switches, park switches, park
buffer, replica amplifier and tap select. A band of passives lies under the
substrate tap (the ladder and reference strings, XRbuf and the four MIM
capacitors). up, upb, dn and dnb enter at the top edge over the steering
logic, and cp_out and c1_top leave at the top edge over the switches. The 20 up units (pfet w = 4 µm, l = 1 µm: the code's 15, the
replica's 2, the amplifier tail's 2 and the reference diode) and the 18 down
units (nfet w = 2 µm, l = 1 µm: the code's 15, the replica's 2 and the
amplifier's diode) are each one common-centroid array of single units at a
6.4 µm pitch with a dummy unit at each end. The replica amplifier's native
pair is an ABBA quad of 2.5 µm fingers between dummies, and its loads stand
side by side. The up and down steering pairs are drawn alike, cp_out's and
dummy's switches from the same cell with the same stubs, and each switch's
NAND or NOR driver stands beside it. The 36 ladder and 5 reference strips are parallel strips of 1 µm at
a 2.8 µm pitch with a dummy strip at each end of each group. The park
driver's mirrors are drawn as fingers of their unit width (failure 15.2). The
arrays stand beside the steering switches, so that up_drain and dn_drain
carry 41.5 and 42.8 fF (failure 15.5), and the park buffer beside the park
switches, so that its input joins cp_out on a short wire (18.7 fF in all,
failure 15.4). cp_out runs on a metal-2 track with two empty tracks and a vss
track on each side. Extracted (Magic, capacitance only, layout of 365d718), cp_out carries
51.0 fF of wiring, 27.5 fF of it to vss, 3.0 fF to dummy and 1.9 fF to
up_drain, and the four switch gates 10.4 to 14.9 fF.

The filter's C1 is a 5 × 5 array of 33.31 µm MIM units on one vss bottom
plate under one metal-4 top plate. At tt the kit's model gives 56.03 pF for
the array against 56.02 pF for one 167.2 µm plate, and Magic reads another
2.48 pF from c1_top to vss beside the units (99 fF a unit), so the model's
fit reads C1 about 4.4% above the schematic's. C2 and C3 stand in a column
west of the array, and R1 and R3 west of them with a substrate tap column
between. cp_out and vctrl run on metal 2 between vss wires to their ports,
cp_out and c1_top on the west edge towards the pump and vctrl on the north
edge towards the ring, and no other signal passes over them. The drawn
filter puts 20.4 fF on cp_out and 9.8 fF on vctrl, 16.5 and 6.4 fF of which
is Magic's reading of C2's and C3's own plates. C2 is 12.0 µm and C3 7.77 µm,
so that each node's total stays as designed with the drawn pump and filter
(failure 15.4).

The pictures below are drawn by ``scripts/plot_layout.py`` from the built
GDS.

.. figure:: plots/pfd_layout.png
   :width: 80%

   Drawn detector (152.56 × 20.74 µm)

.. figure:: plots/charge_pump_layout.png
   :width: 100%

   Drawn charge pump (697.84 × 87.32 µm)

.. figure:: plots/loop_filter_layout.png
   :width: 50%

   Drawn loop filter (189.95 × 170.95 µm)

In the CI run of section 8, ``signoff run signoff/scuclk_pump.toml`` passed
its drc (KLayout's deck and Magic's full rules), lvs (netgen) and pex checks
on all four cells with no error. Its row ``pump_offset`` is judged on the
bench ``pump`` with nominal devices, and its figures are listed below
(extracted layout, limit 120 ps). The configuration's planted fault,
``tests/faults/filter_zero_shorted.patch``, straps C1's top plate to the
cp_out row, which shorts R1, and the lvs check fails on it.

.. list-table::
   :header-rows: 1
   :widths: 24 16 16 16

   * - pump_offset (≤ 120 ps)
     - tt
     - ss
     - ff
   * - nulling offset, magnitude
     - 24.07 ps
     - 17.79 ps
     - 44.33 ps

The native devices (nfet_03v3_nvt) of the ring and the pump sit inside the
thick-oxide marker (hvi), whose spacing to diffusion and tap outside it
(hvdifftap.23, 0.18 µm) the sign-off drc check does not report. The marker
ends 0.30 µm under each gate bar, which covers the poly and leaves at least
0.21 µm to the nearest tap in both cells. The spacing was checked on the
layouts of commit 224f0a8, outside CI. The kit's KLayout deck with its
front-end rules switched on reported no hvi or hvdifftap item (no other item
of that run was read), and a klayout.db separation check gave the 0.21 µm.
