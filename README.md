# redramp

redramp is the PWM ramp generator of a buck controller, built as an analog hard macro on SKY130 with 1.8 V
devices. A MIM capacitor is charged and discharged by matched current arrays between two thresholds from a
resistor ladder (VL = 0.4 V, VH = 1.0 V), and two comparators and a NAND latch reverse the current at each
threshold. A three-bit current trim moves the frequency by about 3% a code, so that one code brings every corner
to 2.00 MHz within 3%. PD parks the circuit at VL with CLK low, and the first cycle after PD falls starts from VL.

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

Every figure below comes from the whole circuit with the drawn core's C-only extraction and the other blocks as
schematics with estimated wire loads between them, unless its row says otherwise. The model's rows come from
the period model on block runs at each corner, and the trim engine's from Icarus and the OpenROAD flow.

- Run A is the clean-clone CI run of commit 3591fdb (`signoff run signoff/redramp.toml`, as CI makes it).
- Run E is the core bench (`signoff sim signoff/redramp.toml core`) on the extracted core of commit 88c16fb,
  whose MIM plates were still 21.5 um.
- Run F is the cmp_delay bench alone (`signoff sim signoff/redramp.toml cmp_delay`, at the three corners and
  over 20 samples at typ) with the comparators of commit 7248a30.
- Run D is `signoff run signoff/redramp_core.toml` in the same CI run, the drawn core alone.
- Run G is the clean-clone CI run of commit d66f843, which adds the model, the trim engine and its flow. It
  gave the same worst figure as run A for every row that run A holds.
- Run M is `make mismatch` (the trim bench over 30 samples at typ, doc/mismatch.md), run C is `make
  crossings` (block benches at six corner crossings, doc/crossings.md) and run Y is `make yield` (the trim
  procedure on model draws, doc/yield.md).

| Row | Limit | typ | slow_cold | fast_hot | Run |
|---|---|---|---|---|---|
| untrimmed frequency, code 4 (main_typical) | 1.90 to 2.10 MHz, typ only | 2.043 MHz | | | A |
| frequency error at the best code (freq_trimmed) | 3%, on the extracted core | 1.07% (code 3) | 0.13% (code 7) | 0.10% (code 0) | A |
| smallest code step | 2% at least | 2.92% | 2.97% | 3.01% | A |
| largest code step | 4% at most | 3.70% | 3.63% | 3.65% | A |
| codes monotonic | 1 | 1 | 1 | 1 | A |
| smallest RAMP peak-to-peak, eight codes | 0.60 V at least | 0.630 V | 0.630 V | 0.628 V | A |
| largest RAMP peak-to-peak, eight codes | 0.66 V at most | 0.639 V | 0.639 V | 0.637 V | A |
| duty, code 4 | 47 to 53% | 49.69% | 49.73% | 49.59% | A |
| duty, 20 mismatch samples | 47 to 53% | 49.46 to 49.90% | | | A |
| RAMP peak-to-peak, 20 samples, mean less 3 sigma (project row) | 0.60 V at least | 0.625 V | | | A |
| RAMP peak-to-peak, 20 samples, mean plus 3 sigma (project row) | 0.66 V at most | 0.646 V | | | A |
| headroom, low knee | 0.37 V at most | 0.149 V | 0.140 V | 0.171 V | A, and D alone |
| headroom, high knee | 1.03 V at least | 1.615 V | 1.442 V | 1.780 V | A |
| wake-up, PD falling to the first period within 3% | 2 us at most | 0.87 us | 0.94 us | 0.81 us | A |
| first period after PD against the final one (project row) | within 3% | -1.42% | -1.19% | -1.55% | A |
| restart after a 0.5 us PD pulse (project row) | within 5 mV of VL | -3.3 mV | -4.2 mV | -2.7 mV | A |
| supply current in power-down | 2 uA at most | 0.35 uA | 0.35 uA | 0.36 uA | A |
| active power, code 4 | 250 uW at most, typ only | 204 uW | | | A |
| CLK swing from its plateau levels, every period | 90% of VDD at least | 100.0% | 100.0% | 100.0% | A |
| cycle jitter, an estimate from .noise (stretch) | 300 ps at most | 96 ps | 111 ps | 160 ps | A, schematic comparators and ladder |
| drawn core: DRC (KLayout and Magic), LVS, area | clean, match | 0 errors, 167 devices and 22 ports match, 21,275 um² | | | D |
| reversal step on RAMP, top / bottom (core bench, extracted core with 21.5 um plates) | 2 mV (plan budget) | -4.4 / -0.9 mV | -3.5 / -2.0 mV | -5.4 / -0.3 mV | E |
| comparator delay, cmp_h / cmp_l, 2.5 mV/ns | 3.5 to 6 ns (plan budget) | 5.81 / 5.94 ns | 5.86 / 6.08 ns | 4.82 / 5.84 ns | F, schematic; cmp_l 0.08 ns over at slow_cold |
| comparator offset, cmp_h / cmp_l, sigma over 19 mismatch samples | 2 mV (plan budget) | 2.5 / 2.4 mV | | | F, schematic (one of the 20 samples gave no offset); budget missed |
| trim over 30 mismatch samples: best-code error, steps, swing | 3%, 2 to 4%, 0.60 to 0.66 V | 0.16 to 1.61%, 2.80 to 3.80%, 0.623 to 0.646 V | | | M |
| trim at six corner crossings: best-code error, steps | 3%, 2 to 4% | 0.25 to 1.74%, 2.87 to 3.79% | | | C |
| model against the whole circuit, eight codes (model_match) | 1% at most | 0.051% | 0.071% | 0.140% | G, model |
| drift from -40 to 105 C after one trim at 27 C (tempco, stretch) | 5% at most | 0.53% | 0.53% | 0.80% | G, model |
| trim engine bench failures and unknown outputs after reset | 0 and 0 | 0 and 0 | | | G, Icarus |
| trim engine setup and hold slack, router violations | 0 ns, 0 ns, 0 | 6.82 ns, 0.11 ns, 0 | | | G, ORFS sky130hd, slow and fast libraries, 5% derate |
| loop delay, threshold crossing to CHGB, codes 0 and 7, tdH / tdL | 4 to 7 ns (plan budget) | 7.0 to 7.4 / 7.1 to 7.3 ns | 7.9 to 8.3 / 7.9 ns | 5.7 to 5.9 / 6.6 to 6.7 ns | G, model bench's delay runs; budget missed |
| reversal step as the next ramp's starting level, codes 0 and 7, top / bottom | 2 mV (plan budget) | -8.1 to -9.0 / +0.5 to +0.6 mV | -2.7 to -2.9 / +1.1 mV | -8.4 to -10.0 / +1.6 to +1.9 mV | G, model bench's step runs; budget missed |

