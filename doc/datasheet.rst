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
VDD, KVCO and N. The first closed loop already contains the pump reference and
the park ladder. The controller that runs the trim is not built yet (section 7).

2. Ports
========

The ports of the top level ``scuclk`` (``spice/scuclk.spice``) are listed
below. Control inputs are CMOS levels.

.. list-table::
   :header-rows: 1
   :widths: 18 8 60

   * - Port
     - Dir
     - Function
   * - ref
     - in
     - 50 MHz reference, received by the detector's input stage
   * - clk_out
     - out
     - output clock, drives four sky130_fd_sc_hd__clkbuf_16 and 50 fF
   * - en
     - in
     - enables the bias, and through it the whole loop
   * - band2..band0
     - in
     - oscillator band, 0 fastest, 7 slowest
   * - icp3..icp0
     - in
     - pump code, Icp = code × Iunit
   * - park
     - in
     - steers the pump to its dummy node and holds the filter at a tap
   * - tap1, tap0
     - in
     - park tap: 00 low, 01 mid, 10 high, 11 mid
   * - n4..n0
     - in
     - feedback divide ratio N, 8 to 31 (10 to 20 in use)
   * - sel1, sel2, sel4
     - in
     - one-hot post-divide select
   * - vdd, vss
     - supply
     - 1.8 V supply and ground

3. Blocks
=========

Each block is one hand-written subcircuit in ``spice/``. Their contents are
given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 18 70

   * - Block
     - Content
   * - bias
     - Beta multiplier on an 8.8 kΩ res_high_po, start-up, power-down clamps,
       NMOS sinks designed for 10, 10, 20 and 20 µA at tt.
   * - pfd
     - Input inverter pair on each input, NAND set gates with arming latches,
       NAND output latches, reset through NAND, res_high_po and inverters
       (252 ps at ff to 399 ps at ss, transistors, ``benches/dev/pfd_tb.sp``).
   * - charge_pump
     - 36-cell res_high_po ladder across vdd (Iunit fraction 7/36, taps 11/36,
       16/36 and 21/36), amplifier forcing the fraction across Rref, binary up
       and down sources steered between cp_out and a dummy node, replica
       amplifier setting the down sinks, two-stage dummy buffer that doubles as
       the park driver with a transmission gate to c1_top.
   * - loop_filter
     - R1 10 kΩ, C1 56 pF, C2 0.55 pF, R3 4 kΩ, C3 0.12 pF. C2 and C3 are the
       plan's 0.6 and 0.15 pF less the pump's output node and the ring's input.
   * - ring
     - Three stages of a low-threshold NMOS pair with low-threshold PMOS diode
       and cross-coupled loads. Tail of a fixed 5 µA from ib_ring plus a native
       source follower with 15.5 kΩ degeneration, mirrored 12:1. Seven MIM
       units of 21.5 to 55.2 fF (ratio 1.17) on each of the six nodes, decoded
       from the band code.
   * - cmos_buffer
     - NMOS pair on a 140 µA tail, push-pull output, two inverters. Placed twice.
   * - feedback_divider
     - Four TSPC divide-by-2/3 cells with range extension, N = 8 to 31.
   * - post_divider
     - TSPC divide by 2 and a Johnson divide by 4, one synchroniser and enable
       flip-flop a path on a strobe of its own clock, break-before-make
       enables, NAND merge and output driver.

4. Loop parameters
==================

The loop is designed for a crossover near 2.8 MHz at 1 GHz. Its parameters are
listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 20 40

   * - Parameter
     - Value
     - Note
   * - Reference
     - 50 MHz
     -
   * - N at 1 GHz
     - 20
     -
   * - Iunit
     - 7.14 µA
     - tt, transistors, pump development bench
   * - Icp at code 10
     - 71.4 µA
     - tt; 57.1 µA at ss, 89.2 µA at ff, pump development bench
   * - KVCO near 1 GHz
     - 467 MHz/V
     - band 2 at 0.8 V, tt, transistors, ring development bench
   * - Filter zero
     - 284 kHz
     - R1·C1
   * - Control window
     - 0.40 to 1.20 V
     -

