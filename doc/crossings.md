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

The trim bench runs the whole circuit at all eight codes and is the slowest of these benches, about 15 minutes
a crossing with the extracted core. Only two crossings of it have been run on the current design, and every
blank cell below was not run. The earlier design's crossings are in the Design review of the redramp plan,
"Review of the first landing".

| bench | figure | ss_1v62_m40_rc_low | ff_1v62_105_rc_low | ff_1v98_m40_rc_high | ss_1v62_105_rc_high | tt_1v8_m40 | tt_1v8_105 |
|---|---|---|---|---|---|---|---|
| trim | error at the best code, % | 1.74 | 1.40 |  |  |  |  |
| trim | best code | 1 | 0 |  |  |  |  |
| trim | code 0 and code 7, MHz | 1.964, 2.454 | 1.972, 2.472 |  |  |  |  |
| trim | smallest code step, % | 2.87 | 2.95 |  |  |  |  |
| trim | largest code step, % | 3.59 | 3.68 |  |  |  |  |
| trim | smallest RAMP swing, V | 0.6362 | 0.6323 |  |  |  |  |
| trim | largest RAMP swing, V | 0.6460 | 0.6404 |  |  |  |  |
| cmp_delay | cmp_h delay, ns |  |  |  |  |  |  |
| cmp_delay | cmp_l delay, ns |  |  |  |  |  |  |
| core | reversal step at the top, mV |  |  |  |  |  |  |
| core | reversal step at the bottom, mV |  |  |  |  |  |  |
| headroom | headroom, low knee, V |  |  |  |  |  |  |
| headroom | headroom, high knee, V |  |  |  |  |  |  |
| pd | power-down supply current, uA |  |  |  |  |  |  |

Made by `make crossings` (`python3 -m redramp.crossings --cores 2`), which runs `signoff sim
build/crossings/crossings.toml BENCH --corner CROSSING --samples 0` for each bench, trim first. That run was
stopped after its first two trim crossings had finished, and their figures were copied here from
`build/crossings/runs/spec/trim/CROSSING/command.log`. Both crossings meet every trim row.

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
