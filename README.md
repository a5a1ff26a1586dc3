# scuclk

scuclk is a clock generator IP for SKY130 at 1.8 V. An integer-N charge-pump
PLL multiplies a 50 MHz reference by N = 10 to 20 to 500 to 1000 MHz, and a
post-divider of 1, 2 or 4 extends the output down to 125 MHz. The oscillator
is a three-stage differential ring with a 3-bit band bank, and the loop gain
is set by ratios: the pump's unit current is a fraction of the supply across a
res_high_po resistor, and the gain trim parks the control voltage at taps of a
ladder across the same supply.

```
ref ─► pfd ─► charge_pump ─► loop_filter ─► ring ─► cmos_buffer ─► post_divider ─► clk_out
        ▲         ▲  (park)                   │         │
        │         └── ladder taps            band      cmos_buffer ─► feedback_divider ─┐
        └───────────────────────────── fb ◄─────────────────────────────────────────────┘
bias ─► charge_pump, ring, cmos_buffer
```

Every block is a hand-written SPICE subcircuit in `spice/`, and `spice/scuclk.spice`
connects them. The datasheet is `doc/datasheet.rst`.

## Results

The figures below come from the CI run of commit 365d718 described in the
datasheet's section 8, which took 16 minutes and 4744 CPU-seconds (1.32
CPU-hours) of user time on 8 cores, inside the 30 minutes and 1.5 CPU-hours
that CI is held to. Later runs of the same benches and layouts (commits
e16d744, 9323c26 and 25cb126) gave the same figures but took 5507, 5861, 6614
and 7550 CPU-seconds, over that budget, on a machine that ran up to 1.9 times
slower. The case is open in `signoff/pending`. All three configurations ended `SIGNOFF PASS`: every row
of the specification is met at tt, ss and ff, and the main configuration's
pending list holds only cases still open. Every bench's longest run under
that run's load stayed under a third of its time-out. The table is written by
`scripts/results_table.py` from that run's folder `build/signoff/scuclk/spec`. The ring, the bias block,
the CMOS buffers, the detector, the charge pump and the loop filter are drawn,
and every bench simulates them as extracted layout (capacitance only). The two
dividers are schematic netlists with junction areas and estimated wire loads. The divider and
post-divider benches run the extracted ring alone on its own bias and replay
one settled period of its outputs into the buffers and dividers, and the loop
bench keeps the ring driving both dividers. The whole loop on
transistors takes over 30 minutes a corner under CI's load, so the bench
`loop` runs the two runs that the specification allows in its place: a
settling run (detector, pump, filter and bias on transistors, an XSPICE
oscillator and dividers fitted at the corner, 1 GHz, N = 20, a 1 ns step on the
reference, at the band and control voltage that the controller reaches), which gives lock, spur, static phase error and the comparison with
the model, and ten reference cycles of the whole loop on transistors, which
give the power and must count 20 ring cycles a reference cycle and correct
with the right sign. Model figures come from the bench `model`, which measures
every block at the corner on transistors and runs the event-driven loop model
around the Verilated controller. The model's ring and pump tables reach past
the control window, and it judges lock by the loop: a case whose ring phase
slips against the reference while the lock bit is set counts in lock_hold.

