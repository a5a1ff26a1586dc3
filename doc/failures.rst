===============
Design failures
===============

Each entry records a design failure met while building scuclk, with its cause
and the fix that was made. They are kept so that the same slip is not made
twice. Figures in sections 1 to 6 come from transistor-level simulation of the
schematic (the loop bench, the sign-off benches or the development bench of the
block concerned), and figures in sections 7 to 9 from the controller's RTL or the
loop model, as each entry says. Section 10 covers the drawn ring, and its
figures come from the extracted layout where they say so.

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

1.4 Preset from a ring still starting up
----------------------------------------

The loop bench took its first control voltage from 40 ns runs of the ring
alone, measured from 15 ns, while the bias was still settling. Those runs read
7% fast at tt and ff (1072 MHz against 999 MHz in the open loop at 0.80 V), so
the preset took four open-loop runs of 160 ns each, a short closed-loop run
then aligned the reference, and the bench ran 22 minutes a corner in CI. The
open loop also ran some 500 ppm from the closed loop before release, because
bias and pump start up differently without the detector. The ring alone now
runs 120 ns and is measured from 90 ns, which lands within 1% of the loop.
The preset runs are the closed-loop deck itself with the pump code held at
zero, two at once, and two runs that bracket the target on the same divider
phase give the preset by interpolation, so the alignment run is gone.

1.5 Release on a pump still starting up
---------------------------------------

With the pump code released on cycle 5 and the step on cycle 18, the release
kicked the phase by about 200 ps at ss, 125 °C, against about 65 ps with
release on cycle 6. The loop was still recovering over cycles 13 to 17, and
the static phase error read 123.7 ps (limit 120 ps), against 87 ps with
release on cycle 6. Release stays on cycle 6 and the step on cycle 20.

1.6 Static phase error counted as model disagreement
-----------------------------------------------------

model_agreement compared the raw phase errors, so the transistors' static
phase error (17 to 90 ps), which the model does not carry, counted as
disagreement on the step, and at ss, 125 °C, so did the loop's drift before
the step while the bias still settles. With the held-run preset the figure
read 19.9% at ss against its limit of 20%, of which 9 points were the settled
error before the step. Each response is now taken from its own settled mean
before the step, and the static phase error keeps its own row. Taken this way
from the same traces, the ss run reads 10.8% in place of 19.9%, and the tt and
ff runs of the CI run before it 9.3% and 10.3% in place of 13.3% and 14.6%.

1.7 Whole transistor loop over its time-out
--------------------------------------------

On the extracted ring, bias and buffers the closed transistor loop of 53
reference cycles took 40 minutes wall and 51 CPU-minutes at tt and 28 minutes
and 35 CPU-minutes at ss, beside other runs, and in a CI run on the schematic
ring the bench had already passed its 40-minute time-out at ff. The bench now runs the two runs
that the specification allows in its place: the settling run, with the
detector, pump, filter and bias on transistors and an XSPICE oscillator and
dividers fitted at the corner, and ten reference cycles of the whole loop on
transistors. The whole loop stays as ``make loop-whole``.

1.8 Pump released on the detector's power-up state
---------------------------------------------------

The first ten-cycle run released the pump half a cycle before cycle 1. The
detector's first edge pair arrives at 0.15 ns, while its flip-flops still
power up, and one of them was left set, so the pump ran at full current for
10 ns and cycle 1 read 4.07 ns of error. The pump is now released before
cycle 2, after a whole edge pair has cleared the detector, and cycle 2 reads
5.8 ps at tt.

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

2.6 Open bank plates take their level from the start
----------------------------------------------------

An off unit's bottom plate has no DC path but its off switch. Started from a
supply ramp the plates couple up to about 1 V and band 0 ran 5% faster than from
the DC point, where they sit near 0 V. In silicon the ramp level leaks away in
milliseconds. Gated leakers from plate to node fixed the level but added about
50 fF of gate capacitance a node (band 0 at ss, -40 °C, fell from 1418 to
972 MHz), so they were removed. Every bench point starts from its DC point, which
is the leaked level, and the plates' capacitance to substrate is in the
schematic.

2.7 Tail current rising with the supply
---------------------------------------

With a diode reference (drain near 0.8 V) against tails at 0.1 to 0.4 V, and an
L 0.5 µm PMOS mirror in the V-to-I, the tail current rose 12% from 1.71 to 1.89 V
and the ring 8.1% at tt. The reference now has its drain held at the tails' own
voltage by a cascode whose gate follows a replica load, and the mirror is
L 1 µm. Pushing fell to 3.4 to 4.5% at tt.

2.8 Replica balanced while the tails switch
-------------------------------------------

A replica at the stages' balanced common mode set the reference drain 0.12 V
below the oscillating tails' average, because each tail follows the higher of
its two inputs. At ss and -40 °C the tail current then ran away to 4.5 mA in
oscillation. The replica load runs at a third of the stages' current density,
which lifts its level by the same 0.12 V.

2.9 Slow V-to-I mirror
----------------------

An L 2 µm mirror halved the supply error again but put the pole from vctrl to the
tail current at 22 MHz, 9° of lag at 3 MHz. The mirror is L 1 µm, with its pole
at 82 MHz (tt) and 93 MHz (ss, -40 °C). A cascode on the mirror output had no
headroom at 1.71 V.

2.10 Settling after the DC start
--------------------------------

With 96/0.5 µm tails the tails' gate recovered from the oscillation's start with
a 3 to 5 ns time constant, and the first tuning tables stopped on a frequency
still moving. The tails are 64/0.35 µm with twice the reference current, and the
table waits 3 ns and three cycles and reruns a point that still drifts by more
than 1%.

2.11 Reference noise on the tails' gate
---------------------------------------

The jitter estimate gave 27 ps against 15 ps. Most of it was noise on the tails'
common gate, which moves all three tails together, from the bias block through
the fixed part and from the tail reference. The fixed part's mirror gate was
filtered at 160 kHz (400 kΩ and 2.5 pF to vdd), which the control path cannot
be. The reference then carried 92% of that noise, mostly flicker. It was made to
run at twice the current (1/1.72 of a tail) as a stack of two devices at the
tails' length with four times the area, and the tails went from 64/0.35 to
96/0.5 µm. The estimate at tt fell from 27.0 to 11.7 ps. That ring was held
back (entry 2.15).

2.12 Large tails slow the fastest band
--------------------------------------

Tails of 128/0.7 and 192/0.7 µm made band 0 at ss, -40 °C 13 to 25% slower
while the other bands sped up, until band 1 ran faster than band 0 and the osc
bench stopped. With the tails' drain junction set to zero band 0 came back, so
the tail node's capacitance was the cause. The tails were set at 96/0.5 µm.

2.13 Reference longer than the tails
------------------------------------

A single reference device at twice the tails' length moved the mirror ratio,
and band 2 at tt fell from 1075 to 813 MHz. The reference was made a stack of
two devices at the tails' own length, sized by width for the ratio.

2.14 Lock lost when warming after a cold calibration
----------------------------------------------------

At ss, loops calibrated at -40 °C in the upper half of a band (N = 12 in band 4,
N = 15 in band 3) needed vctrl above 1.2 V at 125 °C, so the model's drift case
lost lock. The ring slowed 4.5 to 10.7% at fixed vctrl, most where the V-to-I
current dominates, because its res_high_po resistor rose 9% over the range, and
the slow bands stepped by 1.24, so a pick could sit 12% above its band's mid
tap. In the held-back ring the V-to-I resistor was res_xhigh_po, the units grew
by 1.125 from 36.6 fF for even steps, and the stacked reference gave about 5%
less current at ss, -40 °C, and no drift case lost lock. Note that the kit declares a temperature coefficient of
-1.47e-3 on res_xhigh_po, but its body is an expression resistor and ngspice
gives it flat (17.79, 17.80 and 17.77 kΩ at -40, 25 and 125 °C, ss). If
silicon follows the declared coefficient, the drift turns the other way. That
case has not been simulated.

2.15 Filtered tail part drifting after power-up
-----------------------------------------------

