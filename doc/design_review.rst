=====================
scuclk design review
=====================

1. Scope
========

The plan was reviewed before any circuit existed, by working concrete cases
through it: headroom, range, stability and start-up at the worst corner, the
logic's sequences and the CPU time of the longest run. Each finding below was
shown by a failing case, and the plan was fixed. The last column names the
test or run that covers it. The sign-off benches are those of
``signoff/scuclk.toml`` (osc, pump, park, divider, postdiv, model, loop and
logic). Where a case is still open, the part is listed in ``signoff/pending``
with its best figure.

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
     - Row ``phase_margin`` of bench model, from the network fitted to the
       filter's netlist with its real loads at each corner, with the sampling
       delay, the divider delay and the ring's control-path pole. CTest
       ``linear_third_order_network``, ``linear_planned_loop``. The
       transistor loop bench runs the filter as drawn at every corner.
   * - R2
     - Band error fired when the best band left the count over 6% off, so
       N = 13, 15, 18 and 19 raised it at tt.
     - serious
     - Band error only when the line through the two tap counts puts the lock
       point outside the control window. A lock timeout catches the rest.
     - Logic bench cases ``boot_n13``, ``boot_n15``, ``boot_n18``,
       ``boot_n19``; the exhaustive check of the band-error test in
       ``tests/logic/gain_code_tb.sv``; model boot at every N and corner
       (rows ``lock_time``, ``lock_hold``).
   * - R3
     - A retarget of N cleared lock, so ``lock_hold`` failed at the first
       retarget.
     - serious
     - A write of N or recalibrate clears lock as a commanded fall, which
       ``lock_drops`` does not count.
     - Row ``lock_hold`` over the model's retarget case, logic bench case
       ``steady_lock_retargets`` and directed cases ``retarget`` and
       ``refused_settings`` (``tests/logic/sequence_tb.sv``).
   * - R4
     - Park moves settled through R1·C1 and the trim counted before vctrl
       had arrived, so Δcount read 8 to 12% low.
     - serious
     - The park driver holds cp_out and the C1 plate through a transmission
       gate, and counts start 16 cycles after a move. Start-up is 2 µs.
     - Row ``park_settle`` of bench park (project row): every trim move at
       tt, ss and ff within 2 mV of its tap 320 ns after the move. The model
       parks with the measured taps. The planted fault
       ``park_sink_enable_inverted`` must fail that row.
   * - R5
     - The trim taps sat below most lock points, and at ss, cold and 1.71 V
       the low tap was under an NMOS V-to-I threshold. A code above 15
       wrapped with no flag.
     - serious
     - Taps at 0.306, 0.444 and 0.583 of VDD. The V-to-I is linear over the
       whole window. The code saturates and raises the gain error.
     - KVCO table of bench osc at both temperature ends of every corner;
       logic bench cases ``delta_too_small``, ``delta_too_large``,
       ``delta_zero`` and ``delta_negative``.
   * - R6
     - The bandwidth spread was understated and reached 2.0 MHz, the limit.
     - serious
     - Counts at the low and high taps, Q = 640, code 8 to 15, each window
       opening on an fb edge. Budget ±24%, 2.15 to 3.5 MHz.
     - Rows ``bandwidth_low`` and ``bandwidth_high`` of bench model over
       every lock point the controller reaches; logic bench cases
       ``code_delta_45``, ``code_delta_64``, ``code_delta_76`` and the
       exhaustive check in ``tests/logic/gain_code_tb.sv``.
   * - R7
     - A reference-clocked synchroniser cannot count fb, and fb-domain flops
       with a synchronous reset stay unknown while the ring is off.
     - serious
     - A free-running 9-bit Gray counter on fb, sampled by two reference
       flops. Asynchronous reset in the fb domain.
     - Logic bench cases ``feedback_200mhz``, ``feedback_at_reference`` and
       ``feedback_stopped``; the Icarus reset test (row ``logic_reset``) with
       fb stopped low and high, at 200 MHz, near fref and started by en.
   * - R8
     - Equal band units gave unequal steps, and the fast end's overlap fell
       to 20% at ss.
     - serious
     - Seven geometrically growing units decoded from the 3-bit code.
     - Row ``band_overlap`` of bench osc at both temperature ends of every
       corner.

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
     - The pump bench (row ``static_phase_error_mismatch``) holds all four.
   * - m2
     - The jitter budget counted a reference buffer that no block contains.
     - The pfd input stage is the reference receiver.
     - The jitter estimate takes the receivers' noise at their trip point
       (row ``jitter``).
   * - m3
     - A loop railed 2% slow kept its lock bit while slipping.
     - Lock also clears when the net error reaches two.
     - Logic bench case ``stuck_half_percent`` and directed case
       ``lock_slip``.
   * - m4
     - A two-bit post-divide code could pass through divide by 1.
     - One-hot select with a break-before-make interlock.
     - Row ``no_runt`` of bench postdiv over six select changes, with the
       ring as the clock.
   * - m5
     - 256-cycle counts overflow 8 bits, and a swapped-sign gain then reads as
       a large positive Δcount.
     - 9-bit counters, a signed 10-bit difference, GAIN saturating at 255.
     - Exhaustive check over every pair of 9-bit counts
       (``tests/logic/gain_code_tb.sv``).

