=====================
scuclk design review
=====================

1. Scope
========

The plan was reviewed before any circuit existed, by working concrete cases
through it: headroom, range, stability and start-up at the worst corner, the
logic's sequences and the CPU time of the longest run. Each finding below was
shown by a failing case, and the plan was fixed. The last column names the
test or run that covers it. Where that test or run does not exist yet the
entry says "not built", and the part is listed in ``signoff/pending``.

2. Serious findings
===================

The serious findings are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 30 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - R3 and C3 were treated as an isolated pole while C3 equal to C2 loaded
       C2. The exact poles were 9.1 and 91 MHz and the phase margin 53.8° at
       the nominal crossover, about 46° at ss.
     - serious
     - Filter sized from its exact network with C3 well below C2: R1 10 kΩ,
       C1 56 pF, C2 0.6 pF, R3 4 kΩ, C3 0.15 pF (``spice/loop_filter.spice``).
     - Row ``phase_margin`` from the model: not built. The transistor loop
       bench runs the filter as drawn at every corner.
   * - R2
     - Band error fired when the best band left the count over 6% off, so
       N = 13, 15, 18 and 19 raised it at tt.
     - serious
     - Band error only when the line through the two tap counts puts the lock
       point outside the control window. A lock timeout catches the rest.
     - Logic bench cases at N = 13, 15, 18, 19 and model boot at every N:
       not built.
   * - R3
     - A retarget of N cleared lock, so ``lock_hold`` failed at the first
       retarget.
     - serious
     - A write of N or recalibrate clears lock as a commanded fall, which
       ``lock_drops`` does not count.
     - Row ``lock_hold`` over the model's retarget sequence, and a logic bench
       case in steady lock: not built.
   * - R4
     - Park moves settled through R1·C1 and the trim counted before vctrl
       had arrived, so Δcount read 8 to 12% low.
     - serious
     - The park driver holds cp_out and the C1 plate through a transmission
       gate, and counts start 16 cycles after a move. Start-up is 2 µs.
     - Park driver built in ``spice/charge_pump.spice``. The transistor run
       of a park move at ss against the 2 mV bound: not built as a row.
   * - R5
     - The trim taps sat below most lock points, and at ss, cold and 1.71 V
       the low tap was under an NMOS V-to-I threshold. A code above 15
       wrapped with no flag.
     - serious
     - Taps at 0.306, 0.444 and 0.583 of VDD. The V-to-I is linear over the
       whole window. The code saturates and raises the gain error.
     - Taps and V-to-I built. The oscillator bench's KVCO table over both
       temperature ends and the logic cases of Δcount too small, too large,
       zero and negative: not built.
   * - R6
     - The bandwidth spread was understated and reached 2.0 MHz, the limit.
     - serious
     - Counts at the low and high taps, Q = 640, code 8 to 15, each window
       opening on an fb edge. Budget ±24%, 2.15 to 3.5 MHz.
     - Rows ``bandwidth_low`` and ``bandwidth_high`` and a CTest case of the
       code computation: not built.
   * - R7
     - A reference-clocked synchroniser cannot count fb, and fb-domain flops
       with a synchronous reset stay unknown while the ring is off.
     - serious
     - A free-running 9-bit Gray counter on fb, sampled by two reference
       flops. Asynchronous reset in the fb domain.
     - Logic bench with fb at 200 MHz, at fref and stopped, and the Icarus
       reset test: not built.
   * - R8
     - Equal band units gave unequal steps, and the fast end's overlap fell
       to 20% at ss.
     - serious
     - Seven geometrically growing units decoded from the 3-bit code.
     - Built in ``spice/ring.spice``. Row ``band_overlap``: the oscillator
       bench is not built.

3. Minor findings
=================

The minor findings and their fixes are listed below.

.. list-table::
   :header-rows: 1
   :widths: 4 40 28 28

   * - No.
     - Failing case
     - Fix
     - Test or run
   * - m1
     - The pump bench held no loop filter.
     - The pump bench holds pfd, charge_pump, loop_filter and bias.
     - The development pump bench does. The sign-off pump bench: not built.
   * - m2
     - The jitter budget counted a reference buffer that no block contains.
     - The pfd input stage is the reference receiver.
     - Built in ``spice/pfd.spice``. Jitter row: not built.
   * - m3
     - A loop railed 2% slow kept its lock bit while slipping.
     - Lock also clears when the net error reaches two.
     - Logic bench: not built.
   * - m4
     - A two-bit post-divide code could pass through divide by 1.
     - One-hot select with a break-before-make interlock.
     - Built in ``spice/post_divider.spice``. Row ``no_runt``: the sign-off
       post-divider bench is not built.
   * - m5
     - 256-cycle counts overflow 8 bits, and a swapped-sign gain then reads as
       a large positive Δcount.
     - 9-bit counters, a signed 10-bit difference, GAIN saturating at 255.
     - Logic bench: not built.

4. Cases from the second review
===============================

Two further cases were found by reading the plan. The first concerns the
lock detector, which is not built yet, so its rule is given here and its test
is listed in ``signoff/pending``. The second was checked with one run of the
ring on its own, and stays open.

.. list-table::
   :header-rows: 1
   :widths: 4 40 28 28

   * - No.
     - Failing case
     - Rule for the part
     - Test or run
   * - S1
     - With the ring stuck 0.5% off at the end of its range, every 128-cycle
       span reads 127 or 128 and no window of 32 is off by two, so lock can
       set and never clears while the output slips a reference cycle every
       4 µs.
     - While locked, the count error is accumulated from the moment lock set,
       without a sliding window, and lock clears when its magnitude reaches
       two. Sampling ambiguity alone stays within one.
     - Logic bench case with a 0.5% stuck frequency (``review_lock_slip``):
       not built.
   * - S2
     - Calibrated at -40 °C and warmed to 125 °C, the chosen band can leave
       the target outside the control window, and search reruns only on a
       write.
     - The ring's drift at fixed band and vctrl over temperature and supply
       is budgeted against the range left above and below the lock point,
       and its bias is compensated to meet it.
     - The ring alone (transistors, tt models, band 2, vctrl 0.708 V, kit
       inverter loads) was run once: 1064.5 MHz at -40 °C, 1029.5 MHz at
       25 °C and 1020.4 MHz at 125 °C (-4.1%), and 987.2 to 1067.6 MHz from
       1.71 to 1.89 V at 25 °C (+8.1%). Temperature alone stays inside the
       budget, but temperature and supply together reach the 12% of the
       failing case, so the case is open. Model cases that calibrate at one
       end and run to the other (``review_band_drift``): not built.

5. Cases found by simulation
============================

The case below was found by the ring's development bench after the plan was
fixed. It changes a budget, so it is recorded with the review.

.. list-table::
   :header-rows: 1
   :widths: 4 40 28 28

   * - No.
     - Failing case
     - Fix
     - Test or run
   * - D1
     - The ring's frequency rises as about the 0.35 to 0.45 power of its tail
       current, so KVCO in band 2 at tt falls from 633 to 311 MHz/V across
       the control window, although the V-to-I itself is linear. The gain
       trim measures the slope between the low and high taps, and the slope
       at a lock point near either end differs from it by far more than the
       ±10% that the bandwidth budget allows.
     - Open. Either the ring is made linear in frequency (a tail law that
       compensates the load's square-root behaviour), or the trim takes its
       slope from taps that bracket the lock point closely.
     - Rows ``bandwidth_low`` and ``bandwidth_high`` from the model over every
       N and band: not built (``ring_kvco_linearity`` in
       ``signoff/pending``).
