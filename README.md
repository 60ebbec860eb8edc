# redramp

redramp is the PWM ramp generator of a buck controller, built as an analog hard macro on SKY130 with 1.8 V
devices. A MIM capacitor is charged and discharged by matched current arrays between two thresholds from a
resistor ladder (VL = 0.4 V, VH = 1.0 V), and two comparators and a NAND latch reverse the current at each
threshold. A three-bit current trim moves the frequency by about 3% a code, so that one code brings every corner
within 3% of the part's frequency. PD parks the circuit at VL with CLK low, and the first cycle after PD falls
starts from VL.

It comes as three parts from one source: `redramp` at 2.00 MHz, `redramp_1m` at 1.00 MHz and `redramp_4m` at
4.00 MHz. They share the bias, the trim decode, the ladder and the current arrays; each has its own drawn core,
whose only difference is the timing capacitor. The 4 MHz part has its own comparators and latch for a loop
twice as fast, and the 1 MHz part its own comparators at about half the current, for a longer loop on its
shallower ramp.

| Part | Top level | Drawn core | Timing capacitor | Comparators and latch |
|---|---|---|---|---|
| 2.00 MHz | `redramp` | `redramp_core`, four 20.75 um MIM plates | 3.96 pF on RAMP at typ | `redramp_cmp_h`, `redramp_cmp_l`, `redramp_latch` |
| 1.00 MHz | `redramp_1m` | `redramp_core_1m`, eight 21.75 um plates | 8.15 pF | `redramp_cmp_h_1m`, `redramp_cmp_l_1m`, `redramp_latch` |
| 4.00 MHz | `redramp_4m` | `redramp_core_4m`, four 13.34 um plates | 1.97 pF | `redramp_cmp_h_4m`, `redramp_cmp_l_4m`, `redramp_latch_4m` |

The capacitance on RAMP counts the plates, the comparators' inputs, the 200 fF load and the wires; it is the
trim bench's figure at typ on each part's drawn leaves (run H).

```
 VREF ──┬─[ladder]──┬── VH ─────────────────────────▶ [cmp_h] ── HIB ──┐
        │           └── VL ──┬──────────────────────▶ [cmp_l] ── LOB ──┤
        │                    │ hold                       ▲   ▲        ▼
        └────────────────────┼──▶ [core] ── RAMP ─────────┴───┘     [latch] ── CLK (50 fF)
 IBIAS ──[bias]── VBN VCN VBP VCP ──▶ ▲  ▲   (200 fF)                 │ │ │
           │  VBNC VBPC ──▶ cmp_h, cmp_l │                               │ │ │
           └── READY ───────────────────┼───────────────────────────────┘ │ │
 TRIM[2:0] ──▶ [control] ── EN, SPR, CHG ┘◀── HOLD, CHGB ──────────────────┘ │
 PD ──▶ [latch]; PARK from the latch drives the PD pins of bias, control, core and comparators
```

## Results

Every whole-circuit figure below comes from the circuit with the part's drawn leaves (its core, the ladder, the
bias and its comparators) as their C-only extractions, the control and the latch as schematics, and estimated
wire loads between the blocks. The runs:

- Run H is the clean-clone CI run of commit 0eab08f (`.ci/run` with an empty HOME, which runs `make test`:
  `signoff run` whole on all fourteen configurations). Every configuration ended SIGNOFF PASS and every planted
  fault was caught, with the items of signoff/pending printed after them.
- Run I is the same CI run of commit 4fa27d3, whose circuit is run H's: every configuration ended SIGNOFF
  PASS, every planted fault was caught, and its jitter row gave run J's figures.
- Run G is the same CI run of commit 9fbd9e1, before the READY plate grew: it took 5583 s and failed one row,
  the 4 MHz part's wake_restart at slow_cold (-5.048 mV against 5 mV); only the end of its log is kept. Run P,
  of commit d883d06 under the benches' earlier time step, was stopped after 2 h 20 min.