4. Cases from the second review
===============================

Two further cases were found by reading the plan. Their rules and the tests or
runs that cover them are listed below.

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
     - Logic bench case ``stuck_half_percent`` and directed case
       ``lock_slip``; the planted fault of a sliding window must fail the
       logic bench. Lock clears and the lock-lost bit is set. Lock may then
       set again after four good windows, so it toggles while the loop stays
       stuck (datasheet section 6).
   * - S2
     - Calibrated at -40 °C and warmed to 125 °C, the chosen band can leave
       the target outside the control window, and search reruns only on a
       write.
     - The ring's drift at fixed band and vctrl over temperature and supply
       is budgeted against the range left above and below the lock point.
     - The osc bench's lock-point table gives the room left against the
       drift at every N, corner and temperature end. The model's temperature
       drift case (calibrated at one end, ring moved to the other over
       100 µs, every N, both ways) and supply drift case count their falls
       of lock in row ``lock_hold``. Open. On the kept ring the drift case loses lock at ss (N = 12
       and 15, calibrated at -40 °C), and the osc bench's budget is short by
       2 to 7% at tt and ss (``review_band_drift``, row ``lock_hold`` in
       ``signoff/pending``). A held-back ring (failure 2.15) held lock in every
       drift case.

5. Cases found by simulation
============================

The cases below were found by simulation after the plan was fixed, or by
reading the first closed loop's netlists and waveforms. Each changes a budget
or a bench, so it is recorded with the review.

