# redramp datasheet

redramp is a PWM ramp generator for a buck controller, delivered as an analog hard macro on SKY130 with
1.8 V devices, in three parts: `redramp` at 2.00 MHz, `redramp_1m` at 1.00 MHz and `redramp_4m` at 4.00 MHz.
Each produces a triangle on RAMP between about 0.39 and 1.02 V and a square wave on CLK within ±3% of its
frequency at every corner after a three-bit current trim. A MIM capacitor is charged and
discharged by matched current arrays between two thresholds from a resistor ladder on the 1.2 V reference,
and two comparators and a NAND latch reverse the current at each threshold. PD parks the circuit with RAMP
at the VL tap and CLK low, and the first period after PD falls is a full one.

A small digital trim engine (`redramp_trim`, synthesisable SystemVerilog) runs the production trim on chip:
it counts CLK against a 50 MHz system clock, picks the code nearest the target and reports done or fail.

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

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| PD | input | power-down, active high, asynchronous |
| TRIM0, TRIM1, TRIM2 | input | trim code, 0 (lowest frequency) to 7, static while running |
| IBIAS | input | 10 uA bias current, sunk by the IP |
| VREF | input | 1.2 V reference, loaded by the ladder (5 uA) and one gate |
| RAMP | output | triangle, about 0.39 to 1.02 V, characterised into 200 fF (the PWM comparator) |
| CLK | output | high while RAMP rises, CMOS levels into 50 fF |

## Operating conditions

| Quantity | Condition |
|---|---|
| supply VDD | 1.62 to 1.98 V |
| junction temperature | -40 to 105 C |
| IBIAS | 10 uA, characterised from a source with 10 MOhm and 1 pF to VDD, whose 10 MOhm adds about 1.2% at typ; the trim holds with exactly 10.00 uA into IBIAS as well (10 uA through 100 MOhm, VREF through 1 Ohm, at the slowest crossings of the 2 and 4 MHz parts, run H) |
| VREF | 1.2 V, characterised through 1 kOhm |
| RAMP load | 200 fF |
| CLK load | 50 fF |
| PD and TRIM drive | CMOS levels, characterised through 500 Ohm with 1 ns edges |

## Characteristics

Every figure is the worst at its corner: typ is tt, 1.8 V, 27 C; slow_cold is ss, 1.62 V, -40 C with high
R and C; fast_hot is ff, 1.98 V, 105 C with low R and C. Whole-circuit figures come from transistors: the
whole circuit with the part's drawn leaves (its core, the ladder, the bias and its comparators) as their C-only
extractions, the control and the latch as schematics, and estimated wire loads between the blocks.

- Run H is the clean-clone CI run of commit 0eab08f (`make test`: `signoff run` on all fourteen configurations).
- Run J is the 2 MHz jitter bench alone at the three corners on the circuit of run H, after its period
  formula was corrected to count each top decision twice in a period and each bottom decision in the two
  periods around it.
- Run W is the corner crossings (`make crossings`, doc/crossings.md) on commit e775ce9, whose circuit differs
  from run H's only in the READY plate.
- Run L is the block runs on the drawn leaves: each part's cmp_delay on its drawn comparators and on their
  schematics, and the loop benches of the 1 and 4 MHz parts. Run E is the earlier clean-clone CI run of commit
  585c83e, before the 2 and 4 MHz cores' plates moved.
- Runs C and D are the earlier CI runs of commits fdc2c4d and c353ef6, before the leaves but the cores were
  drawn, and on the 2 MHz comparators in the 1 MHz part. Runs M and Y (`make mismatch PART=...`, the trim bench
  over 30 mismatch samples at typ, doc/mismatch.md; `make yield`, the model's mismatch draws of the 2 MHz part,
  doc/yield.md) were made on the circuits of run C and have not been run again.

### Each part at the three corners (run H, transistors)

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

The limits are the same for the three parts: frequency error at the best code 3% at most, also with exactly 10 uA
into IBIAS at slow_cold (2 and 4 MHz parts); steps 2 to 4%; codes monotonic; RAMP peak-to-peak 0.60 to 0.66 V, also
at three sigma over 20 mismatch samples; rising fraction 47 to 53%; low knee at most 0.37 V and high knee at least
1.03 V; wake-up 2 us at most; first period within 3%; restart within 5 mV of VL; power-down current 2 uA at most;
active power from VDD 250 uW at most at typ, the IBIAS and VREF inputs not counted; CLK swing 90% of VDD at least.
The untrimmed frequency at typ is held to 1.90 to 2.10, 0.95 to 1.05 and 3.80 to 4.20 MHz. At the seven corner
crossings of run W the trim rows hold in every part, but the 4 MHz part's largest swing over the eight codes
reaches 0.663 V at ss, 1.62 V, -40 C with low R and C, over 0.66 V.

