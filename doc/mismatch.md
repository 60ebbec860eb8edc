# Mismatch

The osc bench runs each part's whole circuit untrimmed (code 4) at typ over 20 mismatch samples with
signoff's fixed seeds 1 to 20, with the part's drawn core as its extraction and the other blocks as schematics.
These figures come from the clean-clone CI run of commit fdc2c4d (`make test`, the osc bench's rows
duty_mismatch, swing_mismatch_min and swing_mismatch_max of each part), read from each sample's printed figures
(`spec/osc/typ_sample_N/post.log` under `build/signoff/redramp`, `redramp_1m` and `redramp_4m`).

2 MHz part:

| figure | mean | sigma | least | greatest | mean less 3 sigma | mean plus 3 sigma |
|---|---|---|---|---|---|---|
| frequency, MHz | 2.0454 | 0.0134 | 2.0089 | 2.0686 | 2.0051 | 2.0857 |
| rising fraction, % | 49.76 | 0.15 | 49.47 | 49.97 | 49.31 | 50.20 |
| smallest RAMP peak-to-peak, V | 0.6350 | 0.0032 | 0.6288 | 0.6417 | 0.6252 | 0.6447 |
| largest RAMP peak-to-peak, V | 0.6357 | 0.0033 | 0.6294 | 0.6426 | 0.6257 | 0.6457 |
| active power, uW | 204.2 | 2.6 | 199.5 | 208.5 | 196.6 | 211.9 |

1 MHz part:

| figure | mean | sigma | least | greatest | mean less 3 sigma | mean plus 3 sigma |
|---|---|---|---|---|---|---|
| frequency, MHz | 1.0239 | 0.0068 | 1.0084 | 1.0346 | 1.0035 | 1.0444 |
| rising fraction, % | 49.87 | 0.15 | 49.65 | 50.13 | 49.43 | 50.32 |
| smallest RAMP peak-to-peak, V | 0.6130 | 0.0031 | 0.6083 | 0.6197 | 0.6038 | 0.6222 |
| largest RAMP peak-to-peak, V | 0.6145 | 0.0030 | 0.6103 | 0.6215 | 0.6055 | 0.6235 |
| active power, uW | 203.0 | 2.5 | 199.1 | 206.9 | 195.7 | 210.4 |

4 MHz part:

| figure | mean | sigma | least | greatest | mean less 3 sigma | mean plus 3 sigma |
|---|---|---|---|---|---|---|
| frequency, MHz | 4.0940 | 0.0346 | 4.0396 | 4.1736 | 3.9903 | 4.1978 |
| rising fraction, % | 49.52 | 0.14 | 49.30 | 49.78 | 49.11 | 49.94 |
| smallest RAMP peak-to-peak, V | 0.6314 | 0.0039 | 0.6253 | 0.6383 | 0.6196 | 0.6432 |
| largest RAMP peak-to-peak, V | 0.6325 | 0.0039 | 0.6261 | 0.6397 | 0.6207 | 0.6443 |
| active power, uW | 230.1 | 4.5 | 223.8 | 240.1 | 216.7 | 243.6 |

The first landing's comparators gave a swing sigma of 12.3 mV and a frequency sigma of 2.0% on the 2 MHz
part's bench. With the pairs sized for about 1 to 1.5 mV of offset the swing sigma is about 3.3 mV and the
frequency sigma 0.7%, so a 2 MHz part at three sigma still swings 0.625 to 0.646 V against the specification's
0.60 to 0.66 V. The 1 MHz part uses the same comparators against a ramp half as steep, so its overshoot is
smaller and its swing sits lower: 0.604 V at three sigma, 4 mV inside the limit. The 4 MHz part's own
comparators (about 1.8 mV sigma, `make offsets PART=4m`) give a swing sigma of 3.9 mV and 0.620 to 0.644 V at
three sigma.

## Trim over mismatch

The trim bench runs the whole circuit at the eight trim codes and picks the code nearest 2.00 MHz. Here it is run once without mismatch and then for each mismatch sample at typ, with signoff's fixed seeds, so the spread of the best code's error, the code steps and the RAMP swing can be read per sample. A step is f(k+1)/f(k) - 1 between adjacent codes, and the swing is RAMP's peak-to-peak per period over all eight codes.

The record was made by `python3 -m redramp.mismatch --part 2m --samples 30 --cores 7`, which runs `signoff sim signoff/redramp.toml trim --corner typ --samples 30 --out build/mismatch/2m -j 7` and reads each run's printed figures from `spec/trim/typ_sample_N/command.log` under the output folder, and its seed from the model header beside it. Schematic of redramp_control, redramp_bias, redramp_ladder, redramp_cmp_h, redramp_cmp_l and 1 more, and redramp_core is simulated from the C-only extraction of its layout.