The ring of entries 2.11 to 2.14 met the jitter row in the model, but its
fixed-part filter (400 kΩ and 2.5 pF, 1 µs) starts from power-up far from its
operating point and settles over several microseconds. In the divider bench the
counts came out fractional (10.3 for N = 10, 9.0 for N = 17) at three of six
runs, and the loop bench preset band 0 at 0.71 V where the settled tables put
1 GHz in band 2 near 0.98 V. The controller's 2 µs start-up would also run the
band search on a drifting ring. That ring was held back, included by no
bench, and the ring of entries 2.6 to 2.10 was kept until the start-up held
the filter's resistor shorted while the bias starts. The filter then came
into the drawn ring with that bypass, and the held-back copy was removed.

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

3.8 Park driver slow when slow and cold
---------------------------------------

The mid to low move ended 2.1 mV from its tap 320 ns after the move at ss,
because the 100 µA boost sink slews C1 at about 2 mV/ns, and at ss, -40 °C the
driver rang (55 mV at 320 ns). A larger parked Miller capacitor made it worse
(92 to 102 mV), and removing it helped (5.5 mV). A 200 µA sink with 40 boost
units still left 5.4 mV at ss, -40 °C and 14.7 mV at ff with high passives,
where the bias unit is about 6.5 µA and the amplifier recovers its output stage
from the rail slowly. While parked, the amplifier and its mirror now run at four
times their current, which keeps the stage balanced, and every move ends within
0.33 to 1.07 mV at every corner and crossing. A parked tail boost alone moved
the parked output by 22 mV and was dropped.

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

5.4 Hold race in the modulus flip-flops
---------------------------------------

At ff and -40 °C with the ring slowest (band 7, 0.4 V), one period of N = 19
counted 11, and a rerun counted N = 17 as 9. Cell 3's own output rises 40 ps
after its clock there, and the first-stage pull-down of its modulus flip-flop
discharged before the next node had evaluated, so the cell's weight of 8 was
lost for two periods. The same race put a glitch on fb at ff, -40 °C with high
passives. The first-stage pull-down of all four cells is L 0.5 µm, which has a
whole clock period to act, and the row ``divider_range`` at ff and -40 °C keeps
the case.

6. Sign-off benches
===================

6.1 Carried values lost at the first transient
----------------------------------------------

Vectors made after a ``tran`` belong to its plot, so ``destroy all`` dropped the
values that the post-divider bench carries from run to run and its control
voltage search never moved. Every carried vector is now made before the first
transient. A vector named ``frequency`` also fails, since that is a scale name.

6.2 Time step too small at the stop time
----------------------------------------

ngspice 45 ended every post-divider run at ss with "Timestep too small" at
exactly the stop time, whenever the stop time was a whole multiple of the
print step. Every deck now stops half a step off that grid.

6.3 A failed measure voids the run
----------------------------------

Sign-off voids a run on any failed measure whose result is used, so an edge
search that runs past the last edge voided the divider run. The divider bench
measures exactly three feedback edges a window, which always exist in 3.5 output
periods.

7. Controller
=============

7.1 Commanded lock fall one cycle late
--------------------------------------

The lock detector saw a retarget only through the sequencer's registered state,
so lock was still high in the cycle after the write. The write decode now clears
the detector on the write edge itself.

7.2 Unknown test on a concatenation
-----------------------------------

In Icarus 13, ``$isunknown`` on a concatenation of the controller's outputs
returned 1 with every bit known. The reset test compares each bit with 0 and 1,
and both forms were checked to catch an unknown planted on a copy.

7.3 Lock output timed as a reference-domain path
------------------------------------------------

The first routed run of the flow ended with -5.56 ns of setup slack at the
slow corner, on the path from the fb-domain loss flag through the lock gate
to the lock port. With the port's output delay taken against clk_ref, the
timer aligned a 4.5 ns fb edge 0.5 ns before a 20 ns reference edge. The
flag changes on fb whatever the reference does, so lock is asynchronous to
both clocks and the user reads it through a synchroniser. Its fb part was
then bounded by one fb period like the other crossings, which gave -0.78 ns,
because the bound still counted the port's 4 ns output delay. The lock port
now has an output delay of 1 ns, and the routed slack is positive at both
corners.

8. Loop model
=============

8.1 Control voltage without compliance
--------------------------------------

With the ring stuck, the first plant drove vctrl to 20 V, since its pump had no
compliance. The up source now turns off above VDD − 0.25 V and the down sink
below 0.25 V on cp_out.

8.2 Reset without an edge
-------------------------

Verilator never fired the controller's asynchronous reset when rst_n started
low, so the post-divide select read 000 until the first clock. The bench drives
rst_n high and then low.

8.3 Open-loop gain a factor of 2π high
--------------------------------------

The first open-loop gain used s/2π in place of s and gave 14.6 MHz and −0.8° for
the planned loop. With KVCO in Hz/V, the pump's Icp/2π already cancels the 2π.
The CTest case of the planned loop (2.82 MHz, 66.0°) catches it.

8.4 Filter without its wire loads
---------------------------------

The filter fitted at tt gave C2 0.585 pF and C3 0.129 pF against 0.6 and
0.15 pF planned, because the wire loads that the filter's comments subtract were
not in the netlist. Estimated wire loads of 15 fF on cp_out and vctrl are now in
``spice/loop_filter.spice``.

8.5 Phase lost in the ring's control path
-----------------------------------------

The model first took KVCO as flat with frequency. The path from vctrl to the
tail current acts as a pole at 31 to 76 MHz and costs 3 to 7° at the crossover,
so the phase margin at ss fell from 57.8 to 51.7°. The pole is measured at each
corner and carried in the loop gain, and the filter is C2 0.4 pF with R1
9.8 kΩ.

8.6 Simulator note inside a measured line
-----------------------------------------

At ss the pump table stopped on "idle_8 is not a number", because ngspice
printed a gmin-stepping note into the echoed line. The deck writes its figures to
a file of its own.

9. Jitter estimate
==================

9.1 Ring started from zero
--------------------------

The first kick run started the ring from zero volts, and its period still moved
from 984 to 991 ps at 60 ns while the bias and the tails' gate settled, so the
kicks' phase shifts sat on a drift. The ring starts from its balanced operating
point with a small nudge into one output, and its period settles within 0.01 ps
in 10 ns.

9.2 Kick step read across earlier kicks
---------------------------------------

The node's voltage step was first read as the kicked run minus the free run at
the end of each pulse. After the first kick the two runs differ in phase, so a
good kick failed the sign check on a steep edge. The step is now the change of
that difference across the pulse.

9.3 Noise spectrum not in the current plot
------------------------------------------

After ``noise`` in a control block ngspice leaves its summary plot current, and
the spectrum vector was not found. Each spectrum is written after ``setplot`` of
the analysis concerned.

9.4 Noise on the tails' common gate
-----------------------------------

The first estimate gave 20.6 ps at tt against the limit of 15 ps. Most of it
came from the tail reference's diode (4/0.5 µm, 12:1 into each tail), whose
noise on the tails' common gate moves all three tails together, and later from
the bias block through the 40 µA fixed tail part. It cannot be filtered on that
node, because vctrl reaches the tails through it.

10. Ring layout
===============

10.1 One long channel for every net
-----------------------------------

The first drawn ring put every device in two rows with one 327 µm routing
channel, every net on a metal-2 track along it, and the banks under the
stages. Extraction put 68 fF on each inner node and 103 fF on each output
against the schematic's 17 and 27 fF, and the fastest band's top at ss fell to
909 MHz at -40 °C and 865 MHz at 125 °C (extracted layout, ring bench). The
ring was redrawn with the stages side by side in slices as wide as two bank
columns, the six node tracks only across the stages, and each node's column
of units straight over its own half stage.

10.2 Neighbouring tracks in antiphase
-------------------------------------

In the redrawn core the node tracks were first laid in the order p1, n1, p2,
n2, outp, outn at a 0.7 µm pitch. Each node then had about 6 fF to its
neighbours, which are its own complement or 120° away, and the fastest band's
top at ss, 125 °C was 1067 MHz (schematic control part around the extracted
core). Removing the node-to-node capacitors alone gave 1226 MHz. The tracks
are now in phase order (p1, p2, outp, n1, n2, outn), so neighbours are 60°
apart, at a 1.0 µm pitch.