.. list-table::
   :header-rows: 1
   :widths: 4 40 28 28

   * - No.
     - Failing case
     - Fix
     - Test or run
   * - D1
     - The ring's frequency rises as about the 0.35 to 0.45 power of its tail
       current, so KVCO in band 2 at tt fell from 633 to 311 MHz/V across the
       window. The trim measures the chord between the taps, and the slope at
       a lock point near either end differed from it by far more than the
       ±10% of the budget. At ss the bandwidth fell to 1.90 MHz.
     - The tails no longer compress (reference held at the tails' voltage),
       and the search keeps lock points near the mid tap, so the local slope
       at every lock point lies near the chord (section L5).
     - Rows ``bandwidth_low`` and ``bandwidth_high`` of bench model over every
       lock point the controller reaches; the osc bench's lock-point table
       prints the local slope against the chord.
   * - L1
     - The loop bench's phase error over the ten cycles before the 1 ns step
       ran from −0.6 to −1.6 ns and was −0.37 ns when the step arrived, so the
       bench measured start-up plus step.
     - The loop starts in lock: runs of the closed-loop deck with the pump
       code held at zero give the preset and the loop's own feedback edges
       once their frequency has settled, the reference takes those edges, and
       the pump code stays at zero until cycle 6.
     - Bench loop prints ``pre_step_spread_ps`` over the five cycles before
       the step (limit 50 ps) and fails when that window cannot be found,
       and fails when the error before release exceeds 100 ps
       (``pre_release_error_ps``);
       CTest ``measure_settled_window_known`` and
       ``measure_settled_window_gap``.
   * - L2
     - spe_ps was a mean over cycles where the step's tail still fell from 69
       to 19 ps.
     - spe_ps is the mean over the five settled cycles before the step of a
       run started in lock, and the bench prints which cycles.
     - Row ``static_phase_error`` of bench loop.
   * - L3
     - ``make loop``, the README's first command, ended in an error because
       the unmeasured row model_agreement made ``signoff sim`` exit non-zero.
     - ``make loop`` runs the loop program outside sign-off
       (``scripts/run_bench.sh``), so it ends with its figures, and
       ``make test`` judges them.
     - The README's first command, run on a fresh clone.
   * - L4
     - The fastest band topped out at 1277 MHz at ss with 12 fF of wiring a
       node, which an extracted ring at 0.45 to 0.8 of its schematic would not
       keep.
     - Wire loads from a floorplan sketch (inner nodes 14 fF, outputs 22 fF,
       p to n coupling and the units' bottom plates), and a faster core.
     - Row ``tuning_high`` of bench osc at ss at both temperature ends
       against the 1200 MHz target of the review, and ``tuning_low`` at ff,
       125 °C and the ffh crossing. The fastest band's top at ss is 1389 MHz at -40 °C and
       1215 MHz at 125 °C, and the slowest band's bottom at ff, 125 °C is
       483 MHz and at the ffh crossing 465 MHz (transistors, bench osc).
   * - L5
     - KVCO in band 2 at tt halved across the window, beyond the trim's 10%
       allowance between the chord and the lock point's slope.
     - Tail reference held at the tails' own drain voltage, so the tails
       stop compressing at the top of the window.
     - The osc bench's lock-point table (local slope against the chord at
       every N) and rows ``bandwidth_low``, ``bandwidth_high`` of bench
       model. The local slope at the lock points lies within 0.90 to
       1.10 of the chord at five corner ends and 0.828 to 1.082 at ss,
       -40 °C (``ring_kvco_linearity``), and the bandwidth rows hold at tt,
       ss and ff.
   * - L6
     - Pushing was +8.1% from 1.71 to 1.89 V, so the drift after calibration
       and the ripple jitter (near 250 ps peak-to-peak) were out of budget.
     - Replica-held tail reference and an L 1 µm V-to-I mirror (pushing 3.3
       to 6.7%), and a larger fixed tail part whose rise with temperature
       offsets part of the ring's slowing.
     - The osc bench's pushing and lock-point tables, the model's drift
       cases (row ``lock_hold``) and the stretch row ``ripple_jitter``. Pushing is 3.3 to 4.5% over the supply range at tt and ff
       and up to 6.7% at ss, -40 °C, so the stretch row stays far from
       25 ps, and the drift budget of S2 is still short.
   * - L7
     - Six development decks included the standard cells from a fixed folder.
     - ``benches/dev/run.sh`` writes the include from ``$PDK_ROOT`` into the
       run folder and stops when it is missing, and ``corner_header.sh``
       requires ``PDK_ROOT``.
     - Every development deck run through ``benches/dev/run.sh``.
   * - J1
     - The jitter budget assumed a ring near −100 dBc/Hz at 1 MHz. The first
       estimate gave about −76 dBc/Hz free-running and 20.6 to 27 ps in the
       loop, most of it noise on the tails' common gate from the tail
       reference and the bias block.
     - Larger tail and reference devices at twice the reference current, and
       the fixed part's gate filtered at 160 kHz, outside the vctrl path.
     - Row ``jitter`` of bench model (estimate from the impulse sensitivity
       function and ``.noise``). Open. The estimate is 20.6 ps at tt on the first ring and
       26 to 27 ps at tt, ss and ff on the kept ring. The fix in the Fix
       column gave 10.6 to 11.7 ps in a ring that was held back for its
       start-up (failure 2.15), so row ``jitter`` stays in
       ``signoff/pending``.
   * - M1
     - The model's KVCO was flat with frequency, but the ring's control path
       acts as a pole at 31 to 76 MHz and cost 3 to 7° of margin at the
       crossover (51.7° at ss).
     - The pole is measured at each corner and carried in the loop gain, and
       the filter's C2 and R1 were trimmed.
     - Row ``phase_margin`` of bench model; CTest
       ``linear_control_pole_phase``.

6. Review of the calibrated loop and the first ring layout
==========================================================

The calibrated loop and the first drawn ring were read and run again: the
loop and model logs at tt, ss and ff, CI on a clean clone, the ring's
configuration with the schematic's wire loads removed, and the loop bench at
two crossings. The cases that the drawn ring and the loop bench answer are
listed below. The others (V4, V5, V7 to V10, V12 and v13) concern the quiet
ring's start-up path, the resistor's temperature law and the loop at the
crossing corners, and stand in ``signoff/pending`` until they are built.

.. list-table::
   :header-rows: 1
   :widths: 4 40 28 28

   * - No.
     - Failing case
     - Fix
     - Test or run
   * - V1
     - CI on a clean clone took 61 minutes and 4.5 CPU-hours and failed on two
       time-outs, before the drawn ring and the flow were added.
     - Simulation cost cut without easing a check, and the ring drawn with
       few fingers, since every extracted finger is a device in every bench.
       The loop bench runs the specification's settling run and ten
       transistor cycles in place of the whole transistor loop (failures 1.7),
       and the model bench's block and jitter runs are shorter (failures
       10.10 and 10.11); the divider and postdiv benches take their settings
       from runs of the ring alone (failures 10.12). CI of 6d2b20f, with the
       controller's flow added, took 22 minutes and 2.33 CPU-hours on a clean
       clone and exited 0, and reruns of dc26cd3 and 5bd5492 (documents
       since) 24 and 26 minutes and 2.57 and 2.84 CPU-hours; four runs of the
       same figures before the flow took 18 to 24 minutes and 2.0 to 2.63
       CPU-hours. Not met: four of those seven passed 2.5 CPU-hours, and
       under the load of every run the divider bench at ff, -40 °C took 8.1
       to 12.1 of its 15 minutes, past half its
       time-out (failures 10.14).
     - The timed run of ``.ci/run`` on a clean clone recorded in the datasheet,
       section 8. Met with the cuts of W1 (section 7).
   * - V2
     - The first drawn ring topped out at 865 MHz at ss, 125 °C: every net ran
       along one 327 µm channel.
     - Stages in slices two bank columns wide, node tracks in phase order
       across the stages only, each node's units straight over its half
       stage, and band switches at 0.05 µm/fF (failures 10.1 to 10.3).
     - Row ``ring_range`` of ``signoff/scuclk_ring.toml`` on the extracted
       layout at both temperature ends of tt, ss and ff, and rows
       ``tuning_high``, ``tuning_low`` and ``band_overlap`` of bench osc on
       the same layout.
   * - V3
     - ``ring_range`` was judged on the schematic only, because the ring's
       bench holds the undrawn bias and buffers.
     - ``layout/bias.py`` and ``layout/cmos_buffer.py`` draw them, and both
       configurations list the three layouts.
     - The drc, lvs and pex checks of ``signoff/scuclk_ring.toml`` on all
       three cells, and row ``ring_range`` judged on their extracted layouts.
   * - V6
     - At ss the phase error ran from -55 to -102 ps over the ten cycles
       before the step, about 5 ps a cycle, so the static phase error was a
       mean over a ramp.
     - The drift is the loop's R1·C1 doublet (0.6 to 0.75 µs) settling after
       release. The bench now fails when the five cycles before the step
       drift by more than 1 ps a cycle. The settling run releases on cycle 3
       and steps on cycle 35, and read +0.24 ps a cycle at ss in a
       single-bench run (failure 1.7).
       The whole transistor loop of ``make loop-whole`` keeps release on
       cycle 6 and the step on cycle 20. Its last run at ss, made before the
       check, spread 22.8 ps over those five cycles, so it would fail there.
       It was not run again with the check.
     - ``pre_step_drift_ps`` of bench loop at tt, ss and ff.
   * - V11
     - The quiet tails (96/0.5 µm) and the stacked reference slow the fastest
       band, so a range sized without them would be spent twice.
     - The ring was sized and drawn with both in place (tails 96/0.5 µm, a
       stacked reference of two 125/0.5 µm devices at twice the current).
       The fixed part's filter and its start-up path are not built yet.
     - Row ``ring_range`` and bench osc as for V2.