| run | seed | best code | error % | smallest step % | largest step % | smallest swing V | largest swing V |
|---|---|---|---|---|---|---|---|
| no mismatch |  | 3 | 0.86 | 2.94 | 3.67 | 0.6301 | 0.6387 |
| sample 1 | 1 | 3 | 0.64 | 3.01 | 3.69 | 0.6244 | 0.6326 |
| sample 2 | 2 | 3 | 1.58 | 2.99 | 3.65 | 0.6345 | 0.6430 |
| sample 3 | 3 | 3 | 1.45 | 2.99 | 3.75 | 0.6311 | 0.6390 |
| sample 4 | 4 | 3 | 1.24 | 3.02 | 3.77 | 0.6329 | 0.6411 |
| sample 5 | 5 | 3 | 0.79 | 3.00 | 3.64 | 0.6292 | 0.6370 |
| sample 6 | 6 | 3 | 0.38 | 2.86 | 3.68 | 0.6245 | 0.6325 |
| sample 7 | 7 | 3 | 1.45 | 3.06 | 3.75 | 0.6320 | 0.6397 |
| sample 8 | 8 | 3 | 1.25 | 2.94 | 3.72 | 0.6316 | 0.6391 |
| sample 9 | 9 | 3 | 1.56 | 2.94 | 3.70 | 0.6345 | 0.6430 |
| sample 10 | 10 | 3 | 0.29 | 2.97 | 3.72 | 0.6313 | 0.6396 |
| sample 11 | 11 | 3 | 1.30 | 2.87 | 3.65 | 0.6303 | 0.6387 |
| sample 12 | 12 | 3 | 0.33 | 2.89 | 3.62 | 0.6288 | 0.6373 |
| sample 13 | 13 | 3 | 1.45 | 2.95 | 3.82 | 0.6345 | 0.6430 |
| sample 14 | 14 | 3 | 0.72 | 2.78 | 3.69 | 0.6288 | 0.6371 |
| sample 15 | 15 | 3 | 0.62 | 2.87 | 3.58 | 0.6302 | 0.6383 |
| sample 16 | 16 | 3 | 0.83 | 2.91 | 3.61 | 0.6282 | 0.6375 |
| sample 17 | 17 | 4 | 0.47 | 2.93 | 3.64 | 0.6372 | 0.6458 |
| sample 18 | 18 | 3 | 0.15 | 2.94 | 3.70 | 0.6303 | 0.6387 |
| sample 19 | 19 | 3 | 0.52 | 2.96 | 3.68 | 0.6271 | 0.6355 |
| sample 20 | 20 | 3 | 0.73 | 2.88 | 3.63 | 0.6316 | 0.6406 |
| sample 21 | 21 | 3 | 0.83 | 2.82 | 3.67 | 0.6344 | 0.6430 |
| sample 22 | 22 | 3 | 0.23 | 3.00 | 3.60 | 0.6232 | 0.6314 |
| sample 23 | 23 | 3 | 1.36 | 2.91 | 3.68 | 0.6324 | 0.6401 |
| sample 24 | 24 | 3 | 0.67 | 2.95 | 3.64 | 0.6299 | 0.6387 |
| sample 25 | 25 | 3 | 1.63 | 2.89 | 3.65 | 0.6323 | 0.6405 |
| sample 26 | 26 | 3 | 0.89 | 2.83 | 3.64 | 0.6261 | 0.6337 |
| sample 27 | 27 | 3 | 0.53 | 3.00 | 3.69 | 0.6258 | 0.6328 |
| sample 28 | 28 | 3 | 1.21 | 2.91 | 3.71 | 0.6308 | 0.6395 |
| sample 29 | 29 | 4 | 1.04 | 2.89 | 3.65 | 0.6349 | 0.6441 |
| sample 30 | 30 | 3 | 0.36 | 2.98 | 3.68 | 0.6266 | 0.6354 |

Bold figures are outside the specification's limits (error 3% at most, steps 2 to 4%, swing 0.60 to 0.66 V).

Over the 30 samples:

| figure | mean | sigma | least | greatest |
|---|---|---|---|---|
| best code | 3.07 | 0.25 | 3 | 4 |
| error % | 0.88 | 0.46 | 0.15 | 1.63 |
| smallest step % | 2.93 | 0.07 | 2.78 | 3.06 |
| largest step % | 3.68 | 0.05 | 3.58 | 3.82 |
| smallest swing V | 0.6303 | 0.0035 | 0.6232 | 0.6372 |
| largest swing V | 0.6386 | 0.0037 | 0.6314 | 0.6458 |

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
