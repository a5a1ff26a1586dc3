===============
Design failures
===============

Each entry records a design failure met while building scuclk, with its cause
and the fix that was made. They are kept so that the same slip is not made
twice.

1. Loop bench
=============

1.1 Band sweep in one deck
--------------------------

The first preset search put all 24 ring instances (eight bands at three control
voltages) in one deck. It ran for over six minutes and took 3.5 GB, because the
instances shared one large sparse matrix and every node was saved. Each point is
now a short run of its own with only the measured node saved, and the band is
found by stepping from band 3 towards the target, which takes five runs of a few
seconds at tt.

1.2 No operating point for the oscillator path
----------------------------------------------

The open-loop oscillator path (ring, buffers, both dividers, detector load) found
no DC point: gmin and source stepping failed and ngspice fell back to a slow
transient operating point. The dividers' dynamic nodes have no DC path. Every
run of the loop bench now starts from power-up (``uic``), with only the control
voltage, the filter and one ring node given initial values, which is also the
start that the IP sees.

1.3 Slow tail after an unaligned start
--------------------------------------

The first behavioural loop started 6 ns off in phase. The zero at 284 kHz leaves
a tail with a time constant near 600 ns, so the lock error over the last 20
cycles only just met 200 ps after 1.8 µs. The reference is now aligned to the
first feedback edge of an open-loop run of the same oscillator path, and the
control voltage is preset by a secant on that path, so the loop starts near lock
and the 1 ns step dominates what is left.
