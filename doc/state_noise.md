# Noise figure of every state

Made by the commands of make state-noise, the four corners run side by side by hand, at commit 522d13a on 2026-12-20, whose circuits are those of the CI run's commit. vga_pair and interp are simulated from their extracted layouts.

Each corner's part is calibrated as the shifter bench does, at 27 C and 1.8 V on the corner's process, and each of its sixteen states is then taken through .noise at 80 GHz at the corner's own supply and temperature. The highest-gain state is the one whose figure the specification's noise row judges. Figures are in dB.

| state | tt | slow_hot | fast_cold | slow_cold |
|---|---|---|---|---|
| 0 | 11.62 | 15.40 (highest gain) | 10.30 | 13.63 (highest gain) |
| 1 | 11.45 | 15.97 | 9.99 | 14.20 |
| 2 | 11.19 | 16.17 | 9.59 | 14.30 |
| 3 | 11.04 | 15.97 | 10.16 | 14.08 |
| 4 | 11.80 | 15.57 | 9.88 | 13.60 |
| 5 | 11.76 | 16.25 | 9.55 | 14.41 |
| 6 | 11.40 | 16.18 | 9.37 (highest gain) | 14.43 |
| 7 | 10.98 | 15.80 | 10.17 | 14.15 |
| 8 | 11.70 | 15.46 | 10.03 | 13.72 |
| 9 | 11.52 | 16.13 | 9.69 | 14.40 |
| 10 | 11.26 | 16.39 (worst) | 9.36 | 14.52 (worst) |
| 11 | 11.05 | 16.11 | 10.17 | 14.23 |
| 12 | 11.98 (worst) | 15.85 | 9.97 | 13.90 |
| 13 | 11.93 | 16.19 | 9.70 | 14.31 |
| 14 | 11.59 (highest gain) | 16.10 | 9.42 | 14.28 |
| 15 | 11.16 | 15.86 | 10.42 (worst) | 14.15 |

| figure | tt | slow_hot | fast_cold | slow_cold |
|---|---|---|---|---|
| worst state | 12 | 10 | 15 | 10 |
| worst noise figure | 11.98 | 16.39 | 10.42 | 14.52 |
| highest-gain state | 14 | 0 | 6 | 0 |
| its noise figure | 11.59 | 15.40 | 9.37 | 13.63 |
| the row's figure, from the shifter bench's 76 to 84 GHz sweep | 11.59 | 15.40 | 9.37 | 13.63 |