7. Review of the drawn ring, the flow and the rest of the specification
=======================================================================

The drawn ring, the flow and the rest of the specification were read: the
ring, bias and divider netlists, the loop and model logs at tt, ss and ff, the
datasheet, ``signoff/``, ``.ci/run`` and the pending list, and CI was run on a
clean clone. W1 is answered by the CI cost work, and W2 to W7 and w8, on the
band search's choice and the drift it leaves, by the band chosen for room
(section 8).

.. list-table::
   :header-rows: 1
   :widths: 4 40 28 28

   * - No.
     - Failing case
     - Fix
     - Test or run
   * - W1
     - CI on a clean clone of 8dea353 took 33 minutes and 3.12 CPU-hours and
       failed, because the divider bench passed its 15-minute time-out at
       four of its six corner ends. Every divider and post-divider run
       simulated the extracted ring through its whole count.
     - The divider and post-divider benches run on one settled period of the
       ring alone's outputs, replayed into the buffers, with shorter holds
       per N and a step of at most 45 ps. The pump bench keeps two lead-in
       cycles, the ring bench shorter holds, the loop bench shorter runs
       around its ten cycles, the model bench one queue of three simulation
       slots, the flow one pin access, and sign-off starts bench runs on half
       the cores (``doc/failures.rst`` 11.1 to 11.8). No row, corner,
       temperature end, sample or fault was dropped and no time-out raised.
     - The timed run of ``.ci/run`` on a clean clone of 8c9525a (datasheet
       section 8): exit 0, 19 minutes, 1.47 CPU-hours, every bench's longest
       run under a third of its time-out, with the processor time of each
       bench tabulated.


8. Review of the band chosen for room
=====================================

The band search now counts the two candidate bands at the window's ends and
keeps the one with more room (datasheet section 6). Before any logic was
written, the changed plan was read by a reviewer given only the
specification and the plan, who worked the cases X1 to X6 through it. The
table below gives W2 to W7 and w8 of section 7 and those cases, with their
fixes. Model figures come from the bench model in the CI run of 55cef72
(datasheet section 8), and logic figures from ``tests/logic/run.sh``.

