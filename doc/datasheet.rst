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
       NMOS sinks of 10, 10, 20 and 20 µA at tt.
   * - pfd
     - Input inverter pair on each input, NAND set gates with arming latches,
       NAND output latches, reset through NAND, res_high_po and inverters
       (252 ps at ff to 399 ps at ss).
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
     - tt, pump development bench
   * - Icp at code 10
     - 71.4 µA
     - tt; 57.1 µA at ss, 89.2 µA at ff
   * - KVCO near 1 GHz
     - 467 MHz/V
     - band 2 at 0.8 V, tt, ring development bench
   * - Filter zero
     - 284 kHz
     - R1·C1
   * - Control window
     - 0.40 to 1.20 V
     -

5. Characteristics
==================

CHARACTERISTICS

6. Verification
===============

VERIFICATION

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
