# Corner crossings

The three sign-off corners tie the process to one supply, one temperature and one side of the passives:
slow_cold is ss at 1.62 V, -40 C with high R and C, and fast_hot is ff at 1.98 V, 105 C with low R and C.
A figure can be worst where these pairings are broken, for example the comparators' delay with slow
transistors at the hot end or the trim steps with the capacitor low and the current slow. The frequency is
highest with fast transistors and low passives at 1.98 V and -40 C, where the comparators are fastest. We run
each block's shortest bench once at seven such crossings, without mismatch, with the part's drawn leaves as
their C-only extractions and the control and the latch as schematics.

| crossing | process | VDD | temperature | R and C |
|---|---|---|---|---|
| ss_1v62_m40_rc_low | ss | 1.62 V | -40 C | low |
| ff_1v62_105_rc_low | ff | 1.62 V | 105 C | low |
| ff_1v98_m40_rc_high | ff | 1.98 V | -40 C | high |
| ff_1v98_m40_rc_low | ff | 1.98 V | -40 C | low |
| ss_1v62_105_rc_high | ss | 1.62 V | 105 C | high |
| tt_1v8_m40 | tt | 1.80 V | -40 C | typical |
| tt_1v8_105 | tt | 1.80 V | 105 C | typical |

## Figures at the crossings

A blank cell was not run in the record below. In it, the trim bench runs the whole circuit at all eight codes; cmp_delay times the comparators on a 2.5 mV/ns ramp; core takes the step that a reversal leaves on RAMP; headroom gives the knees of the arrays; pd gives the supply current in power-down.

| bench | figure | ss_1v62_m40_rc_low | ff_1v62_105_rc_low | ff_1v98_m40_rc_high | ff_1v98_m40_rc_low | ss_1v62_105_rc_high | tt_1v8_m40 | tt_1v8_105 |
|---|---|---|---|---|---|---|---|---|
| trim | error at the best code, % | 1.50 | 0.86 | 0.23 | 1.16 | 0.09 | 0.31 | 1.07 |
| trim | best code | 0 | 0 | 6 | 0 | 7 | 3 | 3 |
| trim | smallest code step, % | 2.85 | 2.90 | 2.96 | 2.91 | 2.90 | 2.91 | 2.91 |
| trim | largest code step, % | 3.58 | 3.61 | 3.68 | 3.63 | 3.61 | 3.63 | 3.62 |
| trim | smallest RAMP swing, V | 0.6460 | 0.6414 | 0.6297 | 0.6355 | 0.6418 | 0.6372 | 0.6405 |
| trim | largest RAMP swing, V | 0.6573 | 0.6512 | 0.6367 | 0.6444 | 0.6514 | 0.6465 | 0.6498 |
| cmp_delay | cmp_h delay, ns | 7.60 | 6.23 | 5.86 | 6.18 | 7.79 | 7.02 | 7.12 |
| cmp_delay | cmp_l delay, ns | 8.01 | 7.81 | 6.62 | 6.68 | 8.93 | 7.32 | 8.34 |
| core | reversal step at the top, mV | -2.8 | -2.2 | -3.1 | -7.0 | -1.1 | -4.6 | -3.3 |
| core | reversal step at the bottom, mV | -2.3 | -0.2 | -1.1 | -1.2 | -1.3 | -1.5 | -1.0 |
| headroom | headroom, low knee, V | 0.132 | 0.173 | 0.145 | 0.129 | 0.175 | 0.133 | 0.171 |
| headroom | headroom, high knee, V | 1.447 | 1.417 | 1.810 | 1.816 | 1.410 | 1.631 | 1.596 |
| pd | power-down supply current, uA | 0.35 | 0.36 | 0.35 | 0.35 | 0.35 | 0.35 | 0.35 |

Made by `python3 -m redramp.crossings --part 2m --cores 7`, which runs `signoff sim build/crossings/2m/crossings.toml trim cmp_delay core headroom pd --corner ss_1v62_m40_rc_low,ff_1v62_105_rc_low,ff_1v98_m40_rc_high,ff_1v98_m40_rc_low,ss_1v62_105_rc_high,tt_1v8_m40,tt_1v8_105 --samples 0 --out build/crossings/2m/runs -j 7`. Schematic of redramp_control, redramp_latch, and every other leaf of the part is simulated from the C-only extraction of its layout.