10.3 Open bank plates load the fastest band
-------------------------------------------

In band 0 every unit hangs on its node through the bottom plate's own
capacitance, which the extraction gave as 2.0 to 3.6 fF of plate and wiring
plus the switch's drain junction, about 28 fF a node over seven units. With the
switches at 0.10 µm/fF the extracted core ran the fastest band at 1067 MHz, and
without those capacitors at 1188 MHz (ss, 125 °C). The switches are now
0.05 µm/fF, which halves the junction and keeps Ron·C under 14 ps. With 10.2
the fastest band's top at ss is 1249 MHz at 125 °C and 1341 MHz at -40 °C
(extracted layout, ring bench of signoff/scuclk_ring.toml).

10.4 Rules of the MIM bank
--------------------------

Units spaced by the capm rule (0.84 µm) failed capm.2b, which asks 1.2 µm
between bottom plates, and capm.11, which keeps unrelated metal 3 1.34 µm from
a capm. A switch's drain via placed 0.93 µm from its own unit counted as
unrelated too. The plates are 1.3 µm apart, and each switch stands 1.5 µm from
its unit with a metal-3 strap into the plate. The planted layout fault
``tests/faults/layout_plate_spacing.patch`` puts the spacing back to 0.9 µm, and
the ring configuration's drc check must catch it.

10.5 Tall fingers out of reach of a tap
---------------------------------------

Tails drawn as six 16 µm fingers over one substrate tap rail failed Magic's
LU.2 (n-diffusion within 15 µm of a p-tap). Tap columns now stand at each
slice's edge, and between the control part's tall devices.

10.6 Drawn bias starting later
------------------------------

The extracted bias block starts about 20 ns later than its schematic at ss,
125 °C (the core's gate_n rises at 38 ns against 18 ns), because the
start-up's weak pull-up charges the extra wiring on its kick node. The model's
divider-latency run (60 ns from power-up) then saw its buffer start at 47 ns
and gave fewer than two feedback edges. That run is now 100 ns long and takes
its last two edges. The start-up is well inside the controller's 2 µs
start-up step, so the circuit was not changed.

10.7 Divider bench ending on its last edge
------------------------------------------

At ss, -40 °C on the drawn ring the divider bench missed the third edge of
N = 20 on the slowest setting, because its run ended one clock period after
that edge and the clock period is taken at 25 ns, while the quiet ring's tail
node still settles. The run now ends ten clock periods after the last edge that
it checks.

10.8 Post-divider bench band estimate at ss, 125 °C
----------------------------------------------------

The post-divider bench picks the band nearest 1 GHz from bands 0 and 7 at
0.8 V, each measured over three periods after 30 ns of a 45 ns run. On the
drawn ring at ss, 125 °C band 7 starts later and gave only two whole periods
in that window, so the measure failed and sign-off refused the row. The band
runs now measure two periods. The row then read 0.907 at ss.


10.9 Frequency set by the ring's start
--------------------------------------

On the extracted ring at ff, -40 °C, band 3, 0.40 V, a point started with one
output forced high in its operating point drifted by 0.7% over its first
40 ns and settled at 850.5 MHz, while a start from the balanced operating point
with a 50 µA pulse of 50 ps into p held 853.2 MHz from its fifth cycle. Some
node of the ring or its buffers keeps its start level for over 150 ns, and it
was not identified. The ring tables of the model and osc benches now start
every point balanced with the pulse, settle for five cycles, refuse halves
more than 0.2% apart and rerun a point that runs more than 8% faster than its
estimate, so that it keeps 50 time points a cycle.

10.10 Model bench over its time-out
-----------------------------------

On the drawn blocks the model bench took 25 CPU-minutes a corner, and a CI run
passed its 20-minute time-out at tt. The detector receivers' trip points now
come from a 20 mV sweep refined by 0.5 mV around the crossing, the divider
latency from a 30 ns run from the DC operating point whose last two latencies
must agree within 4 ps, and each kicked node from a run of its own. In
single-bench runs the bench now takes 21 to 27 CPU-minutes at ff in place of
32, and 22 in place of 27 at tt (wall 7 to 9 minutes in place of 12 to 14).
Its figures moved by at most 0.6% (phase margin at tt) and 2% (ripple jitter
at tt). That is still over the 9 CPU-minutes that would keep it under half its
time-out under a CI run's load, because the ring table alone (176 points at
50 time points a cycle) takes 6 to 10 CPU-minutes. In the CI run of 72a2c75
the bench still passed its time-out at tt and ss, in the jitter runs after
about 14 minutes of model figures, while eight to twenty ngspice runs shared
the 8 cores. Each ring table now runs in four chains of bands in place of
two, so that the bench holds a larger share of the machine under that load.
Alone at tt it then took 5.1 minutes wall and 18.5 CPU-minutes, and in the CI
run of b16fef5 it finished in 19.1 to 19.5 minutes at tt and ss, inside its
time-out but not inside half of it.

10.11 CI over its time and CPU budget
-------------------------------------