.. list-table::
   :header-rows: 1
   :widths: 4 40 28 28

   * - No.
     - Failing case
     - Fix
     - Test or run
   * - W2
     - The nearer count at the mid tap ignores the ring's compressive curve.
       At tt, N = 14 could be left in band 4 at 1.022 V with 7.3% to the
       window's top, and at ss N = 14 calibrated at -40 °C needed 1.46 V at
       125 °C.
     - The faster candidate is counted at the bottom tap and the slower at
       the top tap, and the band with more room is kept.
     - Logic bench cases room_n11, room_n14 and room_n17, where the two rules
       differ. The model bench prints the least room after drift for every
       lock point: 5.99, -0.12 and 5.68% at tt, ss and ff, against 4.69,
       5.84 and -0.50% with the nearer count (single runs of b7b5299, which
       still held the nearer-count controller).
   * - W3
     - Bandwidth and margin at drifted lock points were printed but judged
       nowhere.
     - The model bench prints them for the temperature, supply and combined
       drift cases, and the datasheet gives them (section 5.4). Those outside
       2.0 to 4.0 MHz or under 55° stand in ``signoff/pending``.
     - Bench model at tt, ss and ff, figures bw_drift, bw_supply and
       bw_combined.
   * - W4
     - With 32-cycle windows one count is 3.1% of the target, and the wrong
       band is taken with a probability near one half at tt, N = 17.
     - Room windows of 96 cycles, one count 1.04%.
     - Logic bench room cases at both count phases, each with its decision
       more than 2.25 counts from the tie.
   * - W5
     - Rooms in volts favour the steeper band.
     - Rooms compared in counts, as integers.
     - Logic bench room_n14.
   * - W6
     - A line through the 0.55 and 1.05 V counts lies above the curve at both
       ends, and warming moves a band's top and bottom unequally.
     - Counts at the window-end taps (8/36 and 24/36 of VDD), and a warming
       allowance per band pair from the oscillator bench.
     - Logic bench room_allowance_decides.
   * - W7
     - At a crossover the best least room is (span − step)/(span + step),
       8.1 to 10.1% at ss against up to 11.3% of drift.
     - No change to the step. A model case calibrates at every combination
       of the temperature and supply ends and moves to the opposite one.
     - Bench model, combined drift case at every N: no fall of lock at tt,
       ss and ff. Four calibrations at ss, -40 °C end in the gain error
       (``signoff/pending``, trim_code_cold).
   * - w8
     - The new step could overrun the lock time, the band error could come
       from a 32-cycle line, and b ± 1 could wrap in 3 bits.
     - Release at 1042 cycles. The band error comes from the 256-cycle trim
       counts. The last search window always counts an odd band, so only a
       count too fast at band 7 leaves one candidate, and no band outside 0
       to 7 is driven.
     - lock_time_us 24.04, 24.04 and 26.60 µs at tt, ss and ff. Logic bench
       room_band0_top and room_band7_bottom, which also check that no band
       beyond the end is driven.
   * - X1
     - With the whole allowance, a calibration at 125 °C, where warming is
       over, keeps the faster band with as little as 2% of room, which a
       supply rise then takes. At tt it moved N = 20 to band 1 at 0.49 V.
     - The allowance counts at half weight, which bounds the error to half
       of it for a calibration anywhere from -40 to 125 °C.
     - Logic bench room_half_allowance, which misses at full weight.
       Failure 12.2.
   * - X2
     - The room budget needs an overlap at 125 °C well beyond the
       specification's 10% of a span.
     - No new row. The drawn ring overlaps by 43.6% or more of a span at
       every corner, and the least room after drift is printed.
     - Bench osc (band_overlap) and the model's room table. The least room
       stands in ``signoff/pending`` (review_band_drift).
   * - X3
     - The band error took the window's top from a straight line, which
       lies above the compressive curve, so a target just beyond band 0's
       top was released and ended in the lock timeout.
     - The top is taken at 1.15 tap spans, inside every ring table's top.
     - Logic bench beyond_band0_top (misses with the old bound) and
       below_band7_bottom. Failure 12.3.
   * - X4
     - The taps are fractions of VDD, so at 1.71 V the bottom tap lies at
       0.38 V and the top at 1.14 V, which credits the faster band and
       docks the slower one by a few counts.
     - No fix here: the pump's window is not characterised at the supply
       ends, and a fixed tap needs a voltage reference that the design
       does not have. At ss (1.71 V) N = 16 is kept in band 1 at 0.505 V
       with a least room after drift of -0.12%, and the model holds lock in
       every case there.
     - Bench model room table at ss. Stands in ``signoff/pending``
       (review_band_drift).
   * - X5
     - Settling was planned for the longest move only.
     - Every move is measured. The slowest, downward ones, come within 2 mV
       in 9 cycles at tt, ss and ff, so all keep 18 cycles.
     - Bench park, park_settle over every move of the sequence.
   * - X6
     - A reference lost inside a room window leaves a wrong count.
     - Already handled: a lost reference sends the sequencer to wait for its
       return and starts the search again, and the fb count is Gray coded.
     - Logic bench room_reference_loss.

9. Review of the quiet ring's start-up path
==========================================

The fixed tail part's mirror gate is now filtered (400 kΩ and 2.5 pF to
vdd), and an LVT NMOS across the resistor, driven by the controller's
registered output fstart, shorts it in IDLE and STARTUP (datasheet sections
2, 3 and 6). The cases V4, V5, V7 to V10, V12 and v13 of section 6's review
are answered below. Before any circuit was changed, the plan was read by a
reviewer given only the specification and the plan, who worked the cases Y1
to Y6 through it. Model figures are the bench model's on the extracted ring;
start-up figures are the bench start's on the extracted ring, bias and
buffers; logic figures come from ``tests/logic/run.sh``.

