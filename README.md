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

The figures below are those of the last `signoff run signoff/scuclk.toml`,
from the CI run of commit d256a71 described in the datasheet's section 8. Loop figures come from the bench `loop`:
every block as transistors (schematic with junction areas and estimated wire
loads, no extracted layout), 1 GHz, N = 20, started in lock, with a 1 ns step
on the reference. Model figures come from the bench `model`, which measures
every block at the corner on transistors and runs the event-driven loop model
around the Verilated controller. No block has a layout yet.

| Row | Limit | tt | ss | ff | Source, bench |
|---|---|---|---|---|---|
| tuning_low | ≤ 500 MHz | 322.7 | 230.2 | 482.7 | transistors, bench osc (worse of -40 and 125 °C) |
| tuning_high | ≥ 1000 MHz | 1483.5 | 1215.0 | 1891.7 | transistors, bench osc (worse of -40 and 125 °C) |
| band_overlap | ≥ 10 % | 43.13 | 44.30 | 39.81 | transistors, bench osc (worse of -40 and 125 °C) |
| bandwidth_low | ≥ 2.0 MHz | 2.49 | 2.21 | 2.49 | model, bench model |
| bandwidth_high | ≤ 4.0 MHz | 3.01 | 3.1 | 3.22 | model, bench model |
| phase_margin | ≥ 55 deg | 63.18 | 60.69 | 62.80 | model, bench model |
| jitter | ≤ 15 ps | 27.71 | 27.50 | 26.71 | model, estimate from the impulse sensitivity function and .noise, bench model |
| lock_time | ≤ 30 us | 20.48 | 20.48 | 20.48 | model, bench model |
| lock_hold | ≤ 0 | 0 | 2 | 0 | model, bench model |
| ripple_jitter | ≤ 25 ps | 118.5 | 131.7 | 105.4 | model, bench model (stretch) |
| lock_typical | ≤ 200 ps | 56.01 | — | — | transistors, bench loop |
| lock | ≤ 200 ps | 56.01 | 114.97 | 81.10 | transistors, bench loop |
| reference_spur | ≤ -32 dBc | -42.89 | -54.81 | -37.82 | transistors, bench loop |
| static_phase_error | ≤ 120 ps | 16.56 | 89.68 | 22.64 | transistors, bench loop |
| power | ≤ 14 mW | 5.27 | — | — | transistors, bench loop |
| model_agreement | ≤ 20 % | 10.61 | 10.84 | 10.65 | transistors against model, bench loop (each response from its settled error before the step) |
| static_phase_error_mismatch | ≤ 120 ps | 61.10 | — | — | transistors, bench pump (worst of 30 samples) |
| divider_range | ≤ 0 | 0 | 0 | 0 | transistors, bench divider (both temperature ends) |
| no_runt | ≥ 0.8 | 0.946 | 0.909 | 0.983 | transistors, bench postdiv |
| logic_bench | ≤ 0 | 0 | — | — | RTL, bench logic |
| logic_reset | ≤ 0 | 0 | — | — | RTL, bench logic |
| route_violations | ≤ 0 | — | — | — | not built (bench flow) |
| slack_slow | ≥ 0 ns | — | — | — | not built (bench flow) |
| slack_fast | ≥ 0 ns | — | — | — | not built (bench flow) |
| park_settle | ≤ 2 mV | 0.434 | 0.487 | 0.429 | transistors, bench park |

Rows still open stand, with their reasons and best figures, in
`signoff/pending`, which CI prints.

## Set-up and use

The project needs ngspice 45, the SKY130 PDK under `$PDK_ROOT`, cmake and g++,
Verilator 5, Icarus Verilog 13, and the sign-off command `signoff`, which judges
every row of the specification and runs the drawn blocks' DRC (KLayout and
Magic), LVS (netgen) and extraction. The layout scripts need the Python of
`$PYTHON_EXE` with the klayout module, and the plot scripts python3 with
matplotlib.
Only a run whose last line reads `SIGNOFF PASS` is signed off; `SIGNOFF OPEN`
means that every failure is on the pending list `signoff/pending`.

On a fresh machine two commands do all the set-up (missing Debian packages are
installed when run as root):

    make loop     # main job: the loop at 1 GHz (settling run and ten transistor cycles), typical corner, with its figures
    make test     # unit tests, the layouts, then `signoff run` on signoff/scuclk_ring.toml and signoff/scuclk.toml

`make loop` runs the loop program outside sign-off, so it ends with its figures
and exit status 0 whether or not they meet their rows; `make test` judges them.
`make loop CORNER=ss` runs another corner, and `make model`, `make osc` and
`make logic` run the other command benches the same way. `make loop-whole`
runs the whole loop on transistors for 53 reference cycles (30 to 50
CPU-minutes a corner), which CI does not run. `make behavioural` runs the
behavioural loop that sized the run length of the loop bench.

## Layout of the repository

| Folder | Content |
|---|---|
| `spice/` | one subcircuit a block, and the top level `scuclk.spice`; `spice/held_back/` holds a ring variant that no bench includes (datasheet 5.3) |
| `src/` | measurement code and the transistor bench programs (`scuclk_loop`, `scuclk_osc`) |
| `model/` | loop model, block measurements, linear analysis, jitter estimate, the bench `scuclk_model` and the logic bench `scuclk_logic` |
| `rtl/` | SystemVerilog controller, one module a file, and its lint script |
| `benches/` | sign-off deck benches (pump, park, divider, postdiv) |
| `tests/` | CTest cases, planted faults (`tests/faults/`), Icarus tests and the logic bench command (`tests/logic/`) |
| `benches/dev/` | development benches of each block, and the behavioural loop |
| `layout/` | klayout.db scripts of the drawn blocks (ring, bias, cmos_buffer); `make gds` writes build/gds |
| `signoff/` | sign-off configurations (main, and the drawn ring's analog one), the locked limits and the pending list |
| `doc/` | datasheet, design review, design failures |
| `scripts/` | corner model header, plot generator |