CI on b16fef5 took 44 minutes and 5.1 CPU-hours, and a rerun of the same code
failed on the model bench's time-out. Timed one corner at a time under
sign-off's environment, most of the work was points that no row reads, runs
that wait on each other, and ring runs started from a forced output that took
60 ns to settle. The osc bench now runs each band at the window ends and
middle, which set the range and overlap rows exactly when the band rises,
and ``make osc`` keeps the settled sweep. The bench took 179 CPU-seconds for
both temperature ends at tt, where the nine-point sweep took 258 for one. Ring points settle and are measured over four cycles in place
of five (0.06% at most on the tt sweep, 37% less time). The other
temperature's table runs no supply points, since no case moves the supply on
it. The loop bench takes its preset bands from ring points of the same kind
and its divider latency from its held runs (454 ps at tt for N = 20, where the
model's N = 10 run gave 534 ps), and its held runs are 50 ns. The divider bench
checks one whole output period of each N, the pump bench fits 20 cycles with
the offset sliding 7 ps a cycle over the same span, and the jitter kicks are
four cycles apart (23.83 ps in place of 23.82 at tt). The model bench runs its
block runs beside the ring tables. A shorter time step in the divider bench
saved nothing, because its steps are set by the logic's edges, and the two
sign-off configurations side by side made the ring's bench pass its time-out,
so they run one after the other.
The CI run of e9a682d then took 40 minutes and 4.3 CPU-hours and passed, with
the model bench at 16.9 of its 20 minutes. It is still over the 30 minutes and
2.5 CPU-hours that CI aims at (``ci_cost``).

10.12 Divider and post-divider benches tuned on the whole deck
--------------------------------------------------------------

The post-divider bench tuned its ring with four 45 ns runs of the whole deck,
and the divider bench probed its clock period with a 35 ns and a 60 ns run of
its whole deck, before the runs that judge. In single runs outside CI (transistors, extracted ring), a 45 ns run of the
post-divider deck took 42.6 CPU-seconds at tt and the same run of the ring, bias and
buffers alone 13.3: the post_divider, the four clkbuf_16 and the logic's
inverters set the cost, even with their supplies off (39.3). Both benches are
now commands (scuclk_divider, scuclk_postdiv) that take the setting or the
clock period from runs of the ring alone on its own bias, about 4 CPU-seconds
a point, and then run their decks once; the divider's two settings run side
by side. The post-divider bench at tt (``signoff sim``, transistors) took 254 CPU-seconds in all, where the
deck took about 390.

The ring alone starts balanced from its operating point, and the decks' ring
from a supply ramp, which runs fast for tens of ns: the post-divider deck set
to 1 GHz on the ring alone ran at 1035.5 MHz at ss, 125 °C. Started balanced
as the ring alone, the same deck ran at 991.7 MHz, so the post-divider deck now
starts so and judges phases against the slower of 1 GHz and its own ring. The
divider deck started balanced failed its operating point at ss, 125 °C (gmin
and source stepping both failed, and the pseudo-transient start ran past the
15-minute time-out), so it keeps the ramp, and its N steps are timed from the
ring alone's period stretched by 5%; the runs at tt and ss were 1.1% slower to
2.1% faster than the ring alone. The count now looks for the Nth clock edge
after the first fb edge before the second and the next clock edge after it,
in place of the time between them over the run's mean period, since the
ring's period moves by about 1% from cycle to cycle at the slowest setting.

The divider timed so miscounts at ss at the slowest setting (band 7, 0.4 V):
N = 20 counted 12 ring cycles at -40 °C, and N = 18 missed its count at
125 °C, with the select steady, where the earlier deck, timed from its own
ramped ring, counted every N right at every corner. Started balanced at
ss, -40 °C, divider b counted 15 and then 3 ring cycles for N = 17, 90 to
200 ns after the change, with a clean clock (the same crossings at 20, 50
and 80% of the supply) and full-swing fb pulses. A rerun of the N = 20 case
at ss, -40 °C with every node of divider b saved showed TSPC nodes of cells
2 and 3 near mid-supply while they float (mod2_y at 0.41 to 0.48 V, mod3_y at
0.93 V for 20 ns), which was read at first as charge sharing. Section 10.13
shows that it was trapezoidal ringing in the simulation.

The model bench's divider latency run finds its operating point by source
stepping at tt and ss, after gmin stepping fails, which costs about 40
CPU-seconds of its 97 at tt. Starting with source stepping found the same
point at tt, but at ff, where true gmin stepping succeeds, source stepping
failed and the pseudo-transient start did not finish, so the run is unchanged.

10.13 Divider slip from trapezoidal ringing
-------------------------------------------

The divider deck limits its time step to a thirtieth of the clock period, about
170 ps at the slowest setting at ss, and the TSPC edges inside the divider are
near 50 ps. The miscounts of section 10.12 came from undamped trapezoidal
integration over those edges, not from the circuit. Single runs of the slowest
count deck at ss, -40 °C (transistors, extracted ring, signoff's own ngspice
settings) gave:

.. list-table::
   :header-rows: 1

   * - divider
     - integration
     - miscounts
     - CPU-seconds
   * - TSPC cells 0 to 3
     - trap
     - 1 (N = 20 counted 12)
     - 104
   * - TSPC cells 0 to 3
     - trap, xmu 0.4
     - 0
     - 135
   * - kit flip-flops in cells 2 and 3
     - trap
     - 1 (N = 18 counted 16 and 2)
     - 174
   * - kit flip-flops in cells 2 and 3
     - trap, xmu 0.4
     - 0
     - 207
   * - kit flip-flops in cells 2 and 3
     - trap, trtol 1
     - 0
     - 381
   * - kit flip-flops in cells 2 and 3
     - gear
     - 0
     - 368
   * - kit flip-flops in cells 2 and 3
     - trap, 50 ps step limit
     - 0
     - 399

With static cells 2 and 3 the undamped run still miscounted, and its saved
nodes show why. At 992.44 ns mod1_y of cell 1 sat at -0.15 V, discharged, with
clk1 at 1.79 V holding its precharge device off. One 160 ps step later, as
mod2_b fell 1 V in that same step, mod1_y read 0.91 V. Nothing in the cell can
lift that node while clk1 is high, and the neighbouring samples alternate in
sign, which is the mark of trapezoidal ringing. The deck now damps the rule
(``xmu=0.4``).

Damped, the all-TSPC chain then miscounted at ff, -40 °C (N = 18 counted 10
and 8, slowest setting, 431 MHz), and that is the circuit. In cell 3's modulus
stage, clk3 rose at 480.14 ns and state3, clk4 and then mod3_x fell by 480.21
ns, one inverter later, before mod3_y had discharged. mod3_y stopped near 0.9
V and mod3_b stayed low. This is the race that cell 0's long pull-down
answers, here with near-minimum devices. Cells 2 and 3 now use kit flip-flops
and gates (dfxbp_1, dfxtp_1, o21ai_1, a21o_1), which sample at the rising
clock edge as the TSPC cells did and hold no dynamic node. The damped deck
with them counted right at all six corner ends, in single runs and in CI.
They make the divider deck cost half as much time again. The TSPC cells with
the modulus pull-down of cells 2 and 3 at L 1.0 µm in place of 0.5 µm were
tried as the cheaper mend, and they miscounted at tt, -40 °C (N = 14 counted
15 at the slowest setting), so they were not kept.

10.14 Divider bench at half its time-out
----------------------------------------

In the CI run of e6ea1dc (clean clone, empty HOME, 8 cores) the divider bench
at ff, -40 °C took about 460 s under the whole run's load, just past half of
its 15-minute time-out. Its slowest deck took 338 CPU-seconds there in that
run, and 356 in a single run with 11 Newton iterations a time point against
5.5 at 125 °C; undamped, the same deck took 307. Each setting was then run in two parts side by side, three
values of N a divider and 45 spans where one run took 90. Alone at tt both
temperature ends took 129 s for 736 CPU-seconds, the unsplit bench's CPU in
CI, but in CI (commit 7df68cf) the 24
runs at once raised the divider's CPU time from 2295 to 3600 s and its time at
ff, -40 °C to about 570 s, and the whole run from 7125 to 8972 CPU-seconds. The
split was reverted. Integration settings were then measured on the same
slowest deck at ff, -40 °C, three single runs side by side: ``abstol=1e-11``
took 334 CPU-seconds, ``trtol=10`` 324 and ``xmu=0.45`` 305, each counting
right, against 338 to 356 for the deck as it is. None was kept: the gains are
under 15%, and each loosens the integration, so the ringing case of section
10.13 would have to be run again. In the CI run of c19d5a9 the bench at ff, -40 °C
took about 487 s, 8.1 of its 15 minutes, 599 s and 664 s in two later runs of
the same code (5bcfd0e and c60c322, the last at 2.54 CPU-hours in all), and
508 s in the run of 6d2b20f, which added the controller's flow (585 and 723 s in
two reruns of the same code at 2.57 and 2.84 CPU-hours in all), and ``ci_cost``
in ``signoff/pending`` records it.

10.15 Divider deck too coarse at fast transistors with high passives
--------------------------------------------------------------------

At the crossing of ff transistors with high passives (1.89 V, -40 °C) the
divider bench miscounted 6 of 11 values of N at its slowest setting (band 7,
0.4 V, a 3.7 ns clock). The fb edges came two or three clock periods apart
at N = 13, 15 and 17, and one period early or late at N = 11, 18 and 19. The damped trapezoidal
deck ran the ring at 271 MHz against 260 MHz for the ring alone, 4.5% fast.
The same deck counted every N with gear integration (254 MHz, 356 s) and with
damped trapezoidal integration at a third of the step (264 MHz, 325 s), so
the divider counts right and the step of a thirtieth of the clock period is
too coarse for the fast edges of that case. At the signed-off ff corner the
deck's step is 104 ps and it counts right, not far from the 123 ps that
failed here. A finer step would raise the cost of a bench that is already past half
its time-out under CI's load (10.14), so the deck was left as it is and the
case is listed in ``signoff/pending`` (``divider_deck_step``).

The case is closed by the replayed clock of section 11.2. With the ring out of
the deck, a step of a thirtieth of the period still miscounted 8 of 11 values
at the slowest setting at this crossing (162 ps) and a twentieth 7 at tt
(188 ps), while 45 ps counted every value. The deck now holds its step to
the smaller of a thirtieth of the period and 45 ps, and the bench counted
every N at this crossing, at -40 °C (transistors, single run of
``scripts/run_bench.sh build/cmake/scuclk_divider ffp``, 1973.1 and
247.2 MHz replayed clocks, 137 CPU-seconds).

11. CI cost
===========

Figures in this section are processor time (user) of single bench runs made
beside other work on the same 8-core machine, with ``signoff sim``, unless an
entry names a CI run.

11.1 CI past 1.5 CPU-hours
--------------------------