.. list-table::
   :header-rows: 1
   :widths: 4 40 28 28

   * - No.
     - Failing case
     - Fix
     - Test or run
   * - V4
     - Jitter of 23.8 to 25.5 ps, 21 to 24 ps of it from noise on the tails'
       common gate, and a held-back ring whose filter drifted for
       microseconds after power-up.
     - The filter and its bypass in the drawn ring. The tails'-gate part
       fell to 7.0 to 7.1 ps and the estimate to 13.2, 11.2 and 13.7 ps at
       tt, ss and ff (bench model, CI run of 426013f).
     - Row ``jitter`` of bench model; rows ``start_gate`` and
       ``start_window`` of bench start.
   * - V5, V8
     - The V-to-I resistor's declared temperature law was never simulated.
     - The drawn ring's V-to-I resistor is res_high_po, whose declared law
       ngspice follows (7843.1, 8053.6 and 8531.6 Ω at -40, 25 and 125 °C,
       equal to the kit's coefficients), so the ring tables and lock_hold
       are already at the declared law. The filter's res_xhigh_po carries no
       DC current, and its declared law moves the filter corner from 159 kHz
       to 144 and 181 kHz and the jitter estimate by under 0.01 ps
       (arithmetic on the bias noise spectra). The drawn bank already grows
       by 1.125 a unit.
     - CTest ``kit_high_po_law``; row ``lock_hold`` of bench model.
   * - V7
     - The loop bench had never run at the crossings, and at ss, -40 °C,
       1.71 V its preset aligned the reference to a divider start-up edge.
     - The preset uses a feedback edge only with two or more ring edges
       before it, so the reference starts on the end of the dividers'
       partial first count. ``make loop-crossings`` runs the bench at both
       crossings, where it locked (lock error 78.9 and 95.8 ps).
     - CTests ``counted_edges_known`` and ``counted_edges_garbled``; the
       loop bench at tt, ss and ff in CI; the crossing table of datasheet
       section 5.9.
   * - V9
     - A local one-shot would spread with the passives and miss a short
       enable toggle, and a PMOS bypass would not turn on at ss cold.
     - fstart comes from a flop set from the sequencer's next state, and the
       bypass is an LVT NMOS of 0.42/0.15 µm with 0.85 to 0.98 V of
       gate-source voltage at the six corner ends (5 to 25 kΩ on; schematic
       operating points, single runs).
     - Logic bench cases filter_bypass and enable_toggle.
   * - V10
     - A start-up row run from power-up at six corner ends would cost about
       1.5 CPU-hours.
     - The row is split. The bias starts from a real enable edge with the
       ring held off but loading ib_ring with its own input devices, and
       the filter node must lie within 100 µV of its settled value at 2 µs.
       The running ring then starts from its operating point with the bypass
       closed, is released, and the first 32-cycle window after 18 settling
       cycles must lie within 0.15% of the ring before release. Band 7 at
       0.40 V is both the cheapest setting and the one where the fixed part
       carries the largest share of the tail. The loop bench presets every
       ring node, the filter node included, from an operating point at the
       run's own corner.
     - Rows ``start_gate`` (worst 2.99 µV, ss 125 °C) and ``start_window``
       (worst 0.019%, ss -40 °C), about 273 CPU-seconds a CI run.
   * - V12
     - A reference lost in STARTUP sent the sequencer into the band search
       early.
     - A loss seen in STARTUP restarts STARTUP with its full count, and the
       lost-reference bit is still raised. A loss in the last two cycles of
       STARTUP is seen after the synchroniser, when the search has begun, and
       goes through WAIT_REF as before, after the full 100 cycles.
     - Logic bench case reference_lost_startup.
   * - v13
     - res_xhigh_po's body is a behavioural source and noiseless in
       ngspice, so the filter resistor's noise was missing.
     - The bias noise run sets enable_noisy_r on ngspice's command line (it
       has no effect inside ``.control``) and checks two lone resistors
       against 4kTR within 3%. The filter resistor adds 0.13 to 0.15 ps to
       the tails'-gate part.
     - The lone-resistor check of bench model; CTests in ``test_noise``.
   * - Y1
     - A reference that gaps for 1 µs every 2.5 µs restarts STARTUP for
       ever.
     - No change. Every loss raises the sticky lost-reference bit, and a
       loop cannot lock on such a reference. Without a reference the
       controller, clocked by it, can do nothing.
     - Logic bench reference_lost_startup (the bit is raised).
   * - Y2
     - The bias-alone part did not carry the filter's 2.5 pF, so a late
       filter node at the release could be missed.
     - The bias run holds the ring itself, disabled, so ib_ring carries the
       pin diode, the bypass, the filter and the fixed part's gate, and the
       row judges the filter node, not the bias current.
     - Row ``start_gate``.
   * - Y3
     - A disable while the reference is lost could leave the filter
       discharged with the bypass open.
     - No change needed. The register port is clocked by the reference, so
       no write lands while it is lost, and reset sets fstart high
       asynchronously.
     - Reset test (fstart known and high in reset).
   * - Y4
     - The 400 kΩ adds its own noise to the tails' gate.
     - Counted (v13). It is 1 to 9% of the gate's noise density from
       10 kHz to 1 MHz.
     - Bench model, jitter_ring_bias_ps.
   * - Y5
     - The model cannot see the filter, and a preset from another corner
       would start the loop far off.
     - The start-up rows bound the filter's error at the first window, so
       the model's settled tables hold there. Presets come from an operating
       point at the run's own corner, temperature and supply.
     - Rows ``start_gate`` and ``start_window``; the loop bench's preset
       report.
   * - Y6
     - The filter resistor's declared temperature law is ignored.
     - Its effect worked out by arithmetic (V5, V8): under 0.01 ps.
     - None in CI.

10. Review of lock judged by the loop and the calibration range
===============================================================

The model judged lock by the lock bit alone, the gain code fell short at the
slow cold end of the range, and the transistor loop ran at a lock point the
controller never chooses. The cases A1 to A3, a4 and a5 below were found on
main at 5e6990f by reading the logs of a clean CI run. Before any logic was
changed, the new code range (Z3) and a ring regulator (Z1, Z2) were read by a
reviewer given only the specification and the plan. Model figures are the
bench model's, fitted to transistor block runs on the extracted ring, bias
and buffers.

