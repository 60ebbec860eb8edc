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

The trim bench runs the whole circuit at the eight trim codes and picks the code nearest 2.00 MHz. Here it is run once without mismatch and then for each mismatch sample at typ, with signoff's fixed seeds, so the spread of the best code's error, the code steps and the RAMP swing can be read per sample. A step is f(k+1)/f(k) - 1 between adjacent codes, and the swing is RAMP's peak-to-peak per period over all eight codes.

The record was made by `python3 -m redramp.mismatch --samples 30 --cores 4`, which runs `signoff sim signoff/redramp.toml trim --corner typ --samples 30 --out build/mismatch -j 2` and reads each run's printed figures from `spec/trim/typ_sample_N/command.log` under the output folder, and its seed from the model header beside it. Schematic of redramp_control, redramp_bias, redramp_ladder, redramp_cmp_h, redramp_cmp_l and 1 more, and redramp_core is simulated from the C-only extraction of its layout.

| run | seed | best code | error % | smallest step % | largest step % | smallest swing V | largest swing V |
|---|---|---|---|---|---|---|---|
| no mismatch |  | 3 | 1.06 | 2.92 | 3.69 | 0.6303 | 0.6387 |
| sample 1 | 1 | 3 | 0.57 | 2.94 | 3.72 | 0.6243 | 0.6327 |
| sample 2 | 2 | 4 | 1.44 | 2.98 | 3.64 | 0.6343 | 0.6428 |
| sample 3 | 3 | 3 | 0.91 | 2.89 | 3.60 | 0.6308 | 0.6393 |
| sample 4 | 4 | 3 | 1.58 | 2.86 | 3.60 | 0.6331 | 0.6410 |
| sample 5 | 5 | 3 | 1.39 | 3.00 | 3.72 | 0.6290 | 0.6369 |
| sample 6 | 6 | 3 | 0.47 | 2.95 | 3.79 | 0.6246 | 0.6331 |
| sample 7 | 7 | 3 | 1.35 | 2.97 | 3.65 | 0.6318 | 0.6394 |
| sample 8 | 8 | 3 | 1.39 | 2.99 | 3.65 | 0.6308 | 0.6394 |
| sample 9 | 9 | 4 | 1.09 | 2.80 | 3.66 | 0.6343 | 0.6428 |
| sample 10 | 10 | 3 | 0.32 | 2.93 | 3.63 | 0.6305 | 0.6393 |
| sample 11 | 11 | 4 | 1.48 | 2.96 | 3.73 | 0.6312 | 0.6385 |
| sample 12 | 12 | 3 | 0.80 | 2.90 | 3.70 | 0.6292 | 0.6368 |
| sample 13 | 13 | 3 | 1.23 | 2.87 | 3.65 | 0.6343 | 0.6436 |
| sample 14 | 14 | 3 | 0.94 | 2.94 | 3.62 | 0.6284 | 0.6365 |
| sample 15 | 15 | 3 | 1.24 | 2.98 | 3.74 | 0.6303 | 0.6377 |
| sample 16 | 16 | 3 | 1.55 | 2.88 | 3.61 | 0.6275 | 0.6371 |
| sample 17 | 17 | 4 | 0.53 | 2.85 | 3.61 | 0.6369 | 0.6457 |
| sample 18 | 18 | 3 | 0.58 | 2.94 | 3.64 | 0.6304 | 0.6385 |
| sample 19 | 19 | 3 | 0.60 | 2.92 | 3.70 | 0.6271 | 0.6355 |
| sample 20 | 20 | 3 | 1.22 | 2.82 | 3.65 | 0.6324 | 0.6404 |
| sample 21 | 21 | 3 | 1.17 | 2.96 | 3.64 | 0.6343 | 0.6423 |
| sample 22 | 22 | 3 | 0.16 | 2.96 | 3.64 | 0.6228 | 0.6310 |
| sample 23 | 23 | 3 | 1.21 | 2.98 | 3.68 | 0.6319 | 0.6394 |
| sample 24 | 24 | 3 | 0.52 | 2.94 | 3.68 | 0.6299 | 0.6377 |
| sample 25 | 25 | 4 | 1.52 | 2.96 | 3.73 | 0.6320 | 0.6397 |
| sample 26 | 26 | 3 | 1.21 | 2.94 | 3.67 | 0.6260 | 0.6346 |
| sample 27 | 27 | 3 | 0.26 | 2.91 | 3.62 | 0.6250 | 0.6332 |
| sample 28 | 28 | 4 | 1.61 | 2.87 | 3.80 | 0.6309 | 0.6388 |
| sample 29 | 29 | 4 | 0.97 | 2.81 | 3.67 | 0.6351 | 0.6439 |
| sample 30 | 30 | 3 | 0.30 | 2.93 | 3.62 | 0.6268 | 0.6346 |