| Row | Limit | tt | ss | ff | Source, bench |
|---|---|---|---|---|---|
| tuning_low | ≤ 500 MHz | 300.3 | 210.5 | 454.1 | transistors (extracted ring, bias, buffers), bench osc (worse of -40 and 125 °C) |
| tuning_high | ≥ 1000 MHz | 1549.8 | 1252.5 | 1975.9 | transistors (extracted ring, bias, buffers), bench osc (worse of -40 and 125 °C) |
| band_overlap | ≥ 10 % | 44.45 | 43.58 | 45.68 | transistors (extracted ring, bias, buffers), bench osc (worse of -40 and 125 °C) |
| bandwidth_low | ≥ 2.0 MHz | 2.52 | 2.57 | 2.52 | model fitted to transistor block runs (extracted ring, detector, pump, filter), bench model |
| bandwidth_high | ≤ 4.0 MHz | 3.16 | 3.40 | 3.07 | model fitted to transistor block runs (extracted ring, detector, pump, filter), bench model |
| phase_margin | ≥ 55 deg | 61.34 | 57.57 | 63.25 | model fitted to transistor block runs (extracted ring, detector, pump, filter), bench model |
| jitter | ≤ 15 ps | 13.23 | 11.23 | 13.74 | model, estimate from the impulse sensitivity function and .noise (extracted ring, detector, pump, filter), bench model |
| lock_time | ≤ 30 us | 24.04 | 24.04 | 26.60 | model, bench model |
| lock_hold | ≤ 0 | 0 | 0 | 0 | model, bench model |
| ripple_jitter | ≤ 25 ps | 123.3 | 155.7 | 120.7 | model, bench model (stretch) |
| lock_typical | ≤ 200 ps | 61.07 | — | — | settling run (extracted detector, pump, filter, bias; XSPICE ring and dividers), bench loop |
| lock | ≤ 200 ps | 61.07 | 63.37 | 74.07 | settling run, bench loop |
| reference_spur | ≤ -32 dBc | -40.69 | -43.84 | -38.39 | settling run, bench loop |
| static_phase_error | ≤ 120 ps | 34.34 | 3.30 | 5.34 | settling run, bench loop |
| power | ≤ 14 mW | 5.92 | — | — | ten cycles of the whole loop on transistors (extracted ring, bias, buffers, detector, pump, filter; schematic dividers), bench loop |
| model_agreement | ≤ 20 % | 14.69 | 9.23 | 18.20 | settling run against model, bench loop |
| static_phase_error_mismatch | ≤ 120 ps | 50.27 | — | — | transistors (extracted detector, pump, filter, bias), bench pump (worst of 30 samples) |
| divider_range | ≤ 0 | 0 | 0 | 0 | transistors (dividers and buffers on a clock replayed from the extracted ring alone), bench divider (both temperature ends) |
| no_runt | ≥ 0.8 | 0.932 | 0.897 | 0.963 | transistors (post-divider and buffer on a 1 GHz clock replayed from the extracted ring alone), bench postdiv |
| logic_bench | ≤ 0 | 0 | — | — | RTL, bench logic |
| logic_reset | ≤ 0 | 0 | — | — | RTL, bench logic |
| park_settle | ≤ 2 mV | 0.440 | 0.486 | 0.452 | transistors (extracted pump, filter, bias), bench park |
| start_gate | ≤ 100 µV | 0.017 | 2.987 | 0.491 | transistors (extracted ring, bias, buffers), bench start (worse of -40 and 125 °C) |
| start_window | ≤ 0.15 % | 0.0148 | 0.0188 | 0.0114 | transistors (extracted ring, bias, buffers), bench start (worse of -40 and 125 °C) |
| route_violations | ≤ 0 | 0 | — | — | routed controller (OpenROAD flow, slow and fast Liberty), bench flow |
| slack_slow | ≥ 0 ns | 0.184 | — | — | routed controller, ss_100C_1v60 with 5% derate, bench flow |
| slack_fast | ≥ 0 ns | 0.097 | — | — | routed controller, ff_n40C_1v95 with 5% derate, bench flow |

The drawn ring's configuration `signoff/scuclk_ring.toml` passed DRC (KLayout
and Magic), LVS (netgen) and extraction on the ring, bias and buffer, and its
row ring_range (≥ 1000 MHz, extracted layout) read 1544.6, 1247.9 and
1970.2 MHz at 125 °C and 1730.8, 1342.2 and 2187.9 MHz at -40 °C at tt, ss and
ff in the same CI run.