CI on a clean clone of 8dea353 took 33 minutes and 3.12 CPU-hours and failed,
because the divider bench passed its 15-minute time-out at four of its six
corner ends, and three green runs of the same code took 2.33 to 2.84
CPU-hours. Most of the time went into the extracted ring, which every divider
and post-divider run simulated through its whole count (about 850 of the
divider deck's 1,100 elements for 360 clock periods), into run lengths and
steps set wider than their figures need, and into the router's second pin
access. Sections 11.2 to 11.8 give each cut, with the figures before and
after. No row, corner, temperature end, mismatch sample or planted fault was
dropped, and no time-out was raised.

11.2 Ring simulated through every count
---------------------------------------

The divider and post-divider benches now run the ring only in their short
runs of the ring alone on its own bias, and capture one settled period of its
outputs there. The count and the select sequence run on that period replayed
as a sum of five to seven harmonics, through 100 Ω into both cmos_buffer with
their real next stages, so the buffers see the ring's own swing and edges.
The loop bench keeps the ring driving both dividers on transistors. A
repeating PWL of the captured period was tried first and forced about 240
time points a period, since each of its corners is a breakpoint. The divider's
clock is set 5% faster than the ring alone at the fastest setting and 5%
slower at the slowest, where the TSPC cells hold their dynamic nodes longest.
Each N now holds for the longest output period that can be under way at the
change, its own period and two clock periods, with one bit flipped at each
change, and the check also fails when the checked period's second fb edge
comes after the next change. In a sweep at tt the period under way at a change
counted the old N or a mix (13 and 8 for 11 to 12), and the next period always
counted the new N. The runs are 175 and 211 clock periods where they were 372.

Every N counted right at every corner end before and after. The divider bench
took 720, 668 and 815 CPU-seconds at tt, ss and ff before and 246, 286 and 264
after. The post-divider bench took 107, 106 and 103 before and 49, 54 and 63
after. Its ring is now set by one estimate step from bands 0 and 7 at 0.8 V in
place of two secant runs, accepted within 5% of 1 GHz (1.3, 0.9 and 1.2% at
tt, ss and ff) and replayed at exactly 1 GHz. min_pulse_ratio moved from
0.93381, 0.89869 and 0.96656 to 0.93174, 0.89680 and 0.96338 at tt, ss and
ff, since the clock is now exactly 1 GHz where the deck's own ring ran at
991.7 to 993.6 MHz. The planted ungated select still fails no_runt (0.272 at
ff, where the deck with the ring read 0.718).

11.3 Pump bench settling cycles
-------------------------------

The pump bench left ten reference cycles for the replica loop to settle
before its 20 fitted cycles. The operating point already holds the replica
near its running value, and only the first cycle's charge is off (by up to
0.17 fC), so two lead-in cycles are kept and the slide starts at -84 ps in
place of -140 ps, over the same fitted offsets. The 30 samples took 529 and
376 CPU-seconds before and after, and every sample's null offset moved by
0.028 ps at most (worst sample 59.006 to 59.025 ps). A step limit of 200 ps
moved the worst sample by 1.2 ps and fewer fitted cycles moved samples by up
to 1.9 ps, so neither was kept. Note that the null is not converged in the
step: the worst sample reads -59.0 ps at the 100 ps step limit, -63.7 ps at
50 ps and -63.9 ps at 25 ps (-62.0 ps with ``trtol=1``), so the bench's
numerical error is up to about 5 ps against the 120 ps limit.

11.4 Ring bench start-up and holds
----------------------------------

The drawn ring's bench held its first control level for 120 ns and each later
level for 45 ns. It now holds 60 and 40 ns, which leaves the slowest level's
measured window (882 MHz at ss, -40 °C) about 7 ns short of the next step.
f_high_mhz moved by 0.02% at most (1730.54 to 1730.52 and 1545.98 to 1545.67
MHz at tt, extracted layout), and the bench took 108 CPU-seconds at tt for both
temperature ends in place of 150.

11.5 Loop bench run lengths
---------------------------

The ten transistor cycles ended 12 ns after their last reference edge and now
end 2 ns after it, with only the edges whose feedback partner can lie inside
the run judged, so a partner more than 1 ns late still fails the count. The
held runs are 44 ns with the frequency taken from 20 ns (50 and 25 ns before),
which moves their frequencies by 60 ppm at most. The settling run's step limit
is 100 ps in place of 50 ps, since its XSPICE oscillator places a time point
at every ring edge, and the settling run no longer waits for the model's block
runs. At 200 and 400 ps the lock error moved by 2.3 and 2.9 ps at tt, so those
were not kept. The bench took 382, 346 and 468 CPU-seconds at tt, ss and ff
before and 315, 275 and 392 after. lock_error, spur, step_error and power moved
by at most 0.9 ps, 0.06 dB, 0.17 points and 0.0%. At ff the settling run's
error before release fell from 87.5 to 2.6 ps and spe_ps rose from 24.51 to
26.45 ps. At the 50 ps step the ff run's first feedback interval came out 75
ps shorter than in its own held run, and the same decks at 100 ps agree
within 7 ps, so the 87.5 ps was an artefact of the step. The ten-cycle run is
still the longest (about 140 s alone at tt): 888 kit transistors at 20 ps a
step over 200 ns, plus 13 to 15 s of subcircuit expansion, and its iteration
count did not respond to abstol, vntol or reltol.

11.6 Second pin access in the flow
----------------------------------

The stock flow runs pin access in global routing and again in detailed
routing, 94 CPU-seconds each for the controller. Detailed routing now reuses
the access points that global routing left in the database
(``-no_pin_access``, with the flow's other default arguments). The flow took
284 CPU-seconds in place of 429, with the same routed result: no violations,
0.159 ns of setup slack at the slow corner and 0.104 ns of hold slack at the
fast one.


11.7 Model bench runs in a queue of their own making
----------------------------------------------------

The model bench started its block runs, ring tables and jitter runs as each
part of the program reached them, so up to 11 ngspice runs went at once and
the jitter runs waited for both ring tables. Every run now goes through one
pool of slots (``model/run_slots.cpp``), taken in priority order, with
the longest chain (pump table, detector reset, filter, divider latency) held
in one slot. The jitter runs start once the corner's own table and the block
runs are done, from a boot case of N = 20 run on its own, which gives the same
band, code and control voltage as the full cases, and the bench checks that
after the cases. The kicks are three cycles apart in place of four (311 ns of
ring runs in place of 360), the divider latency run starts balanced with the
ring tables' 50 µA pulse, whose operating point now converges at once at tt
and ss, the detector reset run stops after its three pulses, and the divider
edge run is 48 ns in place of 64.

With five slots the bench took 470, 548 and 512 CPU-seconds at tt, ss and ff
before and 421, 408 and 502 after, at 103 to 124 s wall, with eight slots 415
CPU-seconds and 90 s at tt, and with the three slots it now has (section
11.8) 489 CPU-seconds and 182 s at ff. jitter_ps moved from 23.829, 22.625 and
19.787 ps to 23.847, 22.628 and 19.818 ps, the divider delay by -0.7, -0.8 and
+0.4 ps, and the phase margins by 0.001°. Every other figure, the lock table
and lock_drops among them, is unchanged. The ring tables themselves (162
points of about 9.6 cycles at 54 steps a cycle) take about 210 CPU-seconds a
corner and were left as they are: three measured cycles in place of four moved
the points by 0.034% but the local KVCO slopes by up to 1.7%. Taking the free
ring's edge line from the pilot run in place of the free run moved ring_isf_dc
at ss from -0.0648 to -0.0564, because a slow node still settles there, so the
free run stays.

11.8 More simulations than cores
--------------------------------

With the cuts above, CI on a clean clone of f17c1b9 passed in 908 s and 5377
CPU-seconds, 23 s under the 1.5 CPU-hours, and the model bench, then on eight
slots, took 1657 CPU-seconds against about 1250 for its three corners alone.
With sign-off limited to four bench runs at a time (9ca0b9d) the run took
5686 CPU-seconds and the model bench 1941, because its three corners then
started together with up to 24 simulations. Sixteen copies of one ring-table
deck on the 8 cores took 21.7 CPU-seconds each, against 15.6 for eight
copies and 17.5 for one, so a simulation that shares its core pays about 40%
more processor time. Sign-off now starts bench runs on half the cores
(``SIGNOFF_JOBS`` in the Makefile, at least two), and the model bench runs on
three slots, so that the machine carries about one simulation a core. CI on
a clean clone of 8c9525a then took 1115 s and 5289 CPU-seconds, with the
model bench at 1521.

11.9 Processor time at the budget's edge
----------------------------------------

With the band chosen for room, runs of ``.ci/run`` on clean clones of the
same code took 5259 CPU-seconds (55cef72), 5605 (9a1535a, documents only
since), 5758 with sign-off on three eighths of the cores (e68d0ce) and 5812
back on half of them (ea15cef), in 1130, 1200, 1447 and 1212 s of wall time. Every bench moved together from run to
run (the model bench 1508, 1577, 1650 and 1651 CPU-seconds, the loop bench
1104, 1236, 1270 and 1267, the divider bench 856, 936, 876 and 1016), so the
spread is the
machine's speed, not the scheduling, and fewer bench runs at once bought no
processor time, so sign-off went back to half the cores. The band choice
itself added about 60 CPU-seconds (the park bench's two moves, the logic
bench's cases and the model's combined drift case). At this machine's
middling speed CI needs about 5300 CPU-seconds against the 5400 of
1.5 CPU-hours, and the last three runs passed it. A fifth run (7628c65) took 6179.
The cut of entry 11.10 brought the run of 6b5a63d to 4993 CPU-seconds.

11.10 KLU on the closed loop
----------------------------

Every transient deck was given ``.option klu`` and the decks that kept every
node a ``.save`` of the nodes they read. Alone at tt each bench gave the same
figures, and a ring-table deck took a fifth less processor time, the
divider's slowest count a fifth less and the closed loop's ten cycles 9%
less. In the CI run of 834a3f9 (4429 CPU-seconds) the ten transistor cycles
at ff stopped on "timestep too small" at the branch of a pump-code driver,
where the default solver runs through, so the loop bench gave no value there.
The closed-loop decks went back to the default solver, and the run of
6b5a63d passed in 4993 CPU-seconds. KLU also breaks ``.noise``, so the noise
decks keep the default too.

12. Band choice
===============

12.1 Lock points near the window's ends
---------------------------------------

The band search kept the neighbour whose count at the mid tap lay nearer the
target. The ring's curve is compressive (its slope at 0.40 V is 1.5 to 1.6
times that at 1.20 V), so a target just above a band's mid-tap frequency
keeps that band with its lock point high in the window, where the slower
neighbour would place it low with room on both sides. In the model bench's
CI run of e9a682d and the single run of 353bdd4 at ss, N = 13 sat in band 3
at 1.023 V and N = 14, calibrated at -40 °C, needed 1.47 V once the ring had
warmed to 125 °C, which was the fall of lock_hold. The controller now counts
both candidates at the window's ends and keeps the band with more room
(section 6 of the datasheet).