Bold figures are outside the specification's limits (error 3% at most, steps 2 to 4%, swing 0.60 to 0.66 V).

Over the 30 samples:

| figure | mean | sigma | least | greatest |
|---|---|---|---|---|
| best code | 3.23 | 0.43 | 3 | 4 |
| error % | 0.99 | 0.45 | 0.16 | 1.61 |
| smallest step % | 2.92 | 0.05 | 2.80 | 3.00 |
| largest step % | 3.67 | 0.05 | 3.60 | 3.80 |
| smallest swing V | 0.6302 | 0.0035 | 0.6228 | 0.6369 |
| largest swing V | 0.6384 | 0.0036 | 0.6310 | 0.6457 |

Best codes taken by the samples: 3, 4. Every one of the 30 samples meets those limits.

## Trim over mismatch, 1 MHz part

The trim bench runs the whole circuit at the eight trim codes and picks the code nearest 1.00 MHz. Here it is run once without mismatch and then for each mismatch sample at typ, with signoff's fixed seeds, so the spread of the best code's error, the code steps and the RAMP swing can be read per sample. A step is f(k+1)/f(k) - 1 between adjacent codes, and the swing is RAMP's peak-to-peak per period over all eight codes.

The record was made by `python3 -m redramp.mismatch --part 1m --samples 30 --cores 5`, which runs `signoff sim signoff/redramp_1m.toml trim --corner typ --samples 30 --out build/mismatch/1m -j 5` and reads each run's printed figures from `spec/trim/typ_sample_N/command.log` under the output folder, and its seed from the model header beside it. Schematic of redramp_control, redramp_bias, redramp_ladder, redramp_cmp_h, redramp_cmp_l and 1 more, and redramp_core_1m is simulated from the C-only extraction of its layout.

