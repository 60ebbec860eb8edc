# Yield after trim

Note, added after `make yield` made this record (the generator does not write it): the record was made on the circuits before the leaves were drawn, and the spread at typ is taken for slow_cold. On the drawn leaves, whole-circuit mismatch samples of the 2 and 4 MHz parts at slow_cold, code 7, fail the 3% window even with the characterisation source, so the slow_cold row's yield below does not hold for the circuit as it is now.

We trim each part with the production procedure: measure code 4, predict the best code from the typical step table, measure that code and its neighbour toward 2.00 MHz, and keep the nearest. The frequencies are counted as the trim engine counts them (CLK rising edges in 2^14 cycles of 50 MHz, 655 for 2.00 MHz). A part passes when the kept code is within 3% of 2.00 MHz.

The parts are model draws. The model's parameters come from block runs at each corner, and their spread from the same block runs over 30 mismatch samples at typ (seeds 1 to 30). Each sample's deviation is reduced to the two arrays' Imin and branch currents, the capacitance, the two thresholds and the two comparators' offsets (from the change of each delay times the slope), and the draws come from a normal distribution with the samples' covariance. The spread at slow_cold and fast_hot is taken to be the one at typ.

| corner | draws | yield, procedure | yield, best code | worst error after trim | kept codes |
|---|---|---|---|---|---|
| typ | 10000 | 100.00% | 100.00% | -1.81% | 2, 3, 4 |
| slow_cold | 10000 | 100.00% | 100.00% | -2.01% | 6, 7 |
| fast_hot | 10000 | 100.00% | 100.00% | +2.82% | 0, 1 |

The step table that the procedure used is f(k)/f(4) of the model at typ, in 1/1024 for codes 0 to 7: 893, 926, 959, 991, 1024, 1056, 1089, 1121. The trim engine holds the same table (STEP_RATIO in rtl/redramp_trim.sv).

## Check against the whole circuit

The mismatch record holds the trim bench's 30 whole-circuit samples at typ. The same figures from the model on each block-run sample's own parameters, and from the typ draws, are set beside them. Mismatch seeds are the same numbers in both runs, but the two netlists draw their devices in a different order, so only the spreads can be compared, not sample by sample.

| figure | whole circuit, mean | sigma | model on block samples, mean | sigma | model draws, mean | sigma |
|---|---|---|---|---|---|---|
| error at the best code, % | 0.883 | 0.458 | 0.882 | 0.458 | 0.840 | 0.452 |
| smallest step, % | 2.931 | 0.066 | 2.943 | 0.047 | 2.953 | 0.039 |
| largest step, % | 3.677 | 0.052 | 3.670 | 0.044 | 3.678 | 0.051 |
| best code | 3.067 | 0.254 | 3.067 | 0.254 | 3.145 | 0.352 |

One deviation vector stands for each block sample to within 0.112% in frequency at every code.

| deviation | sigma |
|---|---|
| charge minimum | 0.677% |
| charge branch1 | 2.544% |
| charge branch2 | 1.429% |
| charge branch4 | 1.038% |
| discharge minimum | 0.398% |
| discharge branch1 | 1.568% |
| discharge branch2 | 0.777% |
| discharge branch4 | 0.729% |
| capacitance | 0.021% |
| high | 1.243 mV |
| low | 1.464 mV |
| offset high | 2.183 mV |
| offset low | 2.203 mV |

Made by `python3 -m redramp.trim_yield --cores 6`, which runs `signoff sim build/yield/yield.toml model_blocks --corner typ --samples 30 --out build/yield/mismatch -j 6` and `signoff sim build/yield/yield.toml model_blocks --corner typ,slow_cold,fast_hot --samples 0 --out build/yield/corners -j 6` (the model bench's block runs alone) and draws 10000 parts at each corner with NumPy's generator seeded 1. Schematic of redramp_control, redramp_bias, redramp_ladder, redramp_cmp_h, redramp_cmp_l and 1 more, and redramp_core is simulated from the C-only extraction of its layout. The histogram is in `doc/yield.png`.
