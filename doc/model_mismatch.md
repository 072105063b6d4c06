# Model mismatch estimate

Made by make model-mismatch at commit 1c20884 on 2026-12-20. The samples' models come from block runs with vga_pair and interp from their extracted layouts.

1000 parts drawn from the spread of 8 fixed-seed mismatch samples of the model at tt, each calibrated on its own model at 80 GHz.

| figure | median | 99th percentile | worst |
|---|---|---|---|
| phase rms after calibration (deg) | 0.597 | 0.888 | 1.086 |
| gain rms after calibration (dB) | 0.100 | 0.152 | 0.177 |
| skew left by the varactor pair (deg) | 0.147 | 1.670 | 3.903 |

Parts over the specification's 2 degrees: 0. Over the 1 degree stretch: 3.

| Q less I varactor code | parts |
|---|---|
| -7 | 4 |
| -6 | 7 |
| -5 | 19 |
| -4 | 34 |
| -3 | 79 |
| -2 | 129 |
| -1 | 125 |
| +0 | 151 |
| +1 | 132 |
| +2 | 106 |
| +3 | 72 |
| +4 | 57 |
| +5 | 42 |
| +6 | 14 |
| +7 | 29 |
