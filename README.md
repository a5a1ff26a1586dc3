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
named in the datasheet's section 8. Loop figures come from the bench `loop`:
every block as transistors (schematic with junction areas and estimated wire
loads, no extracted layout), 1 GHz, N = 20, started in lock, with a 1 ns step
on the reference. Model figures come from the bench `model`, which measures
every block at the corner on transistors and runs the event-driven loop model
around the Verilated controller. No block has a layout yet.

@README_TABLE@

Rows still open stand, with their reasons and best figures, in
`signoff/pending`, which CI prints.

## Set-up and use

The project needs ngspice 45, the SKY130 PDK under `$PDK_ROOT`, cmake and g++,
Verilator 5, Icarus Verilog 13, and the sign-off command `signoff`, which judges
every row of the specification. The plot scripts need python3 with matplotlib.
Only a run whose last line reads `SIGNOFF PASS` is signed off; `SIGNOFF OPEN`
means that every failure is on the pending list `signoff/pending`.

On a fresh machine two commands do all the set-up (missing Debian packages are
installed when run as root):

    make loop     # main job: the closed transistor loop at 1 GHz, typical corner, with its figures
    make test     # unit tests of the measurements, then `signoff run signoff/scuclk.toml`

`make loop` runs the loop program outside sign-off, so it ends with its figures
and exit status 0 whether or not they meet their rows; `make test` judges them.
`make loop CORNER=ss` runs another corner, and `make model`, `make osc` and
`make logic` run the other command benches the same way. `make behavioural`
runs the behavioural loop that sized the run length of the loop bench.

## Layout of the repository

| Folder | Content |
|---|---|
| `spice/` | one subcircuit a block, and the top level `scuclk.spice` |
| `src/` | measurement code and the transistor bench programs (`scuclk_loop`, `scuclk_osc`) |
| `model/` | loop model, block measurements, linear analysis, jitter estimate, the bench `scuclk_model` and the logic bench `scuclk_logic` |
| `rtl/` | SystemVerilog controller, one module a file, and its lint script |
| `benches/` | sign-off deck benches (pump, park, divider, postdiv) |
| `tests/` | CTest cases, planted faults (`tests/faults/`), Icarus tests and the logic bench command (`tests/logic/`) |
| `benches/dev/` | development benches of each block, and the behavioural loop |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet, design review, design failures |
| `scripts/` | corner model header, plot generator |