Over the 30 mismatch samples of run M, on the circuits of run C, every part met the trim rows at typ: the 2 MHz part (best code 3 or 4,
error 0.15 to 1.63%, steps 2.78 to 3.82%, swing 0.623 to 0.646 V), the 1 MHz part (best code 3 or 4, error 0.05
to 1.59%, steps 2.87 to 3.88%, swing 0.608 to 0.623 V) and the 4 MHz part (best code 3 or 4, error 0.03 to
1.61%, steps 2.85 to 3.84%, swing 0.622 to 0.642 V).

### Judged in the 2 MHz configuration only (run H)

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

## Trim

Each code step adds current to both arrays: Imin is 26 unit currents of about 0.345 uA and the three branches
are 1, 2 and 4 units, so the frequency rises by 3.6% from code 0 to 1 down to 2.9% from code 6 to 7 at typ,
and the trim spans 1.25 in frequency. The corners land at the two ends of the range: slow_cold needs code 7 and
fast_hot code 0. At the slowest crossing, ss at 1.62 V and 105 C with high R and C, code 7 runs 1.21% under
2.00 MHz and 0.12% under 4.00 MHz with exactly 10.00 uA into IBIAS and VREF through 1 Ohm (run H); at the
fastest, ff at 1.98 V and -40 C with low R and C, code 0 runs 1.16%, 0.24% and 0.15% over the 2, 1 and 4 MHz
parts' frequencies with the characterisation source (run W, doc/crossings.md). The three parts share the arrays, so their steps are the same to within a few 1/1024.

The production procedure needs three measurements at most. We measure the frequency at code 4, predict the best
code from the typical step table below, measure that code and its neighbour toward the part's frequency, and keep
the measured code nearest it. Run Y applies it to model draws of the 2 MHz part at the three corners
(doc/yield.md). That record predates the drawn leaves and takes the spread at typ for slow_cold; on the drawn
leaves, whole-circuit mismatch samples of the 2 and 4 MHz parts at slow_cold, code 7, fail the 3% window even with
the characterisation source, so its slow_cold yield does not hold.