5. Characteristics
==================

Every figure below comes from transistor-level simulation of the schematic
netlists, with junction areas and estimated wire loads. None comes from an
extracted layout or from the model, which do not exist yet. Each table names
the run that made it.

5.1 Closed loop
---------------

The closed loop was run by the bench ``loop`` of ``signoff run`` at 1 GHz,
N = 20, post-divide 1, pump code 10. The program ``scuclk_loop`` presets the
band and the control voltage from open-loop runs of the same oscillator path,
aligns the reference to the first feedback edge, applies a 1 ns step to the
reference after 10 cycles, and judges the last 20 of the 55 cycles that follow.
The reference enters through 200 Ω with 200 ps edges, and the output drives four
sky130_fd_sc_hd__clkbuf_16 and 50 fF from a separate supply. The figures are
listed below.

.. list-table::
   :header-rows: 1
   :widths: 36 14 14 14 14

   * - Figure
     - Limit
     - tt
     - ss
     - ff
   * - Largest phase error, last 20 cycles
     - 200 ps
     - 68.7 ps
     - 51.5 ps
     - 30.3 ps
   * - Reference spur
     - -32 dBc
     - -45.1 dBc
     - -57.8 dBc
     - -46.4 dBc
   * - Mean phase offset, last 20 cycles
     - 120 ps
     - 41.4 ps
     - 5.3 ps
     - 8.8 ps
   * - Supply power
     - 14 mW (tt)
     - 5.46 mW
     - 5.20 mW
     - 6.63 mW
   * - Preset band, control voltage
     -
     - 2, 0.708 V
     - 1, 0.905 V
     - 4, 0.804 V

The mean offset is taken while the step's slow tail (zero at 284 kHz) is still
decaying, and without mismatch, so it is not yet the static phase error of the
specification, which needs the pump bench's mismatch samples. The lock transient
at tt is shown in ``doc/plots/lock_transient_tt.png``.

5.2 Oscillator
--------------

The ring with both buffers, its bias and a kit inverter load on each buffer was
run by the development bench ``benches/dev/ring_tb.sp`` over the control window
0.40 to 1.20 V. The results are listed below, and the tt tuning curves are in
``doc/plots/tuning_tt.png``.

.. list-table::
   :header-rows: 1
   :widths: 12 16 16 16 14 14

   * - Corner
     - Band 7 bottom
     - Band 0 top
     - Span a band
     - Step
     - Least overlap
   * - tt
     - 346 MHz
     - 1662 MHz
     - 41 to 51%
     - 1.18 to 1.20
     - 57%
   * - ss
     - 273 MHz
     - 1277 MHz
     - 28 to 37%
     - 1.19 to 1.21
     - 33%
   * - ff
     - 465 MHz
     - 2142 MHz
     - 47 to 57%
     - 1.16 to 1.18
     - 66%
   * - ss, -40 °C
     - 246 MHz
     - 1260 MHz
     - 32 to 42%
     - 1.19 to 1.23
     - 36%
   * - ff, 1.71 V, 125 °C
     - 494 MHz
     - 1771 MHz
     - 25 to 30%
     - 1.15 to 1.17
     - 42%

Note that the fast-hot corner leaves 1.2% below 500 MHz and the slow corner
277 MHz above 1000 MHz, which the extracted ring (0.45 to 0.8 of the schematic)
will not keep. KVCO in band 2 at tt falls from 633 to 311 MHz/V across the
window (design review D1). The ring draws about 1.5 mA at 1 GHz and the two
buffers 0.85 mA. Every band runs with vctrl at 0 V at every corner, and the ring
starts from a supply ramp and from ``en`` (``benches/dev/ring_start_tb.sp``, tt,
ss at -40 °C, and ff at 1.71 V and 125 °C). The buffer duty cycle is 0.48 to 0.55 inside
the window at every corner, but 0.33 to 0.59 at ss, -40 °C with vctrl at 0 V.

5.3 Charge pump and bias
------------------------