The drawn detector, pump and filter's configuration `signoff/scuclk_pump.toml`
passed DRC, LVS and extraction on the detector, pump, filter and bias, and its
row pump_offset (≤ 120 ps, extracted layout, nominal devices) read 24.07,
17.79 and 44.33 ps at tt, ss and ff in the same run.

Cases still open stand, with their reasons and best figures, in
`signoff/pending`, which CI prints. With the release bars (`signoff run
signoff/scuclk.toml --release`, run on a clean clone of 365d718, datasheet
section 8) the main configuration ended `SIGNOFF PASS`, with all five of its
planted faults caught.

## Set-up and use

The project needs ngspice 45, the SKY130 PDK under `$PDK_ROOT`, cmake and g++,
Verilator 5, Icarus Verilog 13, Yosys with its SystemVerilog reader, OpenROAD
and the OpenROAD flow scripts under `$FLOW_HOME`, and the sign-off command
`signoff`, which judges every row of the specification and runs the drawn
blocks' DRC (KLayout and Magic), LVS (netgen) and extraction. The layout scripts need the Python of
`$PYTHON_EXE` with the klayout module, and the plot scripts python3 with
matplotlib.
Only a run whose last line reads `SIGNOFF PASS` is signed off; `SIGNOFF OPEN`
means that every failure is on the pending list `signoff/pending`.

On a fresh machine two commands do all the set-up (missing Debian packages are
installed when run as root):

    make loop     # main job: the loop at 1 GHz (settling run and ten transistor cycles), typical corner, with its figures
    make test     # unit tests, the layouts, then `signoff run` on signoff/scuclk_ring.toml, signoff/scuclk_pump.toml and signoff/scuclk.toml

`make loop` runs the loop program outside sign-off, so it ends with its figures
and exit status 0 whether or not they meet their rows; `make test` judges them.
`make loop CORNER=ss` runs another corner, and `make model`, `make osc` and
`make logic` and `make flow` (the controller through the OpenROAD flow) run the other command benches the same way (`make osc` as the
settled nine-point sweep of every band, where sign-off runs the window ends
and middle). `make loop-whole`
runs the whole loop on transistors for 53 reference cycles (30 to 50
CPU-minutes a corner), which CI does not run. `make crossings` runs each
block's shortest bench at the crossings of the specification's ranges,
`make loop-crossings` the loop bench at ss, -40 °C and ff, 125 °C, both at
1.71 V, and `make mismatch` the pump bench with 100 mismatch samples, and `make
ring-noise` the free ring's spot phase noise in every band; their results are
recorded in the datasheet (sections 5.9, 5.6 and 5.5). `make behavioural` runs the
behavioural loop that sized the run length of the loop bench.

## Layout of the repository

| Folder | Content |
|---|---|
| `spice/` | one subcircuit a block, and the top level `scuclk.spice` |
| `src/` | measurement code and the transistor bench programs (`scuclk_loop`, `scuclk_osc`, `scuclk_divider`, `scuclk_postdiv`) |
| `model/` | loop model, block measurements, linear analysis, jitter estimate, the bench `scuclk_model` and the logic bench `scuclk_logic` |
| `rtl/` | SystemVerilog controller, one module a file, and its lint script |
| `flow/` | OpenROAD flow settings, constraints and run script of the controller |
| `benches/` | sign-off decks: pump and park run as they are, divider and postdiv through their commands |
| `tests/` | CTest cases, planted faults (`tests/faults/`), Icarus tests and the logic bench command (`tests/logic/`) |
| `benches/dev/` | development benches of each block, and the behavioural loop |
| `layout/` | klayout.db scripts of the drawn blocks (ring, bias, cmos_buffer, pfd, charge_pump, loop_filter); `make gds` writes build/gds |
| `signoff/` | sign-off configurations (main, and the analog ones of the drawn ring and of the drawn detector, pump and filter), the locked limits and the pending list |
| `doc/` | datasheet, design review, design failures |
| `scripts/` | corner model header, single bench and deck runners, crossing runs, plot generator |