Run G ends SIGNOFF PASS for both configurations, the whole circuit and the drawn core, with both planted faults
of each caught. The items still open are listed in `signoff/pending`: the 1 MHz and 4 MHz variants, which no
row reads yet. The datasheet (`doc/datasheet.md`) gives every row with its
worst figure at each corner, the trim procedure and the wake-up timing, with the plots that `make plots` makes.
The reversal step and the loop delay are over the plan's budgets. The step was kept after three recorded
attempts (Design failures, "Reversal step larger than its budget"), the core bench's short fit reads it low
(Design failures, "Reversal step read low by a short fit"), and the model carries both in its period
equation, so the trim and model rows hold with them.

## Commands

    make          # the oscillator at typ, code 4: frequency, duty, RAMP and CLK swing, power
    make test     # the measurement and sizing tests, then `signoff run` on every corner, then signoff/pending

`make blocks` runs the core and comparator block benches at the three corners, `make gds` draws the core,
`make model` runs the period model against the whole circuit at the three corners, `make logic` runs the trim
engine's Icarus benches and `make flow` takes the engine through the OpenROAD flow. `make mismatch`, `make
crossings`, `make supply-sweep` and `make yield` make the records in `doc/` (`make yield` also writes the trim
engine bench's oscillator table, `tests/cases/oscillator_codes.txt`), `make tables` regenerates the sizing
tables in `sizing/`, `make sizes` prints the sizes that `redramp/size.py` derives from them against the cells,
and `make plots` remakes the PNG plots in `doc/`.

## What the project needs

- `signoff`, the sign-off command installed on the machine. It is the project's sign-off: it runs the benches at
  every corner and holds each figure to the specification's limits in `signoff/redramp.limits.toml`, an exact
  copy of the locked limits. Its last line is the verdict, and only `SIGNOFF PASS` is signed off.
- ngspice 45 and the sky130A kit under `$PDK_ROOT`.
- Magic, netgen and KLayout, which `signoff` runs for the drawn core's DRC, LVS and extraction.
- Icarus Verilog for the trim engine's benches, and Yosys with its built-in slang reader, OpenROAD and
  OpenROAD-flow-scripts (in `$FLOW_HOME`, with the sky130hd platform) for its flow.
- Python 3.11 with numpy, pytest and gdstk (the layout script); matplotlib for `make plots` and `make yield`
  only, and `$PYTHON_EXE`'s klayout module for the layout plot.

CI (`.ci/run`) installs what is missing, checks that the tools above are there, runs `make test` and fails when
signoff says FAIL. In a fresh clone with an empty HOME on 8 cores, `make test` took 1220 s (run G, alone on the
machine): 801 s for the rows of `signoff/redramp.toml` and 395 s for its two planted faults. Run H, the
clean-clone CI run of commit f331f5b, ended SIGNOFF PASS for both configurations with every figure of run G
unchanged, in 1399 s. The trim and model
benches set the time, at about 8 and 6 to 7 minutes a corner on the extracted core.

## Architecture

Every leaf is one SPICE subcircuit in `cells/`. The core and the bias are typed out by `cells/generate.py`,
because their mirrors are repeated unit devices (an 8/3 source under a 2/0.5 cascode) exactly as they are drawn;
the other leaves are hand-written. The top level `cells/redramp.spice` holds the seven instances and one
estimated wire load per net between blocks, and is included by the benches.

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| PD | input | power-down, active high |
| TRIM0, TRIM1, TRIM2 | input | trim code, 0 (lowest current) to 7, static |
| IBIAS | input | 10 uA bias current, sunk by the IP |
| VREF | input | 1.2 V reference, loaded by the ladder (5 uA) and one gate in the core |
| RAMP | output | triangle from about 0.385 to 1.015 V, 200 fF load |
| CLK | output | high while RAMP rises, CMOS levels into 50 fF |

| Cell | Contents |
|---|---|
| redramp_bias | NMOS input stack of 29 units fed by IBIAS alone (VCN at the IBIAS pin, VBN 20 kOhm below it), an NMOS copy into the PMOS stack (VBP, VCP), the comparators' tail lines VBNC and VBPC, power-down cuts, and READY from a replica charge unit |
| redramp_control | the core's gate logic: PD and HOLD polarities, the steering gate and the trim decode |
| redramp_core | the drawn core: charge (PMOS) and discharge (NMOS) arrays of 0.345 uA units with cascodes, Imin = 26 units and branches of 1, 2 and 4, trim by cascode gate, a steering pair per array to RAMP or a dump node, the dump holders, the hold switch to VL, four 21.05 um MIM plates |
| redramp_ladder | six 40 kOhm res_high_po segments, VH at 5/6 and VL at 2/6 of VREF, 1.94 pF of MIM on each tap |
| redramp_cmp_h | NMOS pair with mirror load, diode-clamped common-source stage, high-gain common-source stage, inverter; HIB low while RAMP is above VH |
| redramp_cmp_l | the same with a PMOS pair; LOB low while RAMP is below VL |
| redramp_latch | NAND SR latch, the park latch, HOLD, the switch driver and the CLK driver |

The core's gate logic sits in its own leaf so that the drawn cell holds only the arrays, their switches and
the capacitor. The drawn core's ports are VDD, VSS, PD, PDB, HOLD, EN0 to EN2, ENB0 to ENB2, CHGB, CHG, SPR,
SPRB, VBN, VCN, VBP, VCP, VL, VREF and RAMP.

### The drawn core

`layout/redramp_core.py` draws the core with gdstk (`make gds` writes `build/gds/redramp_core.gds`, which is
never committed). Each polarity is one row of 33 units between two shorted dummies, in the common-centroid
order `MMM2MMM1MMM2MMMM0MMMM2MMM1MMM2MMM` (M is Imin, 0 to 2 the trim branches), the NMOS row over the
substrate tap and the PMOS row mirrored above it in one n-well. A bank of metal-2 tracks runs between the rows,
the switches sit to their right and the four MIM plates above them. The cell is 262.65 by 81.9 um. Every port
is a label on its metal-2 track inside the cell; there is no LEF yet. `signoff/redramp_core.toml` holds it to
zero DRC errors in KLayout and Magic, an LVS match in netgen and the headroom row on its extraction, and in
`signoff/redramp.toml` every whole-circuit bench simulates that C-only extraction.

![drawn core](doc/core_layout.png)

### Power-down and wake-up

The latch has two outputs that the plan does not. PARK, not PD, drives the PD pins of the bias, the core and
both comparators. When PD rises, the latch forces a discharge and CLK goes low. Once RAMP is below VL, PARK
rises: the array cascodes go to their rails, the comparators and the bias copies switch off, and the latch
waits in its charge state. HOLD rises with PARK and ties RAMP to the VL tap.

When PD falls, PARK falls at once and the bias, the arrays and the comparators wake, but HOLD stays high until
the bias raises READY. READY comes from a replica charge unit that fills an 8 um MIM plate, so it rises only
once VBP and VCP carry the arrays' current, 0.38 to 0.40 us after PD falls at the three corners. Until then RAMP stays at VL, CLK stays
low and the charge array runs into its dump. When HOLD falls, CLK rises and the first charge starts from VL at
full current, so the first period is within 1.6% of the final one. A PD pulse shorter than the discharge simply
ends the forced discharge, and the next cycle starts from VL as usual.

One unit of the NMOS copy (0.35 uA) stays on in power-down, so VBP rests close to its working level. This unit
is most of the power-down current.

The charge array is steered to its dump while HOLD is high, because switching its cascode gates otherwise
pushes charge into RAMP and the VL tap. The discharge array's dump is held by a low-Vt follower from VREF, about
0.1 V under VH at every corner, so the step that a reversal leaves on RAMP stays small and of one sign.

### The period model and the trim

`redramp/model.py` computes each code's period as T = C (VH - VL)(1/Ich + 1/Idis) + tdH (1 + Ich/Idis) +
tdL (1 + Idis/Ich), plus the time that the reversal steps at the top and the bottom leave on the next ramp. The
model bench (`benches/model.py`) takes every parameter from block runs at its corner: the arrays' currents over
VL to VH at each code, the capacitance on RAMP from the ramp times with the comparators and the load, the
ladder's taps, each code's delays with RAMP at that code's own slopes, and the steps from a run of the core
with the latch. It then runs the whole circuit at the eight codes and prints the largest difference, and it
repeats the block runs at -40, 27 and 105 C for the drift after one trim at 27 C.

The production trim measures code 4, predicts the best code from the model's typical step table, measures
that code and its neighbour toward 2.00 MHz and keeps the nearest (`redramp/trim.py`). `make yield` applies it
to model draws whose spread comes from the model bench's block runs over 30 mismatch samples (doc/yield.md).

### The trim engine

`rtl/redramp_trim.sv` runs the same procedure on chip. A start edge sets TRIM to 4. After a settling window of
2^10 cycles of the 50 MHz clock, the engine counts synchronised CLK rising edges over 2^14 cycles (655 at
2.00 MHz). It multiplies code 4's count by each entry of the step table and compares the products with the
target times code 4's entry, so the prediction needs no division. It then measures the predicted code and its
neighbour toward the target (only the neighbour when the prediction is code 4), keeps the measured code whose
count is nearest the target, ties to the lower code, and raises done if |count - target| × 100 ≤ 3 × target,
else fail.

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

The logic bench (`benches/logic.py`) runs the self-checking bench `tb/redramp_trim_tb.sv` in Icarus around a
behavioural oscillator whose frequency at each code comes from `tests/cases/oscillator_codes.txt` (the model at
the three corners and four mismatch draws, written by `make yield`), checks that the engine keeps the code that
the model calls best and raises fail where no code is within 3%, and runs the reset test, which counts X and Z
on the outputs. The flow bench runs `flow/run.sh`, the stock OpenROAD-flow-scripts flow for sky130hd with the
slow (ss, 1.60 V, -40 C) and fast (ff, 1.95 V, -40 C) libraries and a 5% derate, and reads the worst slack and
the router's violations from its reports.

## Repository

| Folder | Contents |
|---|---|
| cells/ | the seven leaf subcircuits, their generator and the top level |
| benches/ | the decks, their post scripts, the trim, model, logic and flow commands and the shared bench fixture |
| redramp/ | raw-file reader, waveform measurements, ngspice runs for command benches, sizing, the period model, the trim procedure and its yield |
| rtl/ | the trim engine and its synchroniser |
| tb/ | the trim engine's self-checking bench, its reset test and the behavioural oscillator |
| flow/ | the trim engine's ORFS configuration, constraints and run script |
| sizing/ | sweep decks, their generators and the generated tables |
| signoff/ | the sign-off configuration, the copy of the locked limits and the pending list |
| tests/ | pytest tests, with the inputs that the project writes in tests/cases/ and the planted faults in tests/faults/ |
| layout/ | the drawn core's gdstk script and its plot |
| doc/ | datasheet, design review, design failures, crossings, mismatch and yield records, plots and their script |
