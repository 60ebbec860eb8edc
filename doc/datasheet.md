# redramp datasheet

redramp is a PWM ramp generator for a buck controller, delivered as an analog hard macro on SKY130 with
1.8 V devices. It produces a triangle on RAMP between about 0.39 and 1.02 V and a square wave on CLK at
2.00 MHz within ±3% at every corner after a three-bit current trim. A MIM capacitor is charged and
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
| IBIAS | 10 uA, characterised from a source with 10 MOhm and 1 pF to VDD, whose 10 MOhm adds about 1.2% at typ |
| VREF | 1.2 V, characterised through 1 kOhm |
| RAMP load | 200 fF |
| CLK load | 50 fF |
| PD and TRIM drive | CMOS levels, characterised through 500 Ohm with 1 ns edges |

## Characteristics

Every figure is the worst at its corner: typ is tt, 1.8 V, 27 C; slow_cold is ss, 1.62 V, -40 C with high
R and C; fast_hot is ff, 1.98 V, 105 C with low R and C. The source column says whether a figure comes from
transistors (the whole circuit with the drawn core's C-only extraction and the other blocks as schematics
with estimated wire loads), from the model, or from the logic and its flow.

- Run A is the clean-clone CI run of commit 3591fdb (`signoff run signoff/redramp.toml`); the circuit has
  not changed since.
- Run G is the clean-clone CI run of commit d66f843, which adds the model, the trim engine and its flow. It
  gave the same worst figure as run A for every row that run A holds.
- Run M is `make mismatch`, the trim bench over 30 mismatch samples at typ (doc/mismatch.md).
- Run Y is `make yield`, the model's mismatch draws (doc/yield.md).
- Run W is the wake bench alone at the three corners (`signoff sim signoff/redramp.toml wake --corner
  typ,slow_cold,fast_hot --samples 0`), whose raw files give the wake-up timing below.

| Row | Limit | typ | slow_cold | fast_hot | Source, run |
|---|---|---|---|---|---|
| frequency error at the best code after trim | 3% at most | 1.07% (code 3) | 0.13% (code 7) | 0.10% (code 0) | transistors, A |
| code step | 2 to 4% | 2.92 to 3.70% | 2.97 to 3.63% | 3.01 to 3.65% | transistors, A |
| codes monotonic | yes | yes | yes | yes | transistors, A |
| untrimmed frequency, code 4 | 1.90 to 2.10 MHz, typ | 2.043 MHz | | | transistors, A |
| rising fraction of the period, code 4 | 47 to 53% | 49.69% | 49.73% | 49.59% | transistors, A |
| rising fraction, 20 mismatch samples | 47 to 53% | 49.46 to 49.90% | | | transistors, A |
| RAMP peak-to-peak, eight codes | 0.60 to 0.66 V | 0.630 to 0.639 V | 0.630 to 0.639 V | 0.628 to 0.637 V | transistors, A |
| RAMP peak-to-peak, 20 samples, mean less and plus 3 sigma | 0.60 to 0.66 V | 0.625 to 0.646 V | | | transistors, A |
| branch saturation, RAMP low and high knees | below 0.37 V, above 1.03 V | 0.149, 1.615 V | 0.140, 1.442 V | 0.171, 1.780 V | transistors, A |
| wake-up, PD falling to the first period within 3% | 2 us at most | 0.87 us | 0.94 us | 0.81 us | transistors, A |
| first period after PD against the final one | within 3% | -1.42% | -1.19% | -1.55% | transistors, A |
| supply current in power-down | 2 uA at most | 0.35 uA | 0.35 uA | 0.36 uA | transistors, A |
| active power, code 4 | 250 uW at most, typ | 204 uW | | | transistors, A |
| CLK swing from its plateau levels | 90% of VDD at least | 100% | 100% | 100% | transistors, A |
| cycle jitter, an estimate from .noise (stretch) | 300 ps rms at most | 96 ps | 111 ps | 160 ps | transistors, A |
| model against transistors, eight codes | 1% at most | 0.051% | 0.071% | 0.140% | model, G |
| drift from -40 to 105 C after one trim at 27 C (stretch) | 5% at most | 0.53% | 0.53% | 0.80% | model, G |
| trim engine bench failures, unknown outputs after reset | 0, 0 | 0, 0 | | | logic, G |
| trim engine setup and hold slack, router violations | 0 ns, 0 ns, 0 | 6.82 ns, 0.11 ns, 0 | | | ORFS sky130hd, G |

