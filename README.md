# Gibrot

Gibrot is a 4-bit active vector-summation phase shifter for one receive element of a 76 to 84 GHz automotive FMCW radar, in transistors on IHP SG13G2. It sits between the element's LNA and the transconductor of its down-conversion mixer. The RF input is split into quadrature by a lumped transformer hybrid with a 3-bit varactor trim on each output, amplified by common-emitter buffers, weighted by two 5-bit current-steering cascode VGAs and summed with a selectable sign in a transformer-coupled interpolator. Each VGA is built from 31 identical unit slices that run at the same current density whether their bit is set or not, so the cascode nodes do not change impedance with the code. The VGA's phase still moves with the code, because each code adds collector capacitance to its output tank and the off units leak a little of the input: on the schematic the phase spreads by about 18 degrees over codes 1 to 31 at tt, and a fit with those two terms leaves 0.5 degrees. Calibration keeps the measured vector of every code, so the spread costs no state error. A per-part calibration at 27 C and 1.8 V picks the varactor codes and the I and Q codes of each of the sixteen 22.5 degree states.

```
 rfin ─► hybrid ─┬─ I ─► buffer ─► VGA-I (31 units) ─► xfmr ─► interp I half ─┐
   50 Ω  │ 3-bit  └─ Q ─► buffer ─► VGA-Q (31 units) ─► xfmr ─► interp Q half ─┴─► out xfmr ─► outp/outn ─► mixer gm
   varbank I/Q ▲          ▲                 ▲ 10 steering bits       ▲ 2 quadrant selects
               └──────────┴── bias (PTAT, from iref) ── 12 bit drivers ◄── 18 logic inputs at vddd
```

## Ports

| port | function |
|---|---|
| rfin | RF input, 50 ohm, DC at 0 V |
| outp, outn | differential output to the mixer transconductor's bases |
| outct | output transformer centre tap, biased by the mixer transconductor |
| vdd | 1.8 V supply (1.62 to 1.98 V) |
| vddd | 1.2 V logic supply (1.08 to 1.32 V) |
| iref | 100 uA reference current, sunk into the IP |
| gnd | ground |
| ic0 to ic4, qc0 to qc4 | I and Q VGA codes, least significant bit first |
| ineg, qneg | quadrant selects: high inverts the I or Q path |
| vi0 to vi2, vq0 to vq2 | I and Q varactor trim codes |

Until the decoder exists, the 18 logic inputs are driven by the kit's sg13g2_buf_1 cells at vddd.

## Blocks

| cell | function |
|---|---|
| hybrid | coupled-coil quadrature hybrid with an rppd termination at its isolated port |
| varbank | 3-bit sg13_lv_nmos varactor bank, binary-weighted |
| buffer | common-emitter npn13G2 stage at 4.5 mA, fed from a local supply one diode below vdd |
| vga_pair | I and Q VGAs, 4.5 mA each, 31 unit slices each with their own steering pair and bypass, drawn |
| interp | two Gilbert halves, 4 mA each, sharing the output transformer, with the collector damping, drawn |
| bias | PTAT bias voltages for each stage, from the fixed 100 uA reference, with no loop and no amplifier |
| bitdrv | hv nMOS pair that steers a 100 uA sink into one of two base nodes |
| mixer_gm | bench load: the mixer transconductor that the shifter drives, not part of the IP |

cells/shifter.sp connects the blocks with the coil models of models/coils.sp (each winding with Q = 10 at 80 GHz), and models the drawn RF lines that end on a block port as coils of their estimated inductance, because the extraction gives capacitance only. vga_pair and interp are drawn by the Magic Tcl scripts in layout/, and every sign-off run simulates them from their extracted layouts. Their floor plan, the RF line table and the pictures are in doc/. The calibration, measurements and the simulator session are in the Python package gibrot.

## Use

Calibrate and evaluate the sixteen states at 80 GHz at the typical corner:

```
make typical
```

Draw the core (build/layout/vga_pair.gds and interp.gds), and redraw its pictures in doc/:

```
make layout
make pictures
```

Run the known-answer tests and then the whole sign-off, every configuration in signoff/:

```
make test
```

Run the block benches once at the crossed corners (outside CI; the results are recorded in the design notes):

```
make crossed
```

Each command installs the pinned Python packages of requirements.txt first. They need `signoff`, the project's sign-off command, on the PATH, with ngspice 45 and its shared library, Magic and KLayout, and the IHP SG13G2 kit under `$PDK_ROOT`. `signoff` is a tool the project needs and does not contain. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that all that failed is on the pending list in signoff/pending.