12.2 Warming allowance at full weight
-------------------------------------

The first build of the room rule kept the faster band when r_F + A[F] ≥ r_S,
with A the whole warming from -40 to 125 °C. In a single model run at tt on
commit 86b1406 it moved N = 20 from band 2 at 0.873 V to band 1 at 0.491 V,
where the ring's bias noise is larger: the jitter estimate rose from 23.85 to
28.62 ps, pm_drift_min_deg fell from 60.4° to 56.6° and lock_time_us rose
from 22.40 to 26.92 µs. A calibration at 125 °C needs no allowance and one at
-40 °C needs all of it, so the allowance now counts at half weight, which
bounds the error to half of it anywhere in the range, and band 2 is kept at
N = 20 (logic bench case room_half_allowance).

12.3 Band error past band 0's top
---------------------------------

The band error took the window's top at 1.3 tap spans from the low tap, where
a straight line through the tap counts meets 24/36 of VDD. The ring's curve
lies below that line, and its tables put the top at 1.20 to 1.27 spans, so a
target up to about 2% beyond band 0's top was taken as reachable. The loop
was released, railed, and ended in the lock timeout instead of the band
error. The top is now taken at 1.15 spans (logic bench case
beyond_band0_top, which misses with the old bound).

12.4 Room rule keeping a band below the window
----------------------------------------------

With a positive allowance the rule could keep the faster band while its room
was negative, that is with the target below its bottom tap, whenever
r_F + r_S < A[F]. On the drawn ring the two rooms sum to about 20 counts, but
the Icarus sequence bench's linear ring, which barely covers one band step,
reached it at N = 20 and raised the band error. A negative room now never
wins over one that is not.

12.5 Pump mismatch redrawn by the new tap select
------------------------------------------------

The first netlist of the 3-bit tap select placed its devices inside the tap
select section of the charge pump. The kit draws mismatch in netlist order,
so every pump sample was redrawn: the worst static phase error went from
59.02 to 50.43 ps and samples moved by up to 8.6 ps. The new devices now
close the subcircuit, and the samples moved by at most 0.03 ps, except
sample 30 by 0.14 ps in one fitted cycle, within the bench's step
uncertainty (section 11.3).

12.6 Drift cases without the supply's other effects
---------------------------------------------------

The supply drift case moved the ring by its pushing but left the park taps
and the pump's unit current at the corner's supply, although both are
fractions of VDD. A calibration at a supply end, which the combined case
needs, would then have parked at the wrong voltages. Both now follow the
supply in the model, which moved the supply case's bandwidth by 5 to 10% at
each corner (single runs of b7b5299 against f78e36d). The other temperature
end's table had no pushing at all. Measuring it in every band cost about
19 CPU-seconds a corner, so band 4 is measured and carried to the others,
within 3% of a full measurement except band 0 at ss, -40 °C (39.9 against
45.5%/V), which no ss lock point uses.

12.7 Ring noise runs in slow bands
----------------------------------

The first run of ``make ring-noise`` stopped at band 4's pilot transient,
whose stop time lay half a 5 ps step past the grid, with "timestep too
small". The second stopped at band 7, where the 10 ns window of the bias step
held fewer than three edges at 357 MHz. Stops are now rounded up to a whole
step and the window is at least eight periods. The 1 GHz runs of the bench
model gave the same figures before and after.

12.8 Loop bench in the controller's band
----------------------------------------

The loop bench picks its preset band as the band whose middle lies nearest
the target, which at ss and ff is no longer the band that the controller
keeps for N = 20. A build that made the bench choose as the controller does
(ring-alone runs at the bottom and top taps, the room rule) picked band 0 at
ss and band 3 at ff. At ff the loop bench passed in band 3 at 0.640 V (lock
error 76.6 ps, static phase error 6.2 ps, spur -38.1 dBc, model agreement
10.6%, from the bench's settling run with transistor detector, pump and
filter, single run with ``signoff sim``). At ss the two held runs in band 0
near 0.58 V did not settle in their 44 ns: the frequency of their halves
moved from 995.66 to 994.57 MHz, and the bench stopped. A longer held run
costs processor time that CI does not have, so the bench keeps its own
choice and the case is listed.

12.9 Floating band plates under the ring's start push
-----------------------------------------------------

With the controller's band the held runs at ss, band 0, settled within the
drift limit in 62 ns (halves 386 and 343 ppm apart), but the held loop ran
0.9% below the ring alone at the same control voltage. A 200 ns copy of the
held deck showed vctrl, C1, the ring's filtered tail gate, the bias and the
V-to-I all steady, and the plates of the open band units on ring_p moving
from -0.29 to -0.12 V. The deck starts the ring by pushing ring_p to the
supply, and the plates, preset at the operating point, were carried 0.3 V
below ground, where the open switches conduct and load the ring. The plates
of every open unit are now preset by their output's step. The held loop
rose by 0.25% at ss and 0.15% at ff and stayed flat from about 100 ns, and
the halves came to 260 and 243 ppm apart at ss. What remains is the charge
that the pump's switches inject at each detector edge with the code at zero
(about 4 mV on vctrl, relaxing through R1 and C2). With this preset the loop
bench ran at the controller's lock point at tt, ss and ff (band 2 at 0.889 V,
band 0 at 0.601 V and band 3 at 0.637 V), which supersedes 12.8 (single
runs with ``signoff sim``, transistors).

13. Quiet ring
==============

13.1 Noisy resistor option set too late
---------------------------------------

``set enable_noisy_r`` inside ``.control`` left res_xhigh_po's body
noiseless, because ngspice reads the option when it parses the deck. The
bias noise run passes it on the command line (``-D enable_noisy_r``), and two
lone resistors in the same run must give 4kTR within 3%.

13.2 Ring table rerun on half its estimate
------------------------------------------

