# Corner crossings

The three sign-off corners tie the process to one supply, one temperature and one side of the passives:
slow_cold is ss at 1.62 V, -40 C with high R and C, and fast_hot is ff at 1.98 V, 105 C with low R and C.
A figure can be worst where these pairings are broken, for example the comparators' delay with slow
transistors at the hot end or the trim steps with the capacitor low and the current slow. We run each
block's shortest bench once at six such crossings, without mismatch, with the drawn core's extraction
and the other blocks as schematics.

| crossing | process | VDD | temperature | R and C |
|---|---|---|---|---|
| ss_1v62_m40_rc_low | ss | 1.62 V | -40 C | low |
| ff_1v62_105_rc_low | ff | 1.62 V | 105 C | low |
| ff_1v98_m40_rc_high | ff | 1.98 V | -40 C | high |
| ss_1v62_105_rc_high | ss | 1.62 V | 105 C | high |
| tt_1v8_m40 | tt | 1.80 V | -40 C | typical |
| tt_1v8_105 | tt | 1.80 V | 105 C | typical |

## Figures at the crossings

A blank cell was not run in the record below. In it, the trim bench runs the whole circuit at all eight codes; cmp_delay times the comparators on a 2.5 mV/ns ramp; core takes the step that a reversal leaves on RAMP; headroom gives the knees of the arrays; pd gives the supply current in power-down.

| bench | figure | ss_1v62_m40_rc_low | ff_1v62_105_rc_low | ff_1v98_m40_rc_high | ss_1v62_105_rc_high | tt_1v8_m40 | tt_1v8_105 |
|---|---|---|---|---|---|---|---|
| trim | error at the best code, % | 1.65 | 0.98 | 0.05 | 0.47 | 0.46 | 1.29 |
| trim | best code | 0 | 0 | 6 | 7 | 3 | 3 |
| trim | smallest code step, % | 2.97 | 2.97 | 3.04 | 2.91 | 2.98 | 2.90 |
| trim | largest code step, % | 3.52 | 3.67 | 3.66 | 3.66 | 3.61 | 3.67 |
| trim | smallest RAMP swing, V | 0.6363 | 0.6319 | 0.6206 | 0.6336 | 0.6276 | 0.6318 |
| trim | largest RAMP swing, V | 0.6466 | 0.6407 | 0.6269 | 0.6420 | 0.6358 | 0.6402 |
| cmp_delay | cmp_h delay, ns | 6.29 | 4.97 | 4.69 | 6.43 | 5.69 | 5.82 |
| cmp_delay | cmp_l delay, ns | 5.96 | 5.72 | 4.78 | 6.88 | 5.36 | 6.30 |
| core | reversal step at the top, mV | -2.8 | -2.1 | -2.9 | -1.1 | -4.5 | -3.2 |
| core | reversal step at the bottom, mV | -1.3 | -0.5 | -1.4 | -1.5 | -1.3 | -0.9 |
| headroom | headroom, low knee, V | 0.132 | 0.173 | 0.145 | 0.175 | 0.133 | 0.171 |
| headroom | headroom, high knee, V | 1.447 | 1.417 | 1.810 | 1.410 | 1.631 | 1.596 |
| pd | power-down supply current, uA | 0.35 | 0.36 | 0.35 | 0.35 | 0.35 | 0.35 |

Made by `python3 -m redramp.crossings --part 2m --cores 3`, which runs `signoff sim build/crossings/2m/crossings.toml trim cmp_delay core headroom pd --corner ss_1v62_m40_rc_low,ff_1v62_105_rc_low,ff_1v98_m40_rc_high,ss_1v62_105_rc_high,tt_1v8_m40,tt_1v8_105 --samples 0 --out build/crossings/2m/runs -j 3`. Schematic of redramp_control, redramp_bias, redramp_ladder, redramp_cmp_h, redramp_cmp_l and 1 more, and redramp_core is simulated from the C-only extraction of its layout.

## Figures at the crossings, 1 MHz part

A blank cell was not run in the record below. In it, the trim bench runs the whole circuit at all eight codes; core takes the step that a reversal leaves on RAMP; headroom gives the knees of the arrays; pd gives the supply current in power-down.

