# Model mismatch estimate

Made by make model-mismatch at commit d4ddefe on 2026-12-20. The samples' models come from block runs with vga_pair and interp from their extracted layouts.

1000 parts drawn from the spread of 7 fixed-seed mismatch samples of the model at tt, each calibrated on its own model at 80 GHz. The other 1 of the 8 samples failed to run, and the estimate stands on the samples that ran.

| figure | median | 99th percentile | worst |
|---|---|---|---|
| phase rms after calibration (deg) | 0.603 | 0.882 | 1.001 |
| gain rms after calibration (dB) | 0.102 | 0.163 | 0.208 |
| skew left by the varactor pair (deg) | 0.136 | 1.571 | 6.665 |

Parts over the specification's 2 degrees: 0. Over the 1 degree stretch: 1.

| Q less I varactor code | parts |
|---|---|
| -7 | 7 |
| -6 | 12 |
| -5 | 19 |
| -4 | 29 |
| -3 | 88 |
| -2 | 128 |
| -1 | 134 |
| +0 | 169 |
| +1 | 92 |
| +2 | 108 |
| +3 | 85 |
| +4 | 45 |
| +5 | 27 |
| +6 | 23 |
| +7 | 34 |