## Figures at the crossings, 1 MHz part

A blank cell was not run in the record below. In it, the trim bench runs the whole circuit at all eight codes; core takes the step that a reversal leaves on RAMP; headroom gives the knees of the arrays; pd gives the supply current in power-down.

| bench | figure | ss_1v62_m40_rc_low | ff_1v62_105_rc_low | ff_1v98_m40_rc_high | ff_1v98_m40_rc_low | ss_1v62_105_rc_high | tt_1v8_m40 | tt_1v8_105 |
|---|---|---|---|---|---|---|---|---|
| trim | error at the best code, % | 1.58 | 1.03 | 0.93 | 0.24 | 1.36 | 1.57 | 1.19 |
| trim | best code | 1 | 0 | 7 | 0 | 7 | 4 | 4 |
| trim | smallest code step, % | 2.92 | 2.95 | 3.00 | 2.95 | 2.96 | 2.96 | 2.96 |
| trim | largest code step, % | 3.62 | 3.67 | 3.72 | 3.69 | 3.67 | 3.68 | 3.67 |
| trim | smallest RAMP swing, V | 0.6361 | 0.6311 | 0.6224 | 0.6268 | 0.6315 | 0.6282 | 0.6306 |
| trim | largest RAMP swing, V | 0.6457 | 0.6384 | 0.6278 | 0.6338 | 0.6388 | 0.6353 | 0.6377 |
| core | reversal step at the top, mV | -1.5 | -0.8 | -1.8 | -4.0 | -0.4 | -2.3 | -1.9 |
| core | reversal step at the bottom, mV | -1.4 | -0.7 | -0.6 | -0.8 | -0.8 | -0.9 | -0.8 |
| headroom | headroom, low knee, V | 0.132 | 0.173 | 0.145 | 0.129 | 0.175 | 0.133 | 0.171 |
| headroom | headroom, high knee, V | 1.447 | 1.417 | 1.810 | 1.816 | 1.410 | 1.631 | 1.596 |
| pd | power-down supply current, uA | 0.35 | 0.36 | 0.35 | 0.35 | 0.35 | 0.35 | 0.35 |

Made by `python3 -m redramp.crossings --part 1m --cores 7`, which runs `signoff sim build/crossings/1m/crossings.toml trim core headroom pd --corner ss_1v62_m40_rc_low,ff_1v62_105_rc_low,ff_1v98_m40_rc_high,ff_1v98_m40_rc_low,ss_1v62_105_rc_high,tt_1v8_m40,tt_1v8_105 --samples 0 --out build/crossings/1m/runs -j 7`. Schematic of redramp_control, redramp_latch, and every other leaf of the part is simulated from the C-only extraction of its layout.

## Figures at the crossings, 4 MHz part

A blank cell was not run in the record below. In it, the trim bench runs the whole circuit at all eight codes; cmp_delay times the comparators on a 5.0 mV/ns ramp; core takes the step that a reversal leaves on RAMP; headroom gives the knees of the arrays; pd gives the supply current in power-down.