| bench | figure | ss_1v62_m40_rc_low | ff_1v62_105_rc_low | ff_1v98_m40_rc_high | ss_1v62_105_rc_high | tt_1v8_m40 | tt_1v8_105 |
|---|---|---|---|---|---|---|---|
| trim | error at the best code, % | 1.29 | 0.53 | 1.23 | 0.76 | 1.12 | 1.41 |
| trim | best code | 0 | 0 | 7 | 7 | 3 | 3 |
| trim | smallest code step, % | 2.91 | 2.77 | 3.03 | 3.05 | 2.95 | 2.89 |
| trim | largest code step, % | 3.74 | 3.79 | 3.78 | 3.75 | 3.74 | 3.69 |
| trim | smallest RAMP swing, V | 0.6172 | 0.6133 | 0.6090 | 0.6160 | 0.6117 | 0.6142 |
| trim | largest RAMP swing, V | 0.6239 | 0.6185 | 0.6123 | 0.6212 | 0.6164 | 0.6194 |
| core | reversal step at the top, mV | -1.5 | -0.8 | -1.7 | -0.4 | -2.2 | -1.8 |
| core | reversal step at the bottom, mV | -0.8 | -0.7 | -0.7 | -0.8 | -0.8 | -0.7 |
| headroom | headroom, low knee, V | 0.132 | 0.173 | 0.145 | 0.175 | 0.133 | 0.171 |
| headroom | headroom, high knee, V | 1.447 | 1.417 | 1.810 | 1.410 | 1.631 | 1.596 |
| pd | power-down supply current, uA | 0.35 | 0.36 | 0.35 | 0.35 | 0.35 | 0.35 |

Made by `python3 -m redramp.crossings --part 1m --cores 2`, which runs `signoff sim build/crossings/1m/crossings.toml trim core headroom pd --corner ss_1v62_m40_rc_low,ff_1v62_105_rc_low,ff_1v98_m40_rc_high,ss_1v62_105_rc_high,tt_1v8_m40,tt_1v8_105 --samples 0 --out build/crossings/1m/runs -j 2`. Schematic of redramp_control, redramp_bias, redramp_ladder, redramp_cmp_h, redramp_cmp_l and 1 more, and redramp_core_1m is simulated from the C-only extraction of its layout.

## Figures at the crossings, 4 MHz part

A blank cell was not run in the record below. In it, the trim bench runs the whole circuit at all eight codes; cmp_delay times the comparators on a 5.0 mV/ns ramp; core takes the step that a reversal leaves on RAMP; headroom gives the knees of the arrays; pd gives the supply current in power-down.

| bench | figure | ss_1v62_m40_rc_low | ff_1v62_105_rc_low | ff_1v98_m40_rc_high | ss_1v62_105_rc_high | tt_1v8_m40 | tt_1v8_105 |
|---|---|---|---|---|---|---|---|
| trim | error at the best code, % | 0.04 | 0.87 | 1.15 | 0.55 | 0.32 | 1.39 |
| trim | best code | 1 | 1 | 6 | 7 | 3 | 3 |
| trim | smallest code step, % | 2.92 | 3.01 | 3.05 | 2.94 | 2.85 | 2.98 |
| trim | largest code step, % | 3.62 | 3.63 | 3.76 | 3.69 | 3.68 | 3.73 |
| trim | smallest RAMP swing, V | 0.6364 | 0.6257 | 0.6230 | 0.6296 | 0.6276 | 0.6275 |
| trim | largest RAMP swing, V | 0.6446 | 0.6331 | 0.6279 | 0.6366 | 0.6349 | 0.6344 |
| cmp_delay | cmp_h delay, ns | 3.49 | 2.31 | 2.10 | 2.82 | 2.67 | 2.49 |
| cmp_delay | cmp_l delay, ns | 3.35 | 2.41 | 2.49 | 2.99 | 2.75 | 2.71 |
| core | reversal step at the top, mV | -10.6 | -8.4 | -4.0 | -2.5 | -7.8 | -6.3 |
| core | reversal step at the bottom, mV | -0.9 | +4.1 | +1.6 | +2.6 | +2.1 | +2.6 |
| headroom | headroom, low knee, V | 0.132 | 0.173 | 0.145 | 0.175 | 0.133 | 0.171 |
| headroom | headroom, high knee, V | 1.447 | 1.417 | 1.810 | 1.410 | 1.631 | 1.596 |
| pd | power-down supply current, uA | 0.35 | 0.50 | 0.35 | 0.35 | 0.35 | 0.38 |

Made by `python3 -m redramp.crossings --part 4m --cores 3`, which runs `signoff sim build/crossings/4m/crossings.toml trim cmp_delay core headroom pd --corner ss_1v62_m40_rc_low,ff_1v62_105_rc_low,ff_1v98_m40_rc_high,ss_1v62_105_rc_high,tt_1v8_m40,tt_1v8_105 --samples 0 --out build/crossings/4m/runs -j 3`. Schematic of redramp_control, redramp_bias, redramp_ladder, redramp_cmp_h_4m, redramp_cmp_l_4m and 1 more, and redramp_core_4m is simulated from the C-only extraction of its layout.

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
