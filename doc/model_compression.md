# Model input 1 dB compression

Made by make model-compression at commit 472de3a on 2026-12-20. The model's parameters come from block runs with vga_pair and interp from their extracted layouts.

The model puts the chain's compression in two parts. The front end and the VGA input devices see the buffer swing whatever the code, so their point is fixed at the input. The VGA collectors, the interpolator and the output transformer into the mixer transconductor swing with the state's gain, so their point is fixed at the output. Each state's point follows from the cascade

1/P = 1/P_front + G/P_back

in linear power, where G is the state's linear gain at 80 GHz from the model. Both parameters come from 80 GHz tones stepped by 3 dB at tt: the front end with its bias cell, bit drivers and VGA pair, and the whole shifter into the mixer transconductor in the compression bench's state (both VGAs at code 31, signs 0, varactors at mid code), with the front end's own compression divided out. vga_pair and interp are simulated from their extracted layouts.

| parameter | value (dBm) |
|---|---|
| P_front, input-referred, worse path (not reached over the steps, so a lower bound) | 6.00 |
| P_front of the I and Q paths | 6.00 and 6.00 |
| P_back, output level into 50 ohm | 3.09 |

The states below are those of the table calibrated on the model at 80 GHz (vi=3, vq=4).

| state | I code | Q code | I sign | Q sign | gain (dB) | input P1dB (dBm) |
|---|---|---|---|---|---|---|
| 0 | 27 | 12 | 1 | 0 | 14.02 | -11.02 |
| 1 | 30 | 1 | 1 | 0 | 14.26 | -11.25 |
| 2 | 30 | 11 | 1 | 1 | 13.96 | -10.96 |
| 3 | 23 | 21 | 1 | 1 | 14.04 | -11.04 |
| 4 | 13 | 28 | 1 | 1 | 14.21 | -11.20 |
| 5 | 1 | 30 | 1 | 1 | 14.01 | -11.01 |
| 6 | 12 | 29 | 0 | 1 | 14.17 | -11.16 |
| 7 | 21 | 22 | 0 | 1 | 14.05 | -11.05 |
| 8 | 27 | 12 | 0 | 1 | 14.01 | -11.01 |
| 9 | 30 | 1 | 0 | 1 | 14.26 | -11.25 |
| 10 | 28 | 11 | 0 | 0 | 14.13 | -11.12 |
| 11 | 21 | 20 | 0 | 0 | 14.15 | -11.14 |
| 12 | 11 | 26 | 0 | 0 | 14.19 | -11.19 |
| 13 | 0 | 31 | 1 | 0 | 13.80 | -10.80 |
| 14 | 12 | 30 | 1 | 0 | 14.20 | -11.20 |
| 15 | 21 | 23 | 1 | 0 | 14.16 | -11.16 |

The highest-gain state (state 1, 14.26 dB) compresses at -11.25 dBm, and the lowest point over the states is -11.25 dBm, against the specification's -15 dBm at typical.

| input P1dB in the compression bench's state | dBm |
|---|---|
| model (17.60 dB gain) | -14.55 |
| transistor compression bench | -10.39 |
| model less transistors | -4.16 dB |

Note that P_back is taken from the whole shifter in this very state, so the comparison checks the split and the cascade form, and is no independent prediction of the transistor figure.

Note that the front end's gain rises by up to 4.19 dB with drive before it falls, because the VGA input devices run from a fixed base voltage and their mean current grows with the swing. That expansion offsets part of the back part's compression in the whole chain, and a cascade of compression points cannot hold it, so every figure above is conservative.