| configuration | kind | what it judges |
|---|---|---|
| signoff/gibrot.toml | models | every row of the specification on the whole shifter, with vga_pair and interp from their extracted layouts and the other blocks as schematics |
| signoff/vga_pair.toml | analog | DRC, LVS and extraction of vga_pair, and its monotonic code row |
| signoff/interp.toml | analog | DRC, LVS and extraction of interp, its quadrant-sign row, and the planted layout fault |

## Results

Every figure below comes from one run of `.ci/run` on a clean clone of commit 819ed87 (2026-12-19), on the schematic netlists with estimated wire loads. No block is drawn or extracted yet, and no figure comes from a model. The run took 566 s of wall time on 8 cores, and `signoff run` ended SIGNOFF OPEN: every row that has a bench was met, and the six rows that wait for the model, the decoder and its flow are on the pending list.

| row | limit | tt | slow_hot | fast_cold | slow_cold |
|---|---|---|---|---|---|
| function (states in order) | 16 | 16 | 16 | 16 | 16 |
| phase rms at 80 GHz (deg) | 2 (tt) | 0.29 | | | |
| phase rms at 80 GHz, 8 mismatch samples (deg) | 2 (tt) | 0.29 to 0.55 | | | |
| phase rms, worst over 76 to 84 GHz (deg) | 6 | 1.32 | 1.54 | 0.86 | 1.13 |
| gain rms at 80 GHz (dB) | 1 | 0.06 | 0.08 | 0.10 | 0.05 |
| gain rms, 8 mismatch samples (dB) | 1 (tt) | 0.05 to 0.11 | | | |
| mean gain at 80 GHz (dB) | 0 or more | 16.1 | 6.3 | 19.1 | 11.9 |
| worst S11, 76 to 84 GHz, every state (dB) | -8 | -22.6 | -25.2 | -20.7 | -25.0 |
| noise figure, highest-gain state (dB) | 16 | 10.7 | 15.1 | 8.8 | 11.5 |
| supply power (mW) | 60 (tt) | 53.4 | | | |
| largest HBT VCE at 1.98 V, -15 dBm (V) | 1.6 | 1.36 | 1.27 | 1.54 | 1.32 |
| ring-down after a supply and input kick (dB) | -40 | -74.9 | -75.1 | -75.2 | -75.1 |
| phase rms at 80 GHz, stretch (deg) | 1 (tt) | 0.29 | | | |
| input 1 dB compression, stretch (dBm) | -15 (tt) | -17.2, missed | | | |

The stability figure is the worst of the differential output above 10 GHz, the common modes of the output and the interpolator, the VGA outputs and the four bias nodes, and a 0.2 to 10 GHz band over a 20 ns window. The early envelope that proves the chain alive was 10.2, 1.4, 24.3 and 4.7 mV at tt, slow_hot, fast_cold and slow_cold, against a 1 mV floor. With the source behind a 10 pF blocking capacitor, both trim nodes sat within 0.1 nV of 0 V at every corner.

The compression stretch row is missed by 2.2 dB at the (31, 31) state, where the chain has about 19 dB of gain at tt. Which stage compresses first was not examined. The VGA block's phase spread over codes 1 to 31, with the block loaded by the top level's VGA transformer, is 4.8 to 17.2 degrees over the corners (17.2 at slow_hot), against its 2 degree block target. Calibration uses the measured vector of every code, so the binding rows do not depend on it, but a model that assumes a flat VGA phase would not hold.

## Open items

The pending list in signoff/pending holds each part that is not built yet: the phase, gain and noise model and its agreement row, the decoder with its Icarus bench, reset test and OpenROAD flow, the drawn vga_pair and interp, and the faults that come with those parts. Until the decoder exists, the table's serial order is fixed by the packer in the gibrot package (row 0 first, each row i_neg, q_neg, i_code and q_code most significant bit first, then vi and vq), and the decoder must unpack that order.

The varactor trim at fast_cold spans about 4.9 degrees either way, against about 5.8 degrees at tt. The nominal part calibrates near mid code (vi=3, vq=3 at tt), but mismatch moves the whole chain's I/Q skew by several degrees: the eight samples at tt needed up to six of the seven steps between the banks (vi=0, vq=6). All eight still met their rows, so the trim range is adequate but has little to spare.
