The model's DC levels against the transistors' (dc_levels) at slow_cold (make model-records on commit 3f1d16f), made by model/compare.py.

| level, % | transistors | model | model less transistors |
|---|---|---|---|
| 3 | 266 | 257 | -9 |
| 50 | 792 | 789 | -3 |
| 97 | 1314 | 1321 | +7 |

Mid code from the end-point line: transistors +1.84 LSB, model +0.00 LSB.

Records of the model with the block parameters of fast_hot (make model-records on commit 3f1d16f), made by model/records.py.

Ramp of 65536 conversions from 0.39 to 0.91 V, noise off: largest DNL 0.451 LSB at code 752, 0 missing codes.

| cycles in 4096 | input, kHz | amplitude, share of full scale | SNDR, dB | ENOB | largest spur, dBc |
|---|---|---|---|---|---|
| 127 | 3.1 | 0.9 | 48.992 | 7.846 | -68.745 |
| 127 | 3.1 | 0.5 | 44.144 | 7.041 | -66.549 |
| 127 | 3.1 | 0.1 | 30.098 | 4.707 | -53.302 |
| 1021 | 24.9 | 0.9 | 49.012 | 7.849 | -68.451 |
| 1021 | 24.9 | 0.5 | 44.028 | 7.021 | -66.459 |
| 1021 | 24.9 | 0.1 | 30.003 | 4.691 | -52.571 |
| 2039 | 49.8 | 0.9 | 49.039 | 7.854 | -70.056 |
| 2039 | 49.8 | 0.5 | 44.049 | 7.025 | -67.237 |
| 2039 | 49.8 | 0.1 | 30.157 | 4.717 | -52.685 |