| run | seed | best code | error % | smallest step % | largest step % | smallest swing V | largest swing V |
|---|---|---|---|---|---|---|---|
| no mismatch |  | 3 | 1.25 | 3.10 | 3.82 | 0.6124 | 0.6180 |
| sample 1 | 1 | 3 | 1.50 | 3.09 | 3.83 | 0.6119 | 0.6165 |
| sample 2 | 2 | 3 | 0.45 | 3.11 | 3.88 | 0.6075 | 0.6118 |
| sample 3 | 3 | 3 | 0.67 | 2.98 | 3.67 | 0.6125 | 0.6167 |
| sample 4 | 4 | 3 | 0.09 | 2.94 | 3.74 | 0.6076 | 0.6124 |
| sample 5 | 5 | 3 | 0.99 | 2.93 | 3.81 | 0.6093 | 0.6140 |
| sample 6 | 6 | 3 | 1.18 | 3.05 | 3.65 | 0.6122 | 0.6180 |
| sample 7 | 7 | 4 | 1.40 | 2.87 | 3.81 | 0.6159 | 0.6215 |
| sample 8 | 8 | 3 | 0.41 | 3.00 | 3.78 | 0.6098 | 0.6147 |
| sample 9 | 9 | 3 | 1.08 | 2.98 | 3.81 | 0.6109 | 0.6161 |
| sample 10 | 10 | 3 | 0.05 | 3.06 | 3.80 | 0.6119 | 0.6169 |
| sample 11 | 11 | 4 | 0.86 | 3.04 | 3.77 | 0.6177 | 0.6234 |
| sample 12 | 12 | 3 | 1.30 | 2.98 | 3.69 | 0.6120 | 0.6170 |
| sample 13 | 13 | 3 | 0.15 | 3.05 | 3.85 | 0.6079 | 0.6127 |
| sample 14 | 14 | 3 | 1.54 | 2.96 | 3.71 | 0.6162 | 0.6203 |
| sample 15 | 15 | 3 | 1.42 | 3.02 | 3.70 | 0.6111 | 0.6161 |
| sample 16 | 16 | 3 | 0.62 | 3.07 | 3.78 | 0.6090 | 0.6128 |
| sample 17 | 17 | 3 | 1.52 | 3.06 | 3.75 | 0.6106 | 0.6170 |
| sample 18 | 18 | 3 | 0.66 | 3.12 | 3.73 | 0.6120 | 0.6165 |
| sample 19 | 19 | 3 | 0.46 | 3.02 | 3.71 | 0.6085 | 0.6136 |
| sample 20 | 20 | 3 | 0.65 | 3.12 | 3.76 | 0.6129 | 0.6180 |
| sample 21 | 21 | 3 | 1.44 | 3.05 | 3.74 | 0.6164 | 0.6217 |
| sample 22 | 22 | 4 | 0.71 | 3.02 | 3.76 | 0.6188 | 0.6234 |
| sample 23 | 23 | 3 | 1.59 | 2.93 | 3.75 | 0.6178 | 0.6223 |
| sample 24 | 24 | 3 | 1.45 | 3.04 | 3.83 | 0.6150 | 0.6211 |
| sample 25 | 25 | 3 | 1.46 | 3.01 | 3.83 | 0.6135 | 0.6182 |
| sample 26 | 26 | 4 | 1.35 | 3.13 | 3.76 | 0.6102 | 0.6160 |
| sample 27 | 27 | 3 | 0.85 | 2.98 | 3.84 | 0.6158 | 0.6207 |
| sample 28 | 28 | 4 | 1.50 | 2.96 | 3.79 | 0.6155 | 0.6208 |
| sample 29 | 29 | 3 | 0.76 | 3.07 | 3.81 | 0.6085 | 0.6140 |
| sample 30 | 30 | 3 | 1.19 | 3.10 | 3.72 | 0.6144 | 0.6184 |

Bold figures are outside the specification's limits (error 3% at most, steps 2 to 4%, swing 0.60 to 0.66 V).

Over the 30 samples:

| figure | mean | sigma | least | greatest |
|---|---|---|---|---|
| best code | 3.17 | 0.38 | 3 | 4 |
| error % | 0.98 | 0.48 | 0.05 | 1.59 |
| smallest step % | 3.02 | 0.06 | 2.87 | 3.13 |
| largest step % | 3.77 | 0.06 | 3.65 | 3.88 |
| smallest swing V | 0.6124 | 0.0033 | 0.6075 | 0.6188 |
| largest swing V | 0.6174 | 0.0034 | 0.6118 | 0.6234 |

Best codes taken by the samples: 3, 4. Every one of the 30 samples meets those limits.

## Trim over mismatch, 4 MHz part

The trim bench runs the whole circuit at the eight trim codes and picks the code nearest 4.00 MHz. Here it is run once without mismatch and then for each mismatch sample at typ, with signoff's fixed seeds, so the spread of the best code's error, the code steps and the RAMP swing can be read per sample. A step is f(k+1)/f(k) - 1 between adjacent codes, and the swing is RAMP's peak-to-peak per period over all eight codes.

The record was made by `python3 -m redramp.mismatch --part 4m --samples 30 --cores 3`, which runs `signoff sim signoff/redramp_4m.toml trim --corner typ --samples 30 --out build/mismatch/4m -j 3` and reads each run's printed figures from `spec/trim/typ_sample_N/command.log` under the output folder, and its seed from the model header beside it. Schematic of redramp_control, redramp_bias, redramp_ladder, redramp_cmp_h_4m, redramp_cmp_l_4m and 1 more, and redramp_core_4m is simulated from the C-only extraction of its layout.