| Code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| f(code)/f(4), typ, in 1/1024, model of the 2 MHz part (run Y; the engine's table) | 893 | 926 | 959 | 991 | 1024 | 1056 | 1089 | 1121 |
| f(code)/f(4), typ, in 1/1024, trim bench of the 1 MHz part (run H) | 893 | 926 | 959 | 991 | 1024 | 1056 | 1089 | 1121 |
| f(code)/f(4), typ, in 1/1024, trim bench of the 2 MHz part (run H) | 895 | 928 | 960 | 992 | 1024 | 1056 | 1088 | 1119 |
| f(code)/f(4), typ, in 1/1024, trim bench of the 4 MHz part (run H) | 895 | 927 | 960 | 992 | 1024 | 1056 | 1088 | 1120 |

### Trim engine

`rtl/redramp_trim.sv` runs the same procedure on chip. It counts synchronised CLK rising edges over 2^14 cycles
of the 50 MHz system clock (327.68 us), so 2.00 MHz gives 655 counts (1.00 MHz 328, 4.00 MHz 1311), after a
settling window of 2^10 cycles at each code. It keeps the measured code whose count is nearest the target, ties to the lower code, and raises
done when |count - target| × 100 ≤ 3 × target, else fail. A trim takes three windows at most, about 1.05 ms.
Its self-checking bench runs each part's target against that part's frequencies at the three corners.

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

## Power-down and wake-up

When PD rises, the latch forces a discharge and CLK goes low. Once RAMP is below VL the latch raises PARK,
which turns off the arrays, the comparators and the bias copies, and HOLD, which ties RAMP to the VL tap. The
ladder stays on, drawing from VREF only, and the supply current falls to about 0.35 uA (0.65 uA for the
4 MHz part at fast_hot, run H, where the short PMOS that drives CHGB leaks 0.29 uA).

When PD falls, the bias and the arrays wake at once, but HOLD keeps RAMP at VL and CLK low until the bias
raises READY, 0.45 to 0.53 us later in every part (run H). CLK then rises and the first charge starts from VL at
full current, so the first period is within 2% of the final one at every corner, and the frequency is within
3% of its final value 0.67 to 1.62 us after PD falls (run H). After a PD pulse of one period the first ramp starts within
5 mV of VL.

| Event | Part | typ | slow_cold | fast_hot |
|---|---|---|---|---|
| PD falls to READY | 2 MHz | 0.484 us | 0.530 us | 0.454 us |
| PD falls to READY | 1 MHz | 0.484 us | 0.530 us | 0.454 us |
| PD falls to READY | 4 MHz | 0.484 us | 0.529 us | 0.454 us |
| PD falls to the first CLK rising edge | 2 MHz | 0.485 us | 0.532 us | 0.455 us |
| PD falls to the first CLK rising edge | 1 MHz | 0.485 us | 0.532 us | 0.455 us |
| PD falls to the first CLK rising edge | 4 MHz | 0.485 us | 0.532 us | 0.455 us |
| first period against the final one | 2 MHz | -1.77% | -1.68% | -1.91% |
| first period against the final one | 1 MHz | -1.45% | -1.37% | -1.58% |
| first period against the final one | 4 MHz | -1.88% | -1.94% | -1.87% |
| PD falls to the frequency within 3% of its final value | 2 MHz | 0.96 us | 1.07 us | 0.88 us |
| PD falls to the frequency within 3% of its final value | 1 MHz | 1.46 us | 1.62 us | 1.32 us |
| PD falls to the frequency within 3% of its final value | 4 MHz | 0.72 us | 0.80 us | 0.67 us |
| first ramp's start after a one-period PD pulse, less the VL tap | 2 MHz | -2.91 mV | -3.44 mV | -2.40 mV |
| first ramp's start after a one-period PD pulse, less the VL tap | 1 MHz | -3.28 mV | -4.07 mV | -2.44 mV |
| first ramp's start after a one-period PD pulse, less the VL tap | 4 MHz | -3.23 mV | -3.50 mV | -2.99 mV |

The times from PD falling (at its 1 ns edge's midpoint, 0.2005 us) to READY and to the first CLK rising edge
are read from run H's wake runs (wake1.raw, at half the supply); the other rows are the wake bench's own figures
in run H.

When PD rises, the latch forces a discharge, so CLK goes low, and PARK follows once RAMP has reached VL, at
most one falling ramp later (about half a period: 0.25 us for the 2 MHz part at typ and code 4).

## Curves

![frequency against code at the three corners, 2 MHz](trim_codes.png)

Frequency against code at the three corners, 2 MHz part, from the trim bench on the drawn leaves (run H,
`make plots PLOTS_FROM=build/signoff`).

![frequency against code at the three corners, 1 MHz](trim_codes_1m.png)

The same for the 1 MHz part (run H).

![frequency against code at the three corners, 4 MHz](trim_codes_4m.png)

The same for the 4 MHz part (run H).

![RAMP and CLK](osc_typ.png)

RAMP and CLK at typ, code 4, 2 MHz part, over two periods (osc bench, drawn leaves, run H).

![wake-up](wake_typ.png)

The wake-up at typ, 2 MHz part: PD falls at 0.2 us, READY releases HOLD and CLK starts (wake bench, drawn
leaves, run H).

![frequency against temperature](tempco.png)

Frequency against temperature after one trim at 27 C, from the model at each corner's process and supply
(model bench, 2 MHz part, run H).

![yield after trim](yield.png)

Frequency error after the trim procedure over the model's mismatch draws at each corner (run Y, 2 MHz part).

## Parts

The three parts share the pins, the operating conditions, the bias, the trim decode, the ladder and the current
arrays, so the headroom, the power-down current of the shared blocks and the trim's step pattern carry over.
Each has its own drawn core, which differs only in its timing capacitor. The 4 MHz part has its own
comparators and latch, for a loop twice as fast against a ramp twice as steep, and the 1 MHz part its own
comparators at about half the current, for a longer loop and so more overshoot on its shallower ramp.

| | 1.00 MHz (`redramp_1m`) | 2.00 MHz (`redramp`) | 4.00 MHz (`redramp_4m`) |
|---|---|---|---|
| drawn core | `redramp_core_1m`, 238.95 x 52.15 um | `redramp_core`, 238.95 x 51.15 um | `redramp_core_4m`, 238.95 x 43.74 um |
| MIM plates | eight of 21.75 um | four of 20.75 um | four of 13.34 um |
| capacitance on RAMP, typ / slow_cold / fast_hot (trim bench, run H) | 8.15 / 9.09 / 7.26 pF | 3.96 / 4.39 / 3.56 pF | 1.97 / 2.15 / 1.80 pF |
| comparators and latch | `redramp_cmp_h_1m`, `redramp_cmp_l_1m`, `redramp_latch` | `redramp_cmp_h`, `redramp_cmp_l`, `redramp_latch` | `redramp_cmp_h_4m`, `redramp_cmp_l_4m`, `redramp_latch_4m` |
| loop delay, threshold crossing to CHGB, codes 0 and 7, both sides: typ / slow_cold / fast_hot | 12.8 to 15.2 / 15.7 to 16.3 / 10.3 to 14.6 ns (run L) | 8.3 to 9.3 / 9.1 to 9.9 / 6.8 to 8.9 ns (run H) | 3.7 to 5.3 / 4.7 to 6.1 / 3.0 to 4.6 ns (run L) |
| active power from VDD at typ, code 4 (run H) | 140 uW | 204 uW | 230 uW |
| untrimmed frequency at typ (run H) | 1.014 MHz | 2.051 MHz | 4.111 MHz |
| trim engine target, 2^14 cycles of 50 MHz | 328 | 655 | 1311 |

The loop delays come from the period model's block runs at each corner on the drawn leaves, with RAMP crossing
each threshold at the slopes of codes 0 and 7: the loop bench of each variant (run L) and the model bench of the
2 MHz part (run H). The trim engine takes each part's target at its target port, and its bench trims the 1 and
4 MHz parts' frequencies at the three corners from run C's trim bench.
