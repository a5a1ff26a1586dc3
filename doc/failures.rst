===============
Design failures
===============

Each entry records a design failure met while building scuclk, with its cause
and the fix that was made. They are kept so that the same slip is not made
twice. Every figure in section 1 comes from the loop bench program or the
behavioural loop, and every figure in sections 2 to 5 from transistor-level
simulation of the schematic in the development bench of the block concerned
(``benches/dev/``). None comes from an extracted layout or the model.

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

2. Ring
=======

2.1 Tails in deep triode
------------------------

With pfet_01v8 loads the diode-connected PMOS (threshold near 0.95 V) held the
ring nodes near 0.73 V at tt, so the tail transistors had 12 mV across them and
carried 50 µA instead of 620 µA. The loads are now pfet_01v8_lvt at L 0.35 µm
with an nfet_01v8_lvt input pair, which lifts the node common mode to about
1.0 V and leaves the tail 0.16 V.

2.2 V-to-I compressed when slow and cold
----------------------------------------

At ss, -40 °C and 1.71 V the native follower's mirror diode fell to 0.85 V and
the follower left saturation near vctrl = 1.2 V, halving the slope at the top of
the window. A wider low-threshold diode and a longer degeneration resistor keep
the slope within 4% of its mid-window value.

2.3 Band switches too wide
--------------------------

Switches of 0.25 µm per fF of unit put enough off-state junction capacitance in
series with the units to slow band 0 by 8% at tt. They are now 0.12 µm per fF,
which keeps their on-resistance time constant under 5 ps.

2.4 Band bench drove the wrong band
-----------------------------------

The bench computed the band levels from a vector of the operating-point plot,
which is out of scope after the first transient, so every "band 7" run was band
0. The supply now travels in a string variable, and every measure is preset to
-1 and checked.

2.5 Buffer duty cycle from mirror offset
----------------------------------------

The first cmos_buffer had a mirror offset that gave a duty cycle of 0.29 with
band 7 at vctrl 0 V (tt) and 0.445 at ff. Mirrors at L 0.3 µm fixed the offset
but could not follow 2.1 GHz. They are at L 0.2 µm with a 140 µA tail and a
2.4 times pull-up mirror.

3. Bias and charge pump
=======================

3.1 Start-up device without a model bin
---------------------------------------

A pfet_01v8 of W 0.42 µm and L 20 µm in the bias start-up stopped the ss runs
with a BSIM4 parameter check. At L 15 µm every corner accepts it.

3.2 Native devices at an unbinned length
----------------------------------------

nfet_03v3_nvt at L 1 µm has no model, since the kit bins it from 0.5 to 0.9 µm.
Every native device is drawn at L 0.9 µm.

3.3 Up switches starved of overdrive
------------------------------------

Standard-threshold PMOS switches dropped 0.29 V at code 10, which would push the
up sources out of saturation near 1.2 V. They are pfet_01v8_lvt at L 0.35 µm,
the shortest length the kit bins for that device.

3.4 Offset of the unit-current amplifier
----------------------------------------

The amplifier that forces the supply fraction across Rref had 7.5 mV of
systematic offset (2% of Iunit) because its mirror sat 0.2 V above the follower
gate it drives. A long low-threshold mirror brought it under 1% of Iunit.

3.5 Park move short of the tap
------------------------------

The first park moves ended 1.7 mV (tt) and 2.3 mV (ss) below the tap because the
park boost PMOS had a series source switch. The boost is now switched at its
gate, and the moves end within 0.7 mV.

3.6 Park dead zone when slow and cold
-------------------------------------

With standard-threshold park gates the move stalled 115 mV short of the tap at
ss, -40 °C and 1.71 V, where both devices of each gate sit near threshold around
1.0 V. The four park gate devices are low-threshold.

3.7 Park driver ringing against C1
----------------------------------

The park driver then rang against C1 for about 470 ns at the same corner. A
larger Miller capacitor or more boost current made it worse. The Miller
capacitor now drops from 1 pF to 0.25 pF while parked, and the full 1 pF stays
in while the loop runs, because a fixed 0.25 pF made the running buffer ring at
ff.

4. Phase-frequency detector
===========================

4.1 Step in the gain at zero phase
----------------------------------

With 0.42 µm arm gates the set gate of the later input recovered after the reset
had arrived, so up minus down stepped by 35 ps across zero phase. Wider arm and
set gates finish re-arming before the reset, and the gain through zero is 0.98 to
1.00 at every corner.

4.2 Output pairs 40 ps apart
----------------------------

Symmetric NAND latches put each output's full gate load on its partner and gave
40 ps between up and upb at tt. Small cross-coupled hold devices and wide
switching devices bring it to 27 to 29 ps at tt. It is still 40 to 43 ps at ss.

4.3 Reset delay spread over corners
-----------------------------------

An inverter chain with high-threshold pull-ups spread by 1.74 times from fast to
slow, which does not fit the 250 to 400 ps window. A res_high_po feeding an
inverter with a strong low-threshold pull-down gives 1.62 times, and the reset
measures 252 ps at ff and 399 ps at ss, on the edges of the window.

4.4 Latches powered up paired with the next cycle
-------------------------------------------------

At some sizes and corners the DC solution left one output latch set, so a ref
edge paired with the following fb edge. ``.nodeset`` did not hold at ss and
-40 °C. The development bench starts both detectors idle with ``.ic``.

5. Dividers
===========

5.1 Post-divider duty cycle when slow and cold
----------------------------------------------

The first output path delayed the rising output edge 33 ps more than the falling
one, so the divide-by-1 high phase fell to 404 ps (ratio 0.808) at ss and
-40 °C, just above the 0.8 limit. The merge gate, predriver and driver were
rebalanced, and the block now adds 2 ps of duty error at that corner.

5.2 False runt in the post-divider bench
----------------------------------------

An output edge that straddled the start of the measuring window crossed 20% of
the supply inside it but 50% before it, and was counted as a runt. Crossings are
now counted only between the first and last mid-supply crossings.

5.3 Kick-back onto the divider clock
------------------------------------

Widening the evaluation NMOS of every TSPC flip-flop by 1.5 times raised the
bump on the third cell's clock from 0.16 V to 0.49 V at ss and -40 °C, because
the next cell's clocked devices kick back onto it. The widths were restored.
