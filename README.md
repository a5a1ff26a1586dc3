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

The figures below are those of the last `signoff run signoff/scuclk.toml`. The
loop figures come from its bench `loop`: every block as transistors (schematic
with junction areas and estimated wire loads, no extracted layout), 1 GHz,
N = 20, pump code 10, started near lock, with a 1 ns step on the reference.
No figure comes from the model yet, and no block has a layout yet.

| Row | Limit | tt | ss (1.71 V, 125 °C) | ff (1.89 V, -40 °C) | Source |
|---|---|---|---|---|---|
| lock_typical, lock: phase error over the last 20 cycles | ≤ 200 ps | 68.7 ps | 51.5 ps | 30.3 ps | transistors, bench loop |
| reference_spur | ≤ -32 dBc | -45.1 dBc | -57.8 dBc | -46.4 dBc | transistors, bench loop |
| static_phase_error (nominal devices) | ≤ 120 ps | 41.4 ps | 5.3 ps | 8.8 ps | transistors, bench loop |
| power at 1 GHz, post-divide 1 | ≤ 14 mW | 5.46 mW | (5.20 mW) | (6.63 mW) | transistors, bench loop |

Every other row of the specification is open and listed, with its reason, in
`signoff/pending`: the oscillator, pump, divider and post-divider sign-off
benches, the loop model (bandwidth, phase margin, jitter, lock time, lock hold,
model agreement), the logic and its flow, and the ring's layout. The
static-phase-error figure above is taken over the last 20 cycles of the
settling loop, without mismatch. The development benches under `benches/dev/`
were run once outside CI at tt, ss, ff, ss at -40 °C and ff at 1.71 V and
125 °C, and their figures are in the datasheet.

## Set-up and use

The project needs ngspice 45, the SKY130 PDK under `$PDK_ROOT`, cmake and g++,
and the sign-off command `signoff`, which judges every row of the specification.
Only a run whose last line reads `SIGNOFF PASS` is signed off; `SIGNOFF OPEN`
means that every failure is on the pending list `signoff/pending`.

On a fresh machine two commands do all the set-up (missing Debian packages are
installed when run as root):

    make loop     # main job: the closed transistor loop at 1 GHz, typical corner, with its figures
    make test     # unit tests of the measurements, then `signoff run signoff/scuclk.toml`

`make loop CORNER=ss` runs another corner. `make behavioural` runs the
behavioural loop that sized the run length of the loop bench.

## Layout of the repository

| Folder | Content |
|---|---|
| `spice/` | one subcircuit a block, and the top level `scuclk.spice` |
| `src/` | the loop bench program (`scuclk_loop`) and its measurement code |
| `tests/` | CTest cases of the measurement code |
| `benches/dev/` | development benches of each block, and the behavioural loop |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet, design review, design failures |
| `scripts/` | corner model header, plot generator |