On the schematic ring at tt, band 4 ran 20% under the estimate taken from
band 3, so a run ended with too few edges. The rerun halved the estimate,
which coarsened the step, and the last attempt stopped 54% above it. A rerun
now takes its estimate from the run's own last two periods, and halving is
kept for a run with fewer than three edges.

13.3 Start bench lost its step between runs
-------------------------------------------

``destroy all`` between the period run and the main run of the start bench
deleted the period, so the main run fell back to a 5 ps step and passed its
time-out at tt. Values now pass between the runs as text. The period is read
from 20 ns on, because the ring runs fast over its first cycles after the
kick (435 against 311 MHz at tt).

13.4 Device bypass hides the release step
-----------------------------------------

``.option bypass=1`` took 17% off the start bench at ff, 125 °C, but the
window error went from 0.0068% to -0.0001%, because the skipped device
evaluations missed the -73 µV step that the switch's charge puts on the
filter node. It is not used.

13.5 Logic tests that gated nothing
-----------------------------------

The logic bench printed its directed failures and the gain code test its
mismatches, but the logic_bench row read only the Verilated bench's failure
count. The gain code test still held the window top at 24/36 after the
controller moved it to 1.15 tap spans, and printed 3304 mismatches that no
row saw. The test now uses the controller's rule (0 mismatches), and both
counts add into the figure the row reads.

13.6 Schematic ring at ss
-------------------------

The model bench on the schematic ring stops at ss because band 1 runs faster
than band 0 at -40 °C and 0.8 V (668 against 681 ps), and at ff N = 10 did
not lock in 60 µs. The schematic has no wire loads and runs far faster than
the drawn ring. Every bench simulates the extracted ring, which passes at tt,
ss and ff, so the schematic's behaviour there was not pursued.

13.7 Settling run's detector from a free operating point
--------------------------------------------------------

With the ring's filter in place the loop bench failed at tt on the schematic
with "the held settling run still drifts" (50.081 then 50.003 MHz). The
settling deck solved a free operating point, which left the detector's up and
dn both near 0.59 V, and the first edges kicked vctrl by 23 mV. The detector
now starts idle (up and dn low), and the kick fell to 3 mV.

13.8 Reference on a whole count
-------------------------------

To keep the reference off the dividers' power-up edge, the loop bench first
used only feedback edges that end a whole count. The first such edge comes
about 38 ns into a run, which lengthened the held runs from 44 to 84 ns and the
ten cycles from 200 to 240 ns, about 70 CPU-seconds a corner. The end of the
partial first count is as good a reference, because the dividers stand at
their terminal count there and the ten cycles check every count after it, so
an edge now needs only two ring edges before it. That edge is cycle 1 and
cycle 0 gets no reference edge, so the ten cycles are 200 ns again. Held runs
of 44 ns passed at tt, ss and ff, but at the crossings they failed: at ss,
-40 °C, 1.71 V the held loop still drifted by 0.11% between its halves, and at
ff, 125 °C, 1.71 V, where fb shows no power-up edge, they gave two feedback
edges, one short of the dividers' phase check. The held runs last 62 ns. The CI run of e13e772, with that edge as cycle 0 (held runs 70 ns,
ten cycles 220 ns), took 5538 CPU-seconds, the loop bench 1587 of them.

14. Lock judged by the loop
===========================

14.1 Lock bit read as lock
--------------------------

At ss the combined drift case N = 16, calibrated at 125 °C and 1.71 V and
moved to -40 °C and 1.89 V, ended with the output at 800.924 MHz against
800.000 MHz, and lock_drops read 0. The ring table stopped at 0.40 V and held
its end value below it, so the loop ran vctrl down to 0.243 V on a ring that
no longer slowed, and the case ended 5 µs after the move, before the lock
detector had counted its second slipped cycle (about 33 µs at 0.12%). The
model's ring tables now run from 0 V to 0.1 V under the supply, its pump
currents follow cp_out, every hold is judged on the ring phase against N
reference cycles (a fall at 0.5 ring cycles of slip or 10 ppm of drift while
the lock bit is set), and the drift cases hold 40 µs after the move. The same
case then settles at 0.399 V with up and down currents within 0.03% and slips
0.015 ring cycles over its hold (bench model at ss, single run
``model24_ss_4`` with ``signoff sim``). Judged the new way on the clamped
table it would have slipped 37 ring cycles with the lock bit set.

14.2 Pump table at sixteen codes
--------------------------------

The first sweep of the pump against cp_out ran every code. Under the benches'
HSPICE compatibility every point inside the window needed gmin stepping, and
the sixteen sweeps cost about 100 CPU-seconds a corner. The shapes of codes 7
and 15 differ from code 11's by at most 2.6% of their mid-tap current (near
1.57 V at ss), so one shape at code 11 scales every code's mid-tap current.

14.3 Ring table probe outside the window
----------------------------------------

With the table extended to 0 V the ring table's probe point, which scales the
first guesses of every band, ran at 0 V, where the first guess is poorest,
and every chain at -40 °C ran twice (679 CPU-seconds for the model bench at
ss). The probe now runs at the first point inside the window, and the first
guess is held flat above 1.2 V, which brought the bench to 529 s.

14.4 Gain code short at ss, cold
--------------------------------

Code 8 to 15 with Q = 640 covered a count difference of 42 to 85. At ss,
-40 °C the drawn ring's lock points read up to 86 (N = 11 in band 3), so the
trim raised the gain error and the loop stayed parked at the slow cold end of
the specified range. Q = 630 with code 7 to 15 covers 41 to 96, and every calibration at ss,
-40 °C at both supply ends now locks, five of them at code 7 (bench model at
ss, CI run of e61f56d).

14.5 Processor time of the tables past the window
-------------------------------------------------

With thirteen points a band in both ring tables (0 and 0.2 V below the
window, two points above it) and the pump's shape against cp_out, the model
bench took 494 to 580 CPU-seconds a corner, and CI on a clean clone of
6141629 took 5627 s of user time against the 5400 s of 1.5 CPU-hours. A grid
of 0.2 V inside the window saved 74 s a corner but moved bandwidth_low at ss
from 2.57 to 2.43 MHz (retarget N = 10, band 4 at 0.93 V), because a parabola
through points 0.2 V apart misses the curve's bend there, so the window keeps
its 0.1 V steps. The point between the window's top and the table's end was
dropped (at most 1.5% off the straight line, at 1.4 V hot), and the loop
bench's model ring was measured only within 0.2 V of its preset. The model
bench at ss then gave the same rows and lock points (bench model, single run
with ``signoff sim``, 505 CPU-seconds), and CI on e61f56d took 5257 s.

14.6 Rows that moved
--------------------

The rows below moved between the CI runs of ed2d5c4 and e61f56d. The
bandwidth and phase margin rows now also judge the 44 calibrations of the
combined cases at each temperature end and supply end, and the model's band
search reads the ring at the bottom tap below 0.40 V at 1.71 V instead of
the clamped table end, which moved some lock points. The loop rows come from
the controller's band instead of the band nearest 1 GHz, and the slow corner's
slack from the new gain code's logic.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Row
     - ed2d5c4 (tt, ss, ff)
     - e61f56d (tt, ss, ff)
   * - bandwidth_low
     - 2.52, 2.61, 2.55 MHz
     - 2.52, 2.57, 2.52 MHz
   * - bandwidth_high
     - 3.07, 3.40, 3.12 MHz
     - 3.17, 3.40, 3.07 MHz
   * - phase_margin
     - 61.97, 57.38, 62.77°
     - 61.16, 57.34, 63.06°
   * - lock
     - 79.34, 77.59, 84.28 ps
     - 78.95, 76.00, 76.15 ps
   * - reference_spur
     - -40.29, -43.72, -37.47 dBc
     - -40.30, -43.54, -38.13 dBc
   * - static_phase_error
     - 10.00, 7.91, 26.80 ps
     - 9.70, 7.10, 6.87 ps
   * - model_agreement
     - 11.85, 9.95, 12.15%
     - 11.61, 8.21, 10.54%
   * - power (tt)
     - 5.90 mW
     - 5.89 mW
   * - slack_slow, slack_fast
     - 0.203, 0.074 ns
     - 0.184, 0.097 ns