| run | seed | best code | error % | smallest step % | largest step % | smallest swing V | largest swing V |
|---|---|---|---|---|---|---|---|
| no mismatch |  | 3 | 0.84 | 2.94 | 3.65 | 0.6275 | 0.6350 |
| sample 1 | 1 | 3 | 1.41 | 2.99 | 3.72 | 0.6299 | 0.6370 |
| sample 2 | 2 | 3 | 0.91 | 2.98 | 3.71 | 0.6289 | 0.6353 |
| sample 3 | 3 | 3 | 1.61 | 2.99 | 3.58 | 0.6307 | 0.6375 |
| sample 4 | 4 | 4 | 1.51 | 2.94 | 3.81 | 0.6343 | 0.6409 |
| sample 5 | 5 | 3 | 1.57 | 2.96 | 3.83 | 0.6326 | 0.6394 |
| sample 6 | 6 | 3 | 1.07 | 2.93 | 3.74 | 0.6265 | 0.6335 |
| sample 7 | 7 | 3 | 0.92 | 3.02 | 3.74 | 0.6272 | 0.6344 |
| sample 8 | 8 | 3 | 1.37 | 3.03 | 3.68 | 0.6299 | 0.6363 |
| sample 9 | 9 | 4 | 1.07 | 2.96 | 3.77 | 0.6354 | 0.6416 |
| sample 10 | 10 | 3 | 0.89 | 3.00 | 3.77 | 0.6251 | 0.6313 |
| sample 11 | 11 | 3 | 1.10 | 2.96 | 3.71 | 0.6265 | 0.6325 |
| sample 12 | 12 | 3 | 0.28 | 2.86 | 3.71 | 0.6221 | 0.6284 |
| sample 13 | 13 | 3 | 1.15 | 3.05 | 3.84 | 0.6296 | 0.6365 |
| sample 14 | 14 | 3 | 0.09 | 2.94 | 3.66 | 0.6219 | 0.6290 |
| sample 15 | 15 | 3 | 0.18 | 3.03 | 3.61 | 0.6247 | 0.6314 |
| sample 16 | 16 | 3 | 0.55 | 2.94 | 3.60 | 0.6234 | 0.6292 |
| sample 17 | 17 | 4 | 1.18 | 2.99 | 3.73 | 0.6311 | 0.6379 |
| sample 18 | 18 | 3 | 0.03 | 2.93 | 3.72 | 0.6265 | 0.6340 |
| sample 19 | 19 | 3 | 0.64 | 3.04 | 3.78 | 0.6273 | 0.6336 |
| sample 20 | 20 | 3 | 1.59 | 2.90 | 3.61 | 0.6327 | 0.6402 |
| sample 21 | 21 | 3 | 0.73 | 2.98 | 3.60 | 0.6237 | 0.6303 |
| sample 22 | 22 | 3 | 1.27 | 3.04 | 3.69 | 0.6272 | 0.6344 |
| sample 23 | 23 | 3 | 0.99 | 2.96 | 3.60 | 0.6292 | 0.6356 |
| sample 24 | 24 | 3 | 1.18 | 2.91 | 3.78 | 0.6303 | 0.6371 |
| sample 25 | 25 | 3 | 1.17 | 2.85 | 3.62 | 0.6283 | 0.6343 |
| sample 26 | 26 | 4 | 1.19 | 2.91 | 3.73 | 0.6293 | 0.6361 |
| sample 27 | 27 | 3 | 0.15 | 2.99 | 3.72 | 0.6266 | 0.6342 |
| sample 28 | 28 | 3 | 1.24 | 2.90 | 3.69 | 0.6289 | 0.6359 |
| sample 29 | 29 | 3 | 1.52 | 2.88 | 3.71 | 0.6297 | 0.6360 |
| sample 30 | 30 | 3 | 0.50 | 2.93 | 3.75 | 0.6270 | 0.6333 |

Bold figures are outside the specification's limits (error 3% at most, steps 2 to 4%, swing 0.60 to 0.66 V).

Over the 30 samples:

| figure | mean | sigma | least | greatest |
|---|---|---|---|---|
| best code | 3.13 | 0.35 | 3 | 4 |
| error % | 0.97 | 0.47 | 0.03 | 1.61 |
| smallest step % | 2.96 | 0.05 | 2.85 | 3.05 |
| largest step % | 3.71 | 0.07 | 3.58 | 3.84 |
| smallest swing V | 0.6282 | 0.0033 | 0.6219 | 0.6354 |
| largest swing V | 0.6349 | 0.0034 | 0.6284 | 0.6416 |

Best codes taken by the samples: 3, 4. Every one of the 30 samples meets those limits.
