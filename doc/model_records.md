The model's DC levels against the transistors' (dc_levels) at slow_cold, made by model/compare.py.

| level, % | transistors | model | model less transistors |
|---|---|---|---|
| 3 | 266 | 257 | -9 |
| 50 | 792 | 789 | -3 |
| 97 | 1314 | 1321 | +7 |

Mid code from the end-point line: transistors +1.84 LSB, model +0.00 LSB.

Records of the model with the block parameters of fast_hot, made by model/records.py.

Ramp of 65536 conversions from 0.39 to 0.91 V, noise off: largest DNL 0.451 LSB at code 752, 0 missing codes.

| cycles in 4096 | input, kHz | amplitude, share of full scale | SNDR, dB | ENOB | largest spur, dBc |
|---|---|---|---|---|---|
| 127 | 3.1 | 0.9 | 49.083 | 7.861 | -69.954 |
| 127 | 3.1 | 0.5 | 44.035 | 7.022 | -67.214 |
| 127 | 3.1 | 0.1 | 30.046 | 4.699 | -53.025 |
| 1021 | 24.9 | 0.9 | 49.036 | 7.853 | -68.999 |
| 1021 | 24.9 | 0.5 | 43.930 | 7.005 | -65.814 |
| 1021 | 24.9 | 0.1 | 30.063 | 4.701 | -52.692 |
| 2039 | 49.8 | 0.9 | 49.070 | 7.859 | -70.140 |
| 2039 | 49.8 | 0.5 | 43.989 | 7.015 | -66.410 |
| 2039 | 49.8 | 0.1 | 30.064 | 4.702 | -52.117 |