- Run Q is the trim bench with exactly 10 uA into IBIAS at slow_cold (-40 and 105 C), and the trim bench at the
  fastest crossings, on commit be6c7a1, before the 2 and 4 MHz cores' plates moved; run R is the same on commit
  b8a0856, after. Run N is the time-step study on commit d883d06 (5 us slices of the 2 and 4 MHz trim decks and
  the 1 MHz osc bench at typ, at ngspice's default trtol and at 1, caps of 0.25 to 2 ns, with and without KLU).
- Run V is the wake bench of the 4 MHz part at slow_cold on commit 9fbd9e1 with the restart's transient capped
  at 1/(4000 fclk), on its plates and on the earlier 13.7 um ones, then with READY plates of 9, 10 and 12 x 8 um,
  and the 1 and 2 MHz parts' with the 12 x 8 um plate.
- Run J is the 2 MHz jitter bench alone at the three corners (`signoff sim signoff/redramp.toml jitter --corner
  typ,slow_cold,fast_hot --samples 0`) on the circuit of run H, after its period formula was corrected to count
  each top decision twice in a period and each bottom decision in the two periods on either side.
- Run W is the corner crossings of doc/crossings.md (`python3 -m redramp.crossings --part 2m|1m|4m --cores 7`,
  what `make crossings` runs) on commit e775ce9, whose circuit differs from run H's only in the READY plate,
  which sets when the first ramp starts after PD falls.
- Run E is the clean-clone CI run of commit 585c83e and run F the same of commit 30cb320, on the drawn leaves
  before the 2 and 4 MHz cores' plates moved; the block-run rows below that name them come from their model
  benches.
- Run L is the block runs on the drawn leaves of commit a34a0c5, whose cells and layouts are those of run E
  except the 1 MHz core's plates: cmp_delay of each part at the three corners on its drawn comparators and with
  `--schematic` (`make blocks`), the 2 MHz model bench at slow_cold, and the loop benches of the 1 and 4 MHz
  parts at the three corners (on commit 585c83e).
- Run K is the bias configuration's arrays bench at the three corners on the drawn bias with wire resistance
  and with `--schematic`, on the bias of run E.
- Run S is the sizing runs of the 1 MHz comparators on commit aa0523b, on their schematics: cmp_delay over 20
  mismatch samples at each corner, and the osc bench over 20 samples at typ.
- Runs B, O, M and Y come from before the leaves were drawn, on the circuits of the earlier CI runs C and D
  (commits fdc2c4d and c353ef6), whose leaves but the cores were schematics and whose 1 MHz part used the 2 MHz
  comparators. Run B is the block runs that no row reads (`make blocks`) on commit 5d981b9, run O `make offsets
  PART=4m` (cmp_delay over 20 mismatch samples at each corner), run M `make mismatch PART=...` (the trim bench
  over 30 mismatch samples at typ, doc/mismatch.md) and run Y `make yield` (the trim procedure on model draws of
  the 2 MHz part, doc/yield.md). They have not been run again on the drawn leaves.

### The whole circuit, each part at the three corners (run H)

| Row | 2 MHz (typ / slow_cold / fast_hot) | 1 MHz (typ / slow_cold / fast_hot) | 4 MHz (typ / slow_cold / fast_hot) |
|---|---|---|---|
| untrimmed frequency, code 4, MHz | 2.051 | 1.014 | 4.111 |
| frequency error at the best code, % | 0.64 / 0.58 / 0.29 | 1.42 / 1.20 / 0.19 | 0.44 / 1.20 / 1.06 |
| best code | 3 / 7 / 0 | 4 / 7 / 0 | 3 / 7 / 0 |
| frequency error at the best code with exactly 10 uA into IBIAS and VREF through 1 Ohm, slow_cold at -40 / 105 C, % | 0.49 / 1.21 (code 7) | not run | 0.14 / 0.12 (code 7) |
| smallest code step, % | 2.90 / 2.91 / 2.91 | 2.95 / 2.95 / 2.96 | 2.92 / 2.90 / 2.93 |
| largest code step, % | 3.62 / 3.62 / 3.63 | 3.68 / 3.67 / 3.68 | 3.66 / 3.66 / 3.66 |
| codes monotonic | 1 / 1 / 1 | 1 / 1 / 1 | 1 / 1 / 1 |
| smallest RAMP peak-to-peak, eight codes, V | 0.639 / 0.638 / 0.639 | 0.629 / 0.630 / 0.630 | 0.643 / 0.646 / 0.640 |
| largest RAMP peak-to-peak, eight codes, V | 0.648 / 0.647 / 0.648 | 0.636 / 0.637 / 0.637 | 0.651 / 0.655 / 0.648 |
| rising fraction, code 4, % | 49.8 / 49.8 / 49.7 | 49.9 / 49.9 / 49.8 | 49.6 / 49.5 / 49.5 |
| rising fraction, 20 samples at typ, % | 49.5 to 50.0 | 49.6 to 50.0 | 49.3 to 49.8 |
| RAMP peak-to-peak, 20 samples, mean less 3 sigma, V | 0.6354 | 0.6227 | 0.6383 |
| RAMP peak-to-peak, 20 samples, mean plus 3 sigma, V | 0.6538 | 0.6461 | 0.6585 |
| headroom, low knee, V | 0.149 / 0.140 / 0.171 | 0.149 / 0.140 / 0.171 | 0.149 / 0.140 / 0.171 |
| headroom, high knee, V | 1.615 / 1.442 / 1.780 | 1.615 / 1.442 / 1.780 | 1.615 / 1.442 / 1.780 |
| wake-up, us | 0.96 / 1.07 / 0.88 | 1.46 / 1.62 / 1.32 | 0.72 / 0.80 / 0.67 |
| first period against the final one, % | -1.77 / -1.68 / -1.91 | -1.45 / -1.37 / -1.58 | -1.88 / -1.94 / -1.87 |
| restart after a one-period PD pulse, mV | -2.91 / -3.44 / -2.40 | -3.28 / -4.07 / -2.44 | -3.23 / -3.50 / -2.99 |
| power-down current, uA | 0.35 / 0.35 / 0.36 | 0.35 / 0.35 / 0.36 | 0.35 / 0.35 / 0.65 |
| active power from VDD, code 4, uW | 204 | 140 | 230 |
| CLK swing, % of VDD | 100.0 / 100.0 / 100.0 | 100.0 / 100.0 / 100.0 | 100.0 / 100.0 / 100.0 |

Limits, the same for the three parts unless the row says: frequency error at the best code 3% at most, also with
exactly 10 uA into IBIAS (the project's row freq_trimmed_exact, 2 and 4 MHz parts); code steps 2 to 4%; codes
monotonic; RAMP peak-to-peak 0.60 to 0.66 V (also at three sigma over 20 mismatch samples, the project's rows
swing_mismatch_min and swing_mismatch_max); rising fraction 47 to 53%; the arrays' low knee at most 0.37 V and high
knee at least 1.03 V; wake-up 2 us at most; first period within 3% of the final one (project row); restart within 5
mV of VL after a one-period PD pulse (project row); power-down current 2 uA at most; active power from VDD 250 uW
at most at typ; CLK swing 90% of VDD at least; untrimmed frequency at typ 1.90 to 2.10, 0.95 to 1.05 and 3.80 to
4.20 MHz.

### Rows judged once, on the 2 MHz configuration (run H)

| Row | Limit | typ | slow_cold | fast_hot | Source |
|---|---|---|---|---|---|
| model against the whole circuit, eight codes | 1% at most | 0.080% | 0.040% | 0.081% | model |
| drift from -40 to 105 C after one trim at 27 C (stretch) | 5% at most | 0.43% | 0.48% | 0.43% | model |
| cycle jitter, an estimate from .noise (stretch; run J) | 300 ps rms at most | 132 ps | 178 ps | 218 ps | transistors, drawn comparators and ladder |
| trim engine bench failures, each part at its own target | 0 | 0 |  |  | Icarus |
| trim engine unknown outputs after reset | 0 | 0 |  |  | Icarus |
| trim engine setup slack | 0 ns at least | 6.816 ns |  |  | ORFS sky130hd, slow and fast libraries, 5% derate |
| trim engine hold slack | 0 ns at least | 0.111 ns |  |  | ORFS sky130hd |
| router violations | 0 | 0 |  |  | ORFS sky130hd |

### Block runs and records

| Figure | Part | typ | slow_cold | fast_hot | Run, source |
|---|---|---|---|---|---|
| reversal step on RAMP, top / bottom, mV (plan budget 2 mV) | 2 MHz, before the repair | -5.1 (top) | -3.6 (top) | -6.4 (top) | the second landing's review, extracted core |
| | 2 MHz | -3.8 / -1.1 | -2.2 / -1.3 | -4.7 / -1.0 | B, extracted core |
| | 1 MHz | -2.1 / -0.7 | -1.0 / -0.6 | -2.8 / -0.8 | B, extracted core |
| | 4 MHz | -6.3 / +2.0 | -7.5 / -0.7 | -10.5 / +3.4 | B, extracted core |
| loop delay, threshold crossing to CHGB, codes 0 and 7, tdH / tdL, ns | 2 MHz | 8.26 to 8.66 / 9.07 to 9.25 | 9.09 to 9.61 / 9.81 to 9.91 | 6.82 to 7.09 / 8.63 to 8.92 | H (model bench), drawn leaves |
| | 1 MHz | 12.76 to 13.39 / 14.76 to 15.19 | 15.72 to 16.27 / 15.72 to 16.02 | 10.30 to 10.76 / 13.88 to 14.59 | L (loop bench), drawn leaves |
| | 4 MHz | 3.72 to 4.21 / 4.88 to 5.26 | 4.69 to 4.96 / 5.88 to 6.14 | 3.03 to 3.26 / 4.40 to 4.57 | L (loop bench), drawn leaves |
| loop delay at the dither's ends, tdH / tdL, ns: code 0 two units down at slow_cold (plan: at least 8.7, 4.4, 2.2) | 1 / 2 / 4 MHz | | 16.51 / 16.21, 9.80 / 9.99, 5.09 / 6.30 | | L and H, drawn leaves |
| code 7 two units up at slow_cold (plan: at most 17.8, 8.9, 4.5) | 1 / 2 / 4 MHz | | 15.59 / 15.75, 9.01 / 9.79, 4.58 / 5.78 | | L and H, drawn leaves |
| code 7 two units up at fast_hot (plan: at most 14.1, 7.0, 3.5) | 1 / 2 / 4 MHz | | | 10.22 / 13.85, 6.77 / 8.57, 2.77 / 4.40 | L and H, drawn leaves |
| loop delay, codes 0 and 7, before the leaves were drawn, ns | 1 MHz, 2 MHz comparators | 8.1 to 8.6 / 7.5 to 7.9 | 9.5 to 10.1 / 8.2 to 8.3 | 6.1 to 6.4 / 7.2 to 7.4 | B, schematic blocks, extracted core |
| | 4 MHz | 3.1 to 3.4 / 2.9 | 3.8 to 3.9 / 3.9 | 2.3 to 2.4 / 2.4 to 2.6 | B |
| | 2 MHz | 7.0 to 7.3 / 7.0 to 7.3 | 7.9 to 8.4 / 7.7 to 7.8 | 5.5 to 5.8 / 6.2 to 6.6 | C (model bench) |
| comparator delay, cmp_h / cmp_l, at the part's code-4 slope, ns | 2 MHz, 2.5 mV/ns | 5.83 / 5.86 | 5.85 / 5.94 | 4.84 / 5.79 | L, schematic |
| | | 7.13 / 7.84 | 7.14 / 7.97 | 6.06 / 7.83 | L, drawn comparators |
| | | +22% / +34% | +22% / +34% | +25% / +35% | L, drawn against schematic (plan budget 10%) |
| | 1 MHz, 1.25 mV/ns | 9.26 / 10.07 | 10.55 / 10.23 | 7.63 / 10.06 | L, schematic |
| | | 11.68 / 13.44 | 13.54 / 13.66 | 9.82 / 13.49 | L, drawn comparators |
| | | +26% / +33% | +28% / +34% | +29% / +34% | L, drawn against schematic |
| | 4 MHz, 5 mV/ns | 2.61 / 2.82 | 3.10 / 3.29 | 2.06 / 2.47 | L, schematic |
| | | 3.40 / 4.73 | 3.96 / 5.29 | 2.81 / 4.33 | L, drawn comparators |
| | | +30% / +68% | +28% / +61% | +37% / +75% | L, drawn against schematic |
| comparator trip point, drawn against schematic, cmp_h / cmp_l, mV (plan budget 1 mV) | 2 MHz | 0.000 / 0.000 | -0.002 / 0.000 | 0.000 / -0.004 | L |
| | 1 MHz | 0.000 / 0.000 | -0.004 / 0.000 | 0.000 / -0.010 | L |
| | 4 MHz | 0.000 / 0.000 | 0.000 / 0.000 | 0.000 / 0.007 | L |
| comparator random offset, cmp_h / cmp_l, sigma of 20 samples, mV (plan budget 2 mV) | 1 MHz | 1.49 / 2.06 | 1.48 / 2.09 | 1.54 / 2.24 | S, schematic |
| | 4 MHz | 1.74 / 1.80 | 1.72 / 1.81 | 1.77 / 1.79 | O, schematic |
| arrays' current at code 4 on the drawn bias, charge / discharge, against the schematic bias | all | +0.17% / +0.15% | +0.22% / +0.18% | +0.14% / +0.12% | K, drawn bias with wire resistance (plan budget 0.5%) |
| trim over 30 mismatch samples at typ: best-code error, steps, swing | 2 MHz | 0.15 to 1.63%, 2.78 to 3.82%, 0.623 to 0.646 V | | | M (doc/mismatch.md), extracted core |
| | 1 MHz | 0.05 to 1.59%, 2.87 to 3.88%, 0.608 to 0.623 V | | | M, extracted core |
| | 4 MHz | 0.03 to 1.61%, 2.85 to 3.84%, 0.622 to 0.642 V | | | M, extracted core |
| trim at seven corner crossings: best-code error, steps, largest swing | 2 MHz | 0.09 to 1.50%, 2.86 to 3.68%, 0.657 V | | | W (doc/crossings.md), drawn leaves |
| | 1 MHz | 0.24 to 1.59%, 2.92 to 3.72%, 0.646 V | | | W, drawn leaves |
| | 4 MHz | 0.09 to 1.22%, 2.87 to 3.67%, 0.663 V (over 0.66 at ss, 1.62 V, -40 C with low R and C) | | | W, drawn leaves |

The 1 MHz part's own comparators run at about half the 2 MHz current, so that its loop takes 13 to 16 ns and
its swing sits near the middle of 0.60 to 0.66 V: 0.623 V at the mean less three sigma and 0.646 V at the mean
plus three sigma (run H), where the 2 MHz comparators had left 0.604 V. Its loop keeps the dither's windows at
both ends, with 0.25 ns to spare on the falling side at fast_hot. Drawing the comparators slowed every loop
(the comparator rows above), so the 2 MHz loop is over the dither's ceiling at slow_cold and fast_hot, and the
4 MHz loop over the plan's 3.75 ns at fast_hot and 4.6 ns at slow_cold at code 7. Every locked row holds with
them (run H); both stand in the pending list with the comparators' delay budget (Design failures, "Comparator
delay on the extraction"). The reversal steps stay over the plan's budgets (Design failures, "Reversal step
larger than its budget"); the loop bench gives the 4 MHz top step at fast_hot and code 7 as -13.7 mV on the drawn
leaves (run L), where the reversal-step row above gave -10.5 mV before they were drawn (run B).

### The drawn leaves (run H)

| Cell | Size | Area | DRC (KLayout and Magic), LVS | Wiring | Its own rows, worst of typ / slow_cold / fast_hot |
|---|---|---|---|---|---|
| redramp_core | 238.95 x 51.15 um | 12,222 um² | clean, match | 876 fF | headroom_low 0.171 V (at most 0.37) |
| redramp_core_1m | 238.95 x 52.15 um | 12,461 um² | clean, match | 893 fF | headroom_low 0.171 V |
| redramp_core_4m | 238.95 x 43.74 um | 10,452 um² | clean, match | 872 fF | headroom_low 0.171 V |
| redramp_ladder | 43.61 x 68.80 um | 3,000 um² | clean, match | 21.5 fF | taps within 0.000% of 5/6 and 2/6 of VREF (tap_vh, tap_vl, 0.2% at most); jitter from its own noise 32.3 ps (jitter_ladder, 300 ps at most) |
| redramp_bias | 401.68 x 27.20 um | 10,970 um² | clean, match | 1,773 fF | pd_current 0.351 uA (at most 2) |
| redramp_cmp_h | 42.29 x 20.10 um | 850 um² | clean, match | 85.5 fF | pd_current 0.0093 uA (at most 2) |
| redramp_cmp_l | 55.20 x 22.60 um | 1,248 um² | clean, match | 176.5 fF | pd_current 0.0003 uA |
| redramp_cmp_h_4m | 51.59 x 20.10 um | 1,037 um² | clean, match | 89.0 fF | pd_current 0.0111 uA |
| redramp_cmp_l_4m | 74.11 x 25.10 um | 1,860 um² | clean, match | 215.9 fF | pd_current 0.0003 uA |
| redramp_cmp_h_1m | 37.95 x 20.10 um | 763 um² | clean, match | 75.3 fF | pd_current 0.0090 uA |
| redramp_cmp_l_1m | 49.83 x 22.60 um | 1,126 um² | clean, match | 162.1 fF | pd_current 0.0003 uA |

Each leaf's configuration (`signoff/redramp_core*.toml`, `redramp_ladder.toml`, `redramp_bias.toml`,
`redramp_cmp_*.toml`) holds it to DRC, LVS and its own rows on its own extraction; the sizes are read from the
GDS that `make gds` writes, the areas and wiring from signoff. The bias's configuration extracts wire resistance
too. The ladder's locked jitter row is a stretch row that signoff does not measure on a bench without a supply,
and a locked row takes no reason, so the project's row jitter_ladder holds the same bound and the locked row
stands in the pending list with a reason that starts with 'tool:'. Before the repair the 2 MHz core was
262.65 x 81.0 um (21,275 um²).

![the drawn 2 MHz core](doc/core_layout.png)

![the drawn bias](doc/bias_layout.png)

![the drawn high comparator of the 2 MHz part](doc/cmp_h_layout.png)

## Commands

    make          # the 2 MHz part at typ, code 4: frequency, duty, RAMP and CLK swing, power
    make test     # the pytest tests, every drawn leaf's GDS from source, then `signoff run` on all
                  # fourteen configurations side by side, then signoff/pending

`make gds` draws the eleven leaves, `make blocks` runs the block benches that no row reads (the reversal step,
the comparators' delays on their drawn layouts and on their schematics, and the variants' loop delays) at the
three corners, `make offsets PART=2m|1m|4m` runs cmp_delay over 20 mismatch samples at each corner, `make model` runs the period model against the whole 2 MHz circuit at the
three corners, `make logic` runs the trim engine's Icarus benches and `make flow` takes the engine through the
OpenROAD flow. `make mismatch PART=2m|1m|4m`, `make crossings`, `make supply-sweep` and `make yield` make the
records in `doc/` (`make yield` also writes the trim engine bench's 2 MHz oscillator table, and `make
oscillator-tables RUN=...` the variants' from a finished `make test`), `make tables` regenerates the sizing tables
in `sizing/`, `make sizes` prints the sizes that `redramp/size.py` derives from them against the cells, and `make
plots` remakes the PNG plots in `doc/` (`PLOTS_FROM=build/signoff` reads a finished `make test` instead of
simulating again).

## What the project needs

- `signoff`, the sign-off command installed on the machine. It is the project's sign-off: it runs the benches at
  every corner and holds each figure to the specification's limits in `signoff/redramp*.limits.toml`, exact
  copies of the locked limits. Its last line is the verdict, and only `SIGNOFF PASS` is signed off.
- ngspice 45 and the sky130A kit under `$PDK_ROOT`.
- Magic, netgen and KLayout, which `signoff` runs for the drawn leaves' DRC, LVS and extraction.
- Icarus Verilog for the trim engine's benches, and Yosys with its built-in slang reader, OpenROAD and
  OpenROAD-flow-scripts (in `$FLOW_HOME`, with the sky130hd platform) for its flow.
- Python 3.11 with numpy, pytest and gdstk (the layout scripts); matplotlib for `make plots` and `make yield`
  only, and `$PYTHON_EXE`'s klayout module for the layout plots.

CI (`.ci/run`) installs what is missing, checks that the tools above are there, runs `make test` and fails when any
configuration does not end SIGNOFF PASS. In a fresh clone with an empty HOME on this machine's 8 cores, run I took
about 4045 s from start to end, 4042 s of it in `make test`: over CI's 60 minutes, and the row ci_time stands in
signoff/pending. The fourteen configurations run side by side; the longest are the 4 MHz part (its rows 3528 s, its
planted fault 490 s, four simulations at once), the 1 MHz part (3490 and 156 s, three at once) and the 2 MHz part
(2800 and 816 s, eight at once, each model bench up to four ngspice runs of its own), and the eleven leaf
configurations take 41 to 1607 s each (the bias, whose extraction carries wire resistance, is the longest). Eight
simulations side by side here each run at about 0.6 of the speed of one alone. The osc bench's 20 mismatch samples
of each part, the trim benches and the period model set the time. Run H took 5794 s on the same machine while a
first run of the corner crossings ran beside it at the lowest priority, and run G, of commit 9fbd9e1, 5583 s; runs
E and F took 2989 and 3237 s on an earlier, faster one.

## Architecture

Every leaf is one SPICE subcircuit in `cells/`. The cores and the bias are typed out by `cells/generate.py`,
because their mirrors are repeated unit devices (an 8/3 source under a 2/0.5 cascode) exactly as they are drawn;
the three cores differ only in their MIM plates (the TIMING table of `cells/generate.py`). The other leaves are
hand-written. Each part's top level (`cells/redramp.spice`, `cells/redramp_1m.spice`, `cells/redramp_4m.spice`)
holds the seven instances and one estimated wire load per net between blocks, and is included by the benches.

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| PD | input | power-down, active high |
| TRIM0, TRIM1, TRIM2 | input | trim code, 0 (lowest current) to 7, static |
| IBIAS | input | 10 uA bias current, sunk by the IP |
| VREF | input | 1.2 V reference, loaded by the ladder (5 uA) and one gate in the core |
| RAMP | output | triangle from about 0.39 to 1.02 V, 200 fF load |
| CLK | output | high while RAMP rises, CMOS levels into 50 fF |

| Cell | Contents |
|---|---|
| redramp_bias | NMOS input stack of 29 units fed by IBIAS alone (VCN at the IBIAS pin, VBN 20 kOhm below it), an NMOS copy into the PMOS stack (VBP, VCP), the comparators' tail lines VBNC and VBPC, power-down cuts, and READY from a replica charge unit |
| redramp_control | the core's gate logic: PD and HOLD polarities, the steering gate and the trim decode |
| redramp_core, redramp_core_1m, redramp_core_4m | the drawn cores: charge (PMOS) and discharge (NMOS) arrays of 0.345 uA units with cascodes, Imin = 26 units and branches of 1, 2 and 4, trim by cascode gate, a steering pair per array to RAMP or a dump node, the dump holders, the hold switch to VL, and the part's MIM plates |
| redramp_ladder | six 40 kOhm res_high_po segments, VH at 5/6 and VL at 2/6 of VREF, 1.94 pF of MIM on each tap |
| redramp_cmp_h | NMOS pair with mirror load, diode-clamped common-source stage, high-gain common-source stage, inverter; HIB low while RAMP is above VH |
| redramp_cmp_l | the same with a PMOS pair; LOB low while RAMP is below VL |
| redramp_latch | NAND SR latch, the park latch, HOLD, the switch driver and the CLK driver |
| redramp_cmp_h_4m, redramp_cmp_l_4m | the 4 MHz part's comparators: six-unit tails (29 uA), keepers that hold each mirror at its trip current at rest, later stages loaded by 1/0.5 copies of a local diode |
| redramp_cmp_h_1m, redramp_cmp_l_1m | the 1 MHz part's comparators: the 2 MHz circuits with four and three tail units (19 and 14 uA) on the 2 MHz mirrors, and W = 4 bias copies that halve the two later stages |
| redramp_latch_4m | the 4 MHz part's latch: set and reset paths as two complex gates with CHGB one gate after chg, L = 0.15 on the path devices only |

The core's gate logic sits in its own leaf so that the drawn cell holds only the arrays, their switches and
the capacitor. A variant has its own core, the 1 MHz part its own comparators and the 4 MHz part its own comparators and
latch, but never its own arrays, bias or ladder, so the matching, the headroom and the power-down current carry over.

### Benches for three parts

One set of benches serves the three parts. The bodies (`benches/osc.spice`, `wake.spice`, `pd.spice`,
`headroom.spice`, `core.spice`, `cmp_delay.spice`) take every time window from the target frequency `fclk`,
which each configuration's corners carry: the stop time, the start of measurement, the wake bench's final window
and its one-period PD pulse, and the time step. Each part's folder (`benches/2m`, `benches/1m`, `benches/4m`)
holds a short deck per bench that includes the part's top level (`dut.spice`) or core (`dut_core.spice`) and
the body. `benches/parts.toml` names the shared benches by `$part` and holds the project's own rows
(swing_mismatch_min, swing_mismatch_max, first_period, wake_restart), and each part's configuration includes
it beside the part's locked limits. The command benches read the part and `SIGNOFF_FCLK`, and fail without it
(`redramp/windows.py`).

The trim bench (`benches/trim.py PART`) runs the eight codes as one transient a corner: code 0 after the osc
bench's four periods of settling, each later code one target period after TRIM steps to it, and 6.4 measured
periods for each. With `--exact-inputs` it feeds IBIAS from 10 uA through 100 MOhm and VREF through 1 Ohm, in
place of the fixture's 10 MOhm and 1 kOhm, so that 10.00 uA flows into IBIAS and the thresholds sit where the
reference puts them; as the bench trim_exact, the 2 and 4 MHz configurations hold its best-code error to 3% at
ss, 1.62 V with high R and C, at -40 and at 105 C (the project's row freq_trimmed_exact), the slowest crossings,
where code 7 must reach the target without the fixture's extra bias.

Every bench of the three parts runs at trtol = 1 (`[spice]` in `benches/parts.toml`), and the whole-circuit
transients cap the time step at 1/(500 fclk) and solve with KLU (`benches/fixture.spice`, and the model bench's
block decks). At ngspice's default trtol the step sat at its cap nearly everywhere and a 2 MHz run's periods
scattered by 0.4 ns; at trtol = 1 they agree within 0.01 ns at caps of 0.5 and 1 ns (run N). The wake bench's
restart figure moves by 0.013 mV when the restart's transient is capped at 1/(4000 fclk) instead (run V).

Before the settling after a step was cut from two periods to one, the trim bench agreed on the 2 MHz part with
separate osc-bench runs at codes 0, 4 and 7 within 0.1% at the three corners:

| Code | typ | slow_cold | fast_hot |
|---|---|---|---|
| 0 | +0.003% | -0.028% | -0.013% |
| 4 | +0.008% | +0.004% | -0.100% |
| 7 | +0.003% | -0.017% | +0.028% |

(the osc bench's frequency, `signoff sim signoff/redramp.toml osc --at t2=0` for code 0 and `--at t0=1 --at
t1=1` for code 7 on commit 5d981b9, against the trim bench's of `signoff run signoff/redramp.toml` on the same
circuit; the osc bench prints five digits).

### The drawn leaves

`layout/redramp_core.py` draws any of the three cores from the cells' own description (`make gds` writes
`build/gds/redramp_core.gds`, `redramp_core_1m.gds` and `redramp_core_4m.gds`, which are never committed). Each
polarity is one row of 33 units between two shorted dummies at a 4.83 um pitch, in the common-centroid order
`MMM2MMM1MMM2MMMM0MMMM2MMM1MMM2MMM` (M is Imin, 0 to 2 the trim branches), the NMOS row over the substrate tap and
the PMOS row mirrored above it in one n-well. The cascode gate lines and the middle nodes run over the source
units, the steering pairs, the hold switch and the dump holders sit at the rows' output end, so nout and pout
are short, and the plates stand in one row above the PMOS band (four for 2 and 4 MHz, eight for 1 MHz). Every
port is a label on metal that reaches the cell's edge: VDD and VSS on met1 and twelve ports on met2 (VBN, VCN,
VBP, VCP, PD, PDB, EN0 to EN2, ENB0 to ENB2) at the west edge, seven on met2 (VREF, VL, HOLD, CHG, CHGB, SPR,
SPRB) and RAMP on met4 at the east edge. There is no LEF yet.

The scripts share `layout/primitives.py`, which draws a transistor with its contacts, a via stack, a well or
substrate tap, a MIM plate and a poly resistor segment, and places and routes nothing by itself. Each leaf's
script reads the leaf's netlist and places every device that it finds there.

`layout/redramp_ladder.py` draws the six segments side by side at the resistor pitch (0.83 um), all the same
length and direction, with a dummy segment at each end and one p+ implant over the row. The taps are reached by
straps of the same shape, and the VH plate stands above the row and the VL plate below it. VREF (met2) and VSS
(met1) are at the west edge, VH and VL on met4 at the east edge.

`layout/redramp_bias.py` draws each polarity as one row of units (a source under its cascode in one diffusion),
with a shorted dummy at each end. Inside a row the input stack and every copy whose ratio sets a current (the arrays' VBN and
VBP, the comparators' VBNC and VBPC) are interleaved, each group spread over the row so that its centroid lies
within half a pitch of the row's middle. The gate lines and the middle nodes run over the source units as in
the core, the resistors stand in a column at the west end with each head landing on its net's drain track, and
the READY plate lies over the NMOS switches. met2 and met3 run along both rails, because the stacks' sources
otherwise sat 0.6 mV from the points the arrays copy (Design failures, "Bias mirrors read on a capacitance-only
extraction").

`layout/redramp_cmp.py` draws the six comparators. The pair band holds the tail row and the pair row, whose four
input devices stand in the order ABBA with a dummy at each end; the mirror row in the other band lies over the
pair row's end, its diode and output units interdigitated. The first stage's nets run in a met2 bank between the
bands, where the two inputs take tracks alike between two rail shields, so that RAMP and the threshold see the
same wire capacitance (within 0.08 fF on every cell, against the plan's 0.5 fF). The later stages form one cluster at the east end, their
devices chained along the signal path so that each stage node is one shared diffusion, with a bank of its own.
VDD and VSS are met1 rails and every signal port is a met2 label at the west or east edge. HIB and LOB carry
1.1 to 3.7 fF of wiring inside the cells, under the plan's 5 fF. What the wiring of x, y and z costs in delay is
in the block runs above and in Design failures, "Comparator delay on the extraction".

In each part's configuration every whole-circuit bench simulates the drawn leaves as their C-only extractions.
The estimated wire loads in the top levels all stand for wiring between blocks, so none of them left with the
drawn leaves; they go when the macros are drawn.

### Power-down and wake-up

The latch has two outputs that the plan does not. PARK, not PD, drives the PD pins of the bias, the core and
both comparators. When PD rises, the latch forces a discharge and CLK goes low. Once RAMP is below VL, PARK
rises: the array cascodes go to their rails, the comparators and the bias copies switch off, and the latch
waits in its charge state. HOLD rises with PARK and ties RAMP to the VL tap.

When PD falls, PARK falls at once and the bias, the arrays and the comparators wake, but HOLD stays high until
the bias raises READY. READY comes from a replica charge unit that fills a 12 x 8 um MIM plate, so it rises only
once VBP and VCP carry the arrays' current, 0.45 to 0.53 us after PD falls (run H), by when the VL tap has
recovered from the charge that parking took from RAMP. Until then RAMP stays at VL, CLK stays
low and the charge array runs into its dump. When HOLD falls, CLK rises and the first charge starts from VL at
full current, so the first period is within 2% of the final one in every part (run H). A PD pulse shorter than the
discharge simply ends the forced discharge, and the next cycle starts from VL as usual.

One unit of the NMOS copy (0.35 uA) stays on in power-down, so VBP rests close to its working level. This unit
is most of the power-down current. The 4 MHz part adds 0.29 uA at fast_hot, nearly all of it in the CHGB
driver's 3 um PMOS at L = 0.15, which is off with the whole supply across it while CHGB rests low. We keep it
short because it drives the top reversal edge, and the part stays at 0.65 uA against 2 uA. (A copy of run C's
pd deck at fast_hot with a zero-volt source in each block's supply gave 0.351 uA in the bias, 0.291 uA in the
latch, 0.011 uA in the comparators and under 0.002 uA elsewhere, 0.286 uA of it through that PMOS.)

### The period model and the trim

`redramp/model.py` computes each code's period as T = C (VH - VL)(1/Ich + 1/Idis) + tdH (1 + Ich/Idis) +
tdL (1 + Idis/Ich), plus the time that the reversal steps at the top and the bottom leave on the next ramp. The
model bench (`benches/model.py`) takes every parameter from block runs at its corner: the arrays' currents over
VL to VH at each code, the capacitance on RAMP from the ramp times with the comparators and the load, the
ladder's taps, each code's delays with RAMP at that code's own slopes, and the steps from a run of the core
with the latch. For the 2 MHz part it then runs the whole circuit at the eight codes and prints the largest
difference, and it repeats the block runs at -40, 27 and 105 C for the drift after one trim at 27 C. The block
runs at each temperature and the whole circuit's two halves of the codes run as five ngspice processes, four at
a time, each in its own folder. For the
variants the same block runs are the loop bench (`benches/model.py --part 1m|4m --blocks`), which gives each
part's loop delays and steps; the model is judged against the whole circuit on the 2 MHz part only.

The production trim measures code 4, predicts the best code from the model's typical step table, measures
that code and its neighbour toward the target and keeps the nearest (`redramp/trim.py`). `make yield` applies
it to model draws of the 2 MHz part whose spread comes from the model bench's block runs over 30 mismatch
samples (doc/yield.md).

### The trim engine

`rtl/redramp_trim.sv` runs the same procedure on chip. A start edge sets TRIM to 4. After a settling window of
2^10 cycles of the 50 MHz clock, the engine counts synchronised CLK rising edges over 2^14 cycles (655 at
2.00 MHz, 328 at 1.00 MHz, 1311 at 4.00 MHz). It multiplies code 4's count by each entry of the step table and
compares the products with the target times code 4's entry, so the prediction needs no division. It then
measures the predicted code and its neighbour toward the target (only the neighbour when the prediction is code
4), keeps the measured code whose count is nearest the target, ties to the lower code, and raises done if
|count - target| × 100 ≤ 3 × target, else fail. One step table serves the three parts (the 2 MHz model's,
within 3/1024 of each part's trim bench at typ), because the engine measures the code that it predicts.

| Port | Direction | Width | Function |
|---|---|---|---|
| clk | input | 1 | 50 MHz system clock |
| rst_n | input | 1 | asynchronous reset, active low, released synchronously inside |
| start | input | 1 | a rising edge starts a trim; ignored while busy |
| osc_clk | input | 1 | CLK of the oscillator, asynchronous, through a two-flop synchroniser |
| target | input | 12 | CLK rising edges expected in one window (655 for 2.00 MHz) |
| trim | output | 3 | TRIM[2:0]; 4 after reset; holds the kept code after done or fail |
| busy | output | 1 | high while a trim runs |
| done | output | 1 | the kept code's count is within 3% of target, until the next start |
| fail | output | 1 | no measured code is within 3% of target, until the next start |

The logic bench (`benches/logic.py`) runs the self-checking bench `tb/redramp_trim_tb.sv` in Icarus once for
each part, with the part's target, around a behavioural oscillator whose frequency at each code comes from the
part's table in `tests/cases/`. The 2 MHz table holds the model at the three corners and four mismatch draws
(`oscillator_codes.txt`, written by `make yield`). The 1 and 4 MHz tables hold the whole circuit's trim bench
at the three corners (`oscillator_codes_1m.txt` and `oscillator_codes_4m.txt`, written by `make
oscillator-tables` from run C). The bench checks that the engine keeps the nearest code and raises fail where
no code is within 3%, and adds up the failures of the three parts. The reset test counts X and Z on the
outputs. The flow bench runs `flow/run.sh`, the stock OpenROAD-flow-scripts flow for sky130hd with the
slow (ss, 1.60 V, -40 C) and fast (ff, 1.95 V, -40 C) libraries and a 5% derate, and reads the worst slack and
the router's violations from its reports.

### Planted faults

Each configuration carries faults that the sign-off plants in a copy and must catch: the trim engine keeping the
farther code (logic_bench) and RAMP coupled to CLK in the 2 MHz top level (model_match); two units of the drawn
discharge row wired to the wrong branch (LVS) and the bias's cascode-drop resistor three times too long
(headroom_low) in the 2 MHz core; the 1 MHz top level wired to the 2 MHz core (main_typical, 1.99 MHz at typ
against 0.95 to 1.05, run H); and the 4 MHz top level wired to the 2 MHz comparators (swing_mismatch_max, 0.688 V
at three sigma against 0.66, run H). The drawn leaves carry their own: one ladder segment drawn 0.5 um long, which
LVS passes as a series sum (tap_vl), one unit of the bias's copy into the PMOS stack wired to the VBPC copy's lines
(LVS), and the comparators' input pair drawn AABB in place of ABBA, which LVS cannot see and the layout test of the
common centroid catches (in the configurations of redramp_cmp_h and redramp_cmp_h_1m). The patches are in
`tests/faults/`.

## Repository

| Folder | Contents |
|---|---|
| cells/ | the leaf subcircuits, the generator of the cores and the bias, and the three top levels |
| benches/ | the shared bench bodies, each part's decks in benches/2m, 1m and 4m, `parts.toml`, the post scripts, and the trim, model, logic and flow commands |
| redramp/ | raw-file reader, waveform measurements, bench windows, the parts, ngspice runs for command benches, sizing, the period model, the trim procedure and its yield, and the records' makers |
| rtl/ | the trim engine and its synchroniser |
| tb/ | the trim engine's self-checking bench, its reset test and the behavioural oscillator |
| flow/ | the trim engine's ORFS configuration, constraints and run script |
| sizing/ | sweep decks, their generators and the generated tables |
| signoff/ | the fourteen configurations (three parts, three cores, the ladder, the bias and six comparators), the copies of the twenty locked limits and the pending list |
| tests/ | pytest tests, with the inputs that the project writes in tests/cases/ and the planted faults in tests/faults/ |
| layout/ | the shared drawing primitives, one gdstk script for each kind of leaf (the cores, the ladder, the bias and the comparators) and the layout plot |
| doc/ | datasheet, design review, design failures, crossings, mismatch and yield records, plots and their script |