.. list-table::
   :header-rows: 1
   :widths: 4 40 28 28

   * - No.
     - Failing case
     - Fix
     - Test or run
   * - A1
     - At ss the combined drift case N = 16 ended 0.12% off its target with
       the lock bit set, and lock_drops read 0. The ring table was clamped
       at the window's ends, so a lock point below 0.40 V was never
       simulated.
     - Ring tables from 0 V to 0.1 V under the supply, pump currents
       against cp_out, every hold judged on the ring phase against N
       reference cycles (0.5 ring cycles or 10 ppm while the lock bit is
       set counts as a fall, printed by name), and 40 µs holds after every
       drift. The case now settles at 0.399 V and holds, and no hold
       slips at tt, ss or ff (failure 14.1, CI run of e61f56d).
     - Row ``lock_hold`` of bench model at tt, ss and ff; CTests
       ``slow_slip_counts_a_fall``, ``locked_drift_counts_none`` and
       ``lock_below_window_reached`` with the hold judgement and pump shape
       tests in ``test_model``.
   * - A2
     - The gain trim read a count difference of 86 at ss, -40 °C (N = 11)
       against the 85 that code 8 covered, so the loop stayed parked with
       the gain error inside the specified range.
     - Q = 630 with code 7 to 15 (Z3, failure 14.4). The combined cases'
       calibrations at both temperature ends and both supply ends are
       judged by the bandwidth and phase margin rows.
     - Logic cases ``gain_range_fast_end``, ``gain_beyond_fast_end``,
       ``gain_range_slow_end`` and ``gain_beyond_slow_end`` (directed) and
       ``code_delta_41``, ``delta_40_beyond``, ``code_delta_96`` and
       ``delta_97_beyond`` (Verilated); the exhaustive gain code test; rows
       ``bandwidth_low``, ``bandwidth_high`` and ``phase_margin`` of bench
       model over 134 lock points a corner.
   * - A3
     - The loop bench preset the band whose middle lay nearest 1 GHz, not
       the controller's band, at ss and ff.
     - The bench chooses the band by the controller's rule on ring-alone
       runs, and presets the floating band plates with the ring's start
       push so that the held runs settle there (failure 12.9).
     - Rows of bench loop at tt, ss and ff (band 2, 0 and 3, the model
       controller's bands for N = 20 at each corner); CTests
       ``measure_bracketed_control_known`` and
       ``measure_bracketed_control_garbled``.
   * - a4
     - Datasheet 5.3 gave superseded room figures, and section 8's CPU
       table had a short row and a long one.
     - Both mended.
     - Datasheet sections 5.3 and 8.
   * - a5
     - The divider and post-divider crossing runs predated the replayed
       clock decks.
     - ``make crossings`` rerun on 7b75b05. Every block met its row except
       the park driver's mid-to-bottom move at ssc (2.08 mV against 2 mV),
       which stands in ``signoff/pending``.
     - Datasheet section 5.9.
   * - Z3
     - Q = 640 with code 7 to 15 left the fast end 8.9% short of the gain
       error.
     - Q = 630.
     - As A2.
   * - Z1, Z2
     - A regulated ring rail would need a reference whose temperature law
       follows the ring's need, and leaves the tails no headroom at 1.71 V.
     - Regulator withdrawn. Supply rejection stays open as the stretch row
       ripple_jitter.
     - None. The stretch row is printed by bench model.
   * - Z4
     - CI had little processor time left for new figures.
     - The pump against cp_out is one .dc shape at code 11, and the tables
       add three points a band (0 and 0.2 V, 0.1 V under the supply). A
       coarser window grid was tried and dropped (failure 14.5).
     - The CI run of datasheet section 8, timed with ``/usr/bin/time``:
       5257 s of user time against 5400 s, and 5329 s on ca20ef5.

After the change was built, the changed plan was read once more by a fresh
reviewer given only the specification and the plan, by reading and
arithmetic. Its cases B1 to B9 are answered below, with figures from the CI
run of datasheet section 8 (model bench, fitted to transistor block runs)
unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 4 36 32 28

   * - No.
     - Failing case
     - Fix or reason for none
     - Test or run
   * - B1
     - The pump's unit current follows the running supply while the trim
       cancelled the supply it ran at, so a trim at 1.89 V run at 1.71 V
       takes fc down by 9.5%, below 2.0 MHz at the budget's low edge.
     - Not changed. The supply drift cases keep 2.25 to 3.47 MHz over the
       three corners. With temperature moved too, the combined cases reach
       1.63 MHz at ss, which stands in ``signoff/pending``
       (drift_bandwidth_combined). Raising fc by R1/Rref is left for a
       circuit change.
     - Model bench, bw_supply and bw_combined figures.
   * - B2
     - The ring tables and the pump shape come from the corner's supply, so
       after a supply ramp the table's top lies up to 0.18 V off the running
       supply.
     - In part. The plant reads the up current at cp_out less the supply's
       move, so the pump stops sourcing at the running supply's reach. The
       ring's table stays at the corner's supply moved by pushing. No moved
       lock point lies above 1.20 V at tt, ss or ff. Tables at both supply
       ends would cost about 250 CPU-seconds a corner, which CI does not
       have, and the case stands in ``signoff/pending``
       (model_supply_tables).
     - Model bench drift log.
   * - B3
     - A sliding 128-cycle detector cannot see a frequency error under
       0.78%.
     - No change needed. The controller accumulates the count error from
       the rise of lock and clears at two (datasheet section 6), so 0.5%
       clears lock in about 8 µs.
     - Logic bench cases ``stuck_half_percent`` and ``lock_slip``; planted
       fault ``logic_sliding_lock_window``.
   * - B4
     - A feedback cycle slipped during the 100 µs move leaves one count,
       which the detector forgives, and the hold after the move does not
       see it.
     - The ring phase is judged over the move as well. An excursion of half
       a feedback cycle (N/2 ring cycles) from N reference cycles while the
       lock bit is set counts as a fall. The largest at ss is 0.13 ring
       cycles (replay of the CI run's parameters).
     - CTest ``ramp_excursion_known_answer``; row ``lock_hold``.
   * - B5
     - Windows sampled at reference edges can leave Δcount two counts off,
       which exceeds the rounding budget.
     - No change. The model runs the Verilated controller with its own
       counter, so the bandwidth rows include the real quantisation at 134
       lock points a corner and meet 2.0 to 4.0 MHz.
     - Rows ``bandwidth_low`` and ``bandwidth_high``.
   * - B6
     - The fast end keeps 9.8% to the last code-15 count (45 against 41).
     - No change. The spare is taken to the first count that raises the
       error (40), 11% below 45. No lock point of the CI run uses code 15.
     - Logic cases ``gain_range_fast_end`` and ``gain_beyond_fast_end``.
   * - B7
     - round(630/Δcount) has ties at 60 and 84.
     - No change needed. The logic rounds half up (Δcount·(2k − 1) ≤ 1260
       for code k), checked against floor(630/Δcount + 1/2) for every pair
       of counts.
     - ``tests/logic/gain_code_tb.sv``.
   * - B8
     - Between 0.38 and 0.40 V the local slope is a parabola through 0.2,
       0.4 and 0.5 V, across the V-to-I's turn-on.
     - No change. Every trimmed lock point of the CI run lies at 0.486 V or
       above. The one moved point at 0.399 V is a drift figure, listed in
       ``signoff/pending``.
     - Model bench lock tables.
   * - B9
     - The loop bench chooses on exact tap frequencies, while the
       controller's counts carry one count of error, so a near tie could go
       either way.
     - No change. At N = 20 the half-weighted rooms differ by 9.8, 4.0 and
       2.7 counts at ss, tt and ff, and the bench's band is the model
       controller's at every corner.
     - Loop bench log (counts and rooms); datasheet section 5.2.

11. Review of the drawn detector, pump and filter
=================================================

The detector, the pump and the filter were drawn and then simulated as
extracted layout in every bench. The cases below were found by reading the
logs and extracted netlists of single bench runs with ``signoff sim`` on the
drawn blocks; the fix of each was run the same way before the CI run of
section 8. No architecture changed, so no separate reviewer read them.

.. list-table::
   :header-rows: 1
   :widths: 4 40 28 28

   * - No.
     - Failing case
     - Fix
     - Test or run
   * - D1
     - The park buffer's input ran about 500 µm across the pump and carried
       80 fF, 9 fF of it to a down sink's gate and 6 fF to the replica
       tail's bias. The model's filter fit ended 7.7% off at ss and 12.7%
       at ff, and the model and loop benches stopped.
     - Park buffer beside its input switch, replica beside it
       (failure 15.4).
     - The model and loop benches' filter fit (5% tolerance) at tt, ss and
       ff.
   * - D2
     - cp_out coupled by 8.0 fF to dummy and 7.3 fF to up_drain, which
       follow cp_out only below the park buffer's bandwidth; the fit was
       5.23% off at ff.
     - Two empty tracks and a vss track on each side of cp_out (2.9 and
       2.7 fF); C2 from 13.0 to 12.0 µm for the drawn pump's 50 fF.
     - Filter fit at tt, ss and ff (3.7, 3.0 and 3.8% off); row
       ``phase_margin``.
   * - D3
     - The drain buses ran 250 µm and carried 104 and 85 fF; the model
       agreement at ff rose to 19.93%.
     - Arrays beside the steering switches (41.5 and 42.8 fF,
       failure 15.5).
     - Row ``model_agreement``.
   * - D4
     - The minimum steering drivers on the drawn switch gates left a static
       phase error of 77.55 ps at ss (lock point 0.601 V).
     - Steering drivers at twice their width (failure 15.6).
     - Rows ``static_phase_error`` and ``pump_offset``; the pump bench at
       0.5 to 1.0 V on cp_out.
   * - D5
     - The drawn detector's reset pulse is 1.6 times the schematic's at
       every corner.
     - No change (failure 15.7).
     - Model bench reset run; rows ``reference_spur`` and ``jitter``.
   * - D6
     - A long pulse of the drawn pump delivers about 68 µA a unit of offset
       at ff, where the model takes 89 µA from its operating-point table
       (75 µA for the schematic pump).
     - Not mended; open in ``signoff/pending`` as ``pump_pulse_gain``.
     - Row ``model_agreement`` (18.20% at ff against 20%).
   * - D7
     - The pump bench's null moved by up to 15 ps with its step limit on
       the drawn detector.
     - trtol = 0.5 at a 200 ps limit over ten cycles (failure 15.3).
     - Row ``pump_offset``; a run at trtol = 1 and 10 ps at tt and ff.