| bench | figure | ss_1v62_m40_rc_low | ff_1v62_105_rc_low | ff_1v98_m40_rc_high | ff_1v98_m40_rc_low | ss_1v62_105_rc_high | tt_1v8_m40 | tt_1v8_105 |
|---|---|---|---|---|---|---|---|---|
| trim | error at the best code, % | 0.12 | 1.09 | 1.22 | 0.15 | 1.01 | 0.09 | 1.05 |
| trim | best code | 1 | 1 | 5 | 0 | 7 | 3 | 3 |
| trim | smallest code step, % | 2.87 | 2.91 | 2.96 | 2.93 | 2.92 | 2.94 | 2.94 |
| trim | largest code step, % | 3.58 | 3.62 | 3.67 | 3.63 | 3.63 | 3.63 | 3.63 |
| trim | smallest RAMP swing, V | 0.6526 | 0.6410 | 0.6363 | 0.6418 | 0.6437 | 0.6425 | 0.6421 |
| trim | largest RAMP swing, V | 0.6631 | 0.6498 | 0.6434 | 0.6500 | 0.6525 | 0.6509 | 0.6505 |
| cmp_delay | cmp_h delay, ns | 4.37 | 3.09 | 2.81 | 3.20 | 3.66 | 3.46 | 3.29 |
| cmp_delay | cmp_l delay, ns | 5.39 | 4.32 | 4.29 | 4.40 | 4.96 | 4.67 | 4.61 |
| core | reversal step at the top, mV | -10.6 | -9.4 | -4.9 | -14.1 | -3.4 | -9.3 | -8.2 |
| core | reversal step at the bottom, mV | -1.9 | +5.3 | +2.9 | +2.7 | +3.2 | +2.1 | +3.7 |
| headroom | headroom, low knee, V | 0.132 | 0.173 | 0.145 | 0.129 | 0.175 | 0.133 | 0.171 |
| headroom | headroom, high knee, V | 1.447 | 1.417 | 1.810 | 1.816 | 1.410 | 1.631 | 1.596 |
| pd | power-down supply current, uA | 0.35 | 0.50 | 0.35 | 0.35 | 0.35 | 0.35 | 0.38 |

Made by `python3 -m redramp.crossings --part 4m --cores 7`, which runs `signoff sim build/crossings/4m/crossings.toml trim cmp_delay core headroom pd --corner ss_1v62_m40_rc_low,ff_1v62_105_rc_low,ff_1v98_m40_rc_high,ff_1v98_m40_rc_low,ss_1v62_105_rc_high,tt_1v8_m40,tt_1v8_105 --samples 0 --out build/crossings/4m/runs -j 7`. Schematic of redramp_control, redramp_latch_4m, and every other leaf of the part is simulated from the C-only extraction of its layout.

## Array currents against the supply

The arrays at code 4 with RAMP held at 0.7 V, at slow_cold (ss, -40 C, high R and C), for VDD from 1.55 V, below the specified range, to 1.98 V. Each change is taken against 1.62 V.

Note that the array fixture's 10 MOhm from VDD to the IBIAS pin adds (VDD - V(IBIAS)) / 10 MOhm to the 10 uA bias, so part of each change is the fixture's own. That part is given beside the currents, with V(IBIAS) taken as fixed.

| VDD | charge, uA | change | discharge, uA | change | fixture's bias change |
|---|---|---|---|---|---|
| 1.55 V | 10.3990 | -0.14% | 10.4213 | -0.08% | -0.07% |
| 1.60 V | 10.4102 | -0.03% | 10.4273 | -0.02% | -0.02% |
| 1.62 V | 10.4138 | +0.00% | 10.4296 | +0.00% | +0.00% |
| 1.65 V | 10.4188 | +0.05% | 10.4330 | +0.03% | +0.03% |
| 1.70 V | 10.4264 | +0.12% | 10.4385 | +0.09% | +0.08% |
| 1.75 V | 10.4337 | +0.19% | 10.4438 | +0.14% | +0.13% |
| 1.80 V | 10.4408 | +0.26% | 10.4491 | +0.19% | +0.18% |
| 1.85 V | 10.4476 | +0.32% | 10.4543 | +0.24% | +0.23% |
| 1.90 V | 10.4544 | +0.39% | 10.4595 | +0.29% | +0.28% |
| 1.95 V | 10.4611 | +0.45% | 10.4647 | +0.34% | +0.33% |
| 1.98 V | 10.4651 | +0.49% | 10.4678 | +0.37% | +0.36% |

Made by `make supply-sweep` (`python3 -m redramp.crossings --supply`, here with its output in a scratch folder), which runs `signoff sim build/crossings/crossings.toml supply_sweep --corner slow_cold --at vdd=1.55,1.6,1.62,1.65,1.7,1.75,1.8,1.85,1.9,1.95,1.98 --samples 0 -j 2`, on the schematic of redramp_bias, redramp_control and redramp_core, with the 2/0.5 cascode units and the 15 kOhm PMOS drop resistor. The currents move smoothly over the whole range, and the bias's NMOS copy cascodes keep 151 mV at slow_cold and 1.62 V (a probe of the operating point).
