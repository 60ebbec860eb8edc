# Mismatch

The osc bench runs the whole circuit untrimmed (code 4) at typ over 20 mismatch samples with signoff's fixed
seeds 1 to 20, with the drawn core's extraction and the other blocks as schematics. These figures come from the
clean-clone CI run of commit d048d11 (`signoff run signoff/redramp.toml`, the osc bench's rows duty_mismatch,
swing_mismatch_min and swing_mismatch_max), whose circuit is the current one.

| figure | mean | sigma | least | greatest | mean less 3 sigma | mean plus 3 sigma |
|---|---|---|---|---|---|---|
| frequency, MHz | 2.0409 | 0.0122 | 2.0106 | 2.0590 | 2.0044 | 2.0774 |
| rising fraction, % | 49.69 | 0.12 | 49.46 | 49.90 | 49.33 | 50.04 |
| smallest RAMP peak-to-peak, V | 0.6348 | 0.0033 | 0.6283 | 0.6412 | 0.6247 | 0.6448 |
| largest RAMP peak-to-peak, V | 0.6356 | 0.0033 | 0.6293 | 0.6422 | 0.6258 | 0.6455 |
| active power, uW | 204.1 | 2.6 | 199.5 | 208.4 | 196.5 | 211.8 |

The first landing's comparators gave a swing sigma of 12.3 mV and a frequency sigma of 2.0% on the same bench.
With the pairs sized for about 1 to 1.5 mV of offset the swing sigma is 3.3 mV and the frequency sigma 0.6%,
so a part at three sigma still swings 0.625 to 0.646 V against the specification's 0.60 to 0.66 V.

## Trim over mismatch

`make mismatch` runs the trim bench at typ over 30 samples and records per sample the best code, its error and
the smallest and largest code step (`python3 -m redramp.mismatch --samples 30`). It has not been run on the
current design: one trim sample takes about 13 minutes with the extracted core, so the record needs about seven
hours of one core. Its two-sample test run was made on an earlier design and is not kept here. The frequency
spread above (0.6% sigma at code 4) is what the best-code error and the steps of each sample will move with.