Over the 30 mismatch samples of run M every part meets the trim rows at typ: the best code is 3 or 4, its
error 0.16 to 1.61%, the steps 2.80 to 3.80% and the swing 0.623 to 0.646 V.

## Trim

Each code step adds current to both arrays: Imin is 26 unit currents of about 0.345 uA and the three branches
are 1, 2 and 4 units, so the frequency rises by 3.7% from code 0 to 1 down to 2.9% from code 6 to 7 at typ,
and the trim spans 1.25 in frequency. The corners land at the two ends of the range: slow_cold needs code 7 and fast_hot code 0.

The production procedure needs three measurements at most. We measure the frequency at code 4, predict the
best code from the typical step table below, measure that code and its neighbour toward 2.00 MHz, and keep the
measured code nearest 2.00 MHz. Run Y applies it to model draws at the three corners (doc/yield.md).

| Code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| f(code)/f(4), typ, in 1/1024 | 893 | 926 | 959 | 991 | 1024 | 1056 | 1089 | 1121 |

### Trim engine

`rtl/redramp_trim.sv` runs the same procedure on chip. It counts synchronised CLK rising edges over 2^14 cycles
of the 50 MHz system clock (327.68 us), so 2.00 MHz gives 655 counts, after a settling window of 2^10 cycles
at each code. It keeps the measured code whose count is nearest the target, ties to the lower code, and raises
done when |count - target| × 100 ≤ 3 × target, else fail. A trim takes three windows at most, about 1.05 ms.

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
ladder stays on, drawing from VREF only, and the supply current falls to about 0.35 uA.

When PD falls, the bias and the arrays wake at once, but HOLD keeps RAMP at VL and CLK low until the bias
raises READY, 0.38 to 0.40 us later (run W). CLK then rises and the first charge starts from VL at full
current, so the first period is within 1.6% of the final one at every corner and the frequency is within 3% of
its final value 0.81 to 0.94 us after PD falls. After a PD pulse of 0.5 us the first ramp starts within 5 mV of VL.

| Event | typ | slow_cold | fast_hot | Run |
|---|---|---|---|---|
| PD falls to READY | 0.385 us | 0.400 us | 0.377 us | W |
| PD falls to the first CLK rising edge | 0.387 us | 0.402 us | 0.378 us | W |
| first period against the final one | -1.42% | -1.19% | -1.55% | W |
| PD falls to the frequency within 3% of its final value | 0.87 us | 0.94 us | 0.81 us | W |
| first ramp's start after a 0.5 us PD pulse, less the VL tap | -3.3 mV | -4.2 mV | -2.7 mV | W |

When PD rises, the latch forces a discharge, so CLK goes low, and PARK follows once RAMP has reached VL, at
most one falling ramp later (about half a period, 0.25 us at typ and code 4).

## Curves

![frequency against code at the three corners](trim_codes.png)

Frequency against code at the three corners, from the trim bench on the extracted core (run G, `make plots`).

![RAMP and CLK](osc_typ.png)

RAMP and CLK at typ, code 4, over two periods (osc bench, extracted core, run G).

![wake-up](wake_typ.png)

The wake-up at typ: PD falls at 0.2 us, READY releases HOLD and CLK starts (wake bench, extracted core, run G).

![frequency against temperature](tempco.png)

Frequency against temperature after one trim at 27 C, from the model at each corner's process and supply
(model bench, run G).

![yield after trim](yield.png)

Frequency error after the trim procedure over the model's mismatch draws at each corner (run Y).

## Variants

The 1 MHz and 4 MHz variants are not built yet.