bandwidth_low at ss and ff, bandwidth_high at tt, phase_margin at tt and ss,
the spur at ss and slack_slow lost up to 0.81° or 0.1 MHz of margin. Each
still meets its row, and none moved because a circuit was changed.

15. The detector, pump and filter drawn
=======================================

15.1 Switch gates of the first pump drawing
-------------------------------------------

The first drawing of the pump placed the steering logic apart from the four
steering switches, and each switch gate carried about 110 fF of wiring. Their
drivers are minimum NAND and NOR gates, and the pump delivered 0.09 µA of net
current in the pump bench. The steering zone now has rows that close in on a
channel of only the tracks that reach it, each driver stands beside its
switch, and the tracks there are 0.2 µm wide, which leaves 9 to 15 fF on each
switch gate.

15.2 Park driver's mirrors in tall fingers
------------------------------------------

Drawn with tall fingers (w = 10 µm and the like), the park driver's mirror
devices fell into other width bins of the kit's models than the 4 µm and 2 µm
units they mirror, and the park bench's settling error at tt rose from 0.45
to 1.31 mV (limit 2 mV). With no wiring capacitance at all the figure was the
same, so the devices caused it. They are now drawn as fingers of their unit
width (0.44 mV), at the cost of about 50 more extracted devices.

15.3 Pump bench's step limit with the drawn detector
----------------------------------------------------

With the drawn detector the pump bench's charge per cycle jumped by up to
2 fC from one offset to the next at its 100 ps step limit, and the null read
-19.4 ps at tt against -4.1 ps at 20 ps (extracted detector and filter,
schematic pump). A 20 ps limit on the drawn pump cost 38 s a run, and the 30
mismatch samples would have cost about 800 CPU-seconds more. The bench now
holds the truncation error with trtol = 0.5 at a 200 ps limit and fits ten
cycles of 14 ps steps: at ff its null lies 0.5 ps from a run at trtol = 1 and
a 10 ps limit (26.0 against 26.5 ps) in about a third of that run's time.

15.4 Park buffer's input across the pump
----------------------------------------

The park buffer stood at the far end of the first drawing, about 500 µm from
the switch that joins its input to cp_out, and buffer_in carried about 80 fF,
much of it to the code lines and a down sink's gate. Seen from cp_out through
that minimum switch it was about 65 fF that fades above 20 MHz, and the loop
model's fit of the filter (R1, C1, C2, R3 and C3 from an AC sweep of pump
and filter) ended 7.7% off the sweep at ss and 12.7% at ff, against its 5%
tolerance, so the model and loop benches stopped. The park buffer now stands
beside the park switches (buffer_in 18 fF), and the replica amplifier beside
it, so that cp_out reaches the amplifier's input on a short wire. The fit
was then 5.23% off at ff at 31.6 MHz: cp_out coupled by 8.0 fF to dummy and
7.3 fF to up_drain, which follow cp_out below the buffer's bandwidth and do
not above it. cp_out's track now has two empty tracks and a vss track on
each side (2.9 and 2.7 fF), and the fit is 3.7, 3.0 and 3.8% off at tt, ss
and ff. The drawn pump puts about 50 fF more on cp_out than the schematic's
estimate, and the fitted C2 read 0.452, 0.500 and 0.422 pF against 0.402,
0.447 and 0.359 pF before, so C2 is now 12.0 µm instead of 13.0 µm (0.399,
0.440 and 0.376 pF).

15.5 Drain buses across the pump
--------------------------------

With the source and sink arrays at the far side of the park buffer and the
replica, up_drain and dn_drain ran about 250 µm to the steering switches and
carried 103.5 and 84.7 fF of wiring. The loop bench's model agreement at ff
rose from 10.54% of the step to 19.93% (limit 20%): in the first cycles after
the 1 ns step the transistor loop moved 355 ps where the model moved 468 ps.
The arrays now stand beside the steering switches, with the reference and
code select beyond them, up_drain and dn_drain carry 41.5 and 42.8 fF, and
the agreement at ff is 17.32% (bench loop, single runs with ``signoff sim``).
The rest of the difference is the pump's charge in a long pulse: at ff,
cp_out held at 0.6 V and offsets of -1 to +0.8 ns, the drawn pump delivers
about 68 µA a unit of offset against the schematic's 75 µA and the 89 µA of
the operating point that the model takes (pump bench with 200 ps steps of
offset, both netlists, single runs). It stands in ``signoff/pending`` as
``pump_pulse_gain``.

15.6 Steering drivers for the drawn switch gates
------------------------------------------------

The loop bench's static phase error at ss rose from 7.10 ps to 77.55 ps with
the drawn pump, at a lock point of 0.601 V. With cp_out at 0.6 V at ss the
up switch's source sits about 0.75 V above ground, and its minimum NAND driver
now charges 10 to 15 fF of drawn gate wiring. The pump bench at that voltage
read a null of +49.9 ps (net charge -2.8 fC a cycle at zero offset). The
sixteen steering driver devices are now twice their first width, and the
null over cp_out from 0.5 to 1.0 V spans +22.5 to -64.4 ps at tt, ss and ff,
against +68.5 to -76.1 ps before (pump bench, extracted pump, nominal
devices). The loop bench's static phase error is 34.34, 3.30 and 5.34 ps at
tt, ss and ff (single runs with ``signoff sim``).

15.7 Detector's reset pulse as drawn
------------------------------------

The drawn detector's wiring slows each stage by about half, and the model
bench's reset run reads 482, 601 and 389 ps at tt, ss and ff against 305, 383
and 240 ps for the schematic. The longer reset keeps both pump paths on
longer in every cycle, but the spur and jitter rows moved by less than 0.4 dB
and 0.04 ps, so the delay resistor was left at 6.3 µm.

15.8 Rows that moved
--------------------

The rows below moved between the CI runs of 256235d, with the detector, pump
and filter as schematics, and of this work, with all three drawn. The loop
and pump rows now come from the extracted blocks, and the model's fitted
filter, pump table and reset from runs on them.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Row
     - schematic blocks (tt, ss, ff)
     - drawn blocks (tt, ss, ff)
   * - phase_margin
     - 61.16, 57.34, 63.06°
     - 61.34, 57.57, 63.25°
   * - jitter
     - 13.20, 11.19, 13.70 ps
     - 13.24, 11.23, 13.75 ps
   * - lock
     - 78.95, 76.00, 76.15 ps
     - 61.07, 63.37, 74.07 ps
   * - reference_spur
     - -40.30, -43.54, -38.13 dBc
     - -40.69, -43.84, -38.39 dBc
   * - static_phase_error
     - 9.70, 7.10, 6.87 ps
     - 34.34, 3.30, 5.34 ps
   * - model_agreement
     - 11.61, 8.21, 10.54%
     - 14.69, 9.23, 18.20%
   * - power (tt)
     - 5.89 mW
     - 5.92 mW
   * - static_phase_error_mismatch (tt)
     - 59.02 ps
     - 50.27 ps
   * - park_settle
     - 0.453, 0.489, 0.462 mV
     - 0.440, 0.486, 0.452 mV

Every row still meets its limit. The static phase error at tt lost 25 ps of
its 110 ps margin: the lock point there is 0.889 V, where the drawn pump's
null lies near -29 ps (failure 15.6). The model agreement at ff lost most of
its margin to the pump's charge in a long pulse (failure 15.5). The jitter
grew by up to 0.05 ps, nearly all of it the pump's share through the longer
reset (failure 15.7), and the power by 0.03 mW. The bandwidth rows moved by
at most 0.01 MHz.

16. Kit rules outside the sign-off deck
=======================================

16.1 Thick-oxide marker over the tap rows
-----------------------------------------

The native devices of the ring and the pump had their thick-oxide marker
(hvi) drawn 0.40 µm under the gate bar. Where a ptap row runs 0.51 µm under
the bar, only 0.11 µm was left between the marker and the tap, against the
kit's 0.18 µm (hvdifftap.23). The sign-off drc check does not report this
rule, so it passed. The marker now ends 0.30 µm under the bar, which still
covers the poly and leaves 0.21 µm to the tap. The extracted netlists of the
ring and the pump came out byte for byte the same, so no figure moved.