The pump with the bias, the filter and inverter-driven steering inputs was run by
``benches/dev/pump_tb.sp``, with cp_out held at 0.4, 0.8 and 1.2 V. The results
are listed below. Mismatch samples were not run.

.. list-table::
   :header-rows: 1
   :widths: 14 20 16 18 16

   * - Corner
     - Icp, code 10 / 15
     - Up/down mismatch
     - Offset, lock-like
     - Park settle, 2 mV
   * - tt
     - 71.4 / 106.9 µA
     - 0.36%
     - 14.6 ps
     - 147 ns
   * - ss
     - 57.1 / 85.4 µA
     - 0.40%
     - 16.2 ps
     - 189 ns
   * - ff
     - 89.2 / 133.6 µA
     - 0.38%
     - 16.8 ps
     - 163 ns
   * - ss, -40 °C
     - 61.4 / 91.9 µA
     - 0.42%
     - 25.5 ps
     - 253 ns
   * - ff, 1.71 V, 125 °C
     - 74.6 / 111.3 µA
     - 1.29%
     - 38.9 ps
     - 129 ns

Only the park move from the mid to the high tap was run. The bias
(``benches/dev/bias_tb.sp``) starts during a 5 µs supply ramp at every corner
and sinks 9.7 and 19.4 µA at tt, from 6.4 and 12.9 µA (ss, -40 °C) to 15.2 and
30.3 µA (ff, 125 °C).

5.4 Detector
------------

The detector was run by ``benches/dev/pfd_tb.sp`` with ref through 1 kΩ and 1 ns
edges and fb from a kit inverter. Up minus down is linear through zero with no
dead zone at every corner (gain 0.98 to 1.00). The reset pulse is 317 ps at tt,
399 ps at ss and 252 ps at ff. The input stages differ in delay by -30 to +37 ps
over the corners, and the up/upb crossings by up to 43 ps at ss.

5.5 Dividers
------------

The feedback divider (``benches/dev/divider_tb.sp``, a kit-inverter clock at
2.2 GHz and 0.3 GHz) counted N = 10 to 20 with no miscount at every corner,
and still counts at 3.4 GHz at ss. The post-divider
(``benches/dev/postdiv_tb.sp``) gave a narrowest output phase of 0.88 to 0.96
of 500 ps across every select change at every corner, and no runt. Neither was
run with the ring as its clock.

6. Verification
===============

CI (``.ci/run``) builds the loop program, runs its 14 CTest cases (known-answer
signals, both orders of a worst pick, missing and garbled input), then runs
``signoff run signoff/scuclk.toml``, whose loop bench simulates the whole
transistor loop at tt, ss and ff. The rows that bench meets are listed in
section 5.1. Every other row, and every part of the specification that does
not exist yet, is listed in ``signoff/pending`` with its reason, and CI prints
that list.

The development benches in ``benches/dev/`` were each run once outside CI at
tt, ss, ff, ss at -40 °C and ff at 1.71 V and 125 °C. The behavioural loop
``benches/dev/loop_behavioural.sp`` (XSPICE detector and oscillator, ideal pump)
set the run length of the loop bench and is read by no row.

Not run yet: the oscillator, pump (with mismatch), divider and post-divider
sign-off benches, the passive-corner crossings, any noise or jitter estimate,
the loop model, the controller and the ring's layout.

7. Controller
=============

The SystemVerilog controller, clocked from the reference, is not built. It will
hold a start-up sequencer, a band search with the control voltage parked, a gain
trim that counts at the low and high taps and sets the pump code to Q/Δcount,
and a lock and loss-of-lock detector, behind the register map of the plan.
Until it exists, the band, pump code and park controls are pins that a bench
ties, and the loop bench presets them.

The lock detector must follow the rules below.

- Lock sets after 128 reference cycles with no net count error and no window
  of 32 off by more than one.
- Lock clears when a window is off by two or more, when the reference stops,
  or when the count error accumulated since lock set reaches two in
  magnitude. The accumulation runs without a sliding window, so a loop stuck
  0.5% off in frequency loses lock, while sampling ambiguity alone stays
  within one count.
- A write of N or of the recalibrate bit clears lock as a commanded fall.
