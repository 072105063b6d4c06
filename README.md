# Gibrot

Gibrot is a 4-bit active vector-summation phase shifter for one receive element of a 76 to 84 GHz automotive FMCW radar, in transistors on IHP SG13G2. It sits between the element's LNA and the transconductor of its down-conversion mixer. The RF input is split into quadrature by a lumped transformer hybrid with a 3-bit varactor trim on each output, amplified by cascode buffers, weighted by two 5-bit current-steering cascode VGAs and summed with a selectable sign in a transformer-coupled interpolator. Each VGA is built from 31 identical unit slices that run at the same current density whether their bit is set or not, so the cascode nodes do not change impedance with the code. The VGA's phase still moves with the code, because each code adds collector capacitance to its output tank and the off units leak a little of the input: on the schematic the phase spreads by about 18 degrees over codes 1 to 31 at tt, and a fit with those two terms leaves 0.5 degrees. Calibration keeps the measured vector of every code, so the spread costs no state error. A per-part calibration at 27 C and 1.8 V picks the varactor codes and the I and Q codes of each of the sixteen 22.5 degree states. A SystemVerilog decoder holds that table, loaded serially, and turns a 4-bit phase command into the 18 logic levels of the analog core. The user guide, with the table format, the calibration procedure, the porting note and the results, is the datasheet in doc/.

```
 rfin ─► hybrid ─┬─ I ─► buffer ─► VGA-I (31 units) ─► xfmr ─► interp I half ─┐
   50 Ω  │ 3-bit  └─ Q ─► buffer ─► VGA-Q (31 units) ─► xfmr ─► interp Q half ─┴─► out xfmr ─► outp/outn ─► mixer gm
   varbank I/Q ▲          ▲                 ▲ 10 steering bits       ▲ 2 quadrant selects
               └──────────┴── bias (steeper than PTAT, from iref) ── 12 bit drivers ◄── 18 logic levels ◄── decoder ◄── phase[3:0], serial table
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

The decoder (rtl/decoder.sv, on sg13g2_stdcell at vddd) drives the 18 logic inputs. Its ports and the serial table's format and timing are in the datasheet.

## Blocks

| cell | function |
|---|---|
| hybrid | coupled-coil quadrature hybrid with an rppd termination at its isolated port |
| varbank | 3-bit sg13_lv_nmos varactor bank, binary-weighted |
| buffer | common-emitter npn13G2 stage at 4.5 mA under a common-base device, each built from six separate Nx=1 units, its load coil on a local node 10 ohm from vdd and decoupled by 2 pF |
| vga_pair | I and Q VGAs, 4.5 mA each, 31 unit slices each with their own steering pair and bypass, drawn |
| interp | two Gilbert halves, 4 mA each, sharing the output transformer, with the collector damping, drawn |
| bias | bias voltages for each stage whose currents follow I27 (1.75 T/T27 - 0.75), steeper than PTAT, from the fixed 100 uA reference, with no loop and no amplifier; its core, Widlar cell and replicas are built from separate units, so that the kit's mismatch spreads the stage total by about 4% |
| bitdrv | hv nMOS pair that steers a 100 uA sink into one of two base nodes |
| mixer_gm | bench load: the mixer transconductor that the shifter drives, not part of the IP |
| decoder | SystemVerilog: 198-bit serial table, phase register on strobe, 18 registered outputs, reset to the uncalibrated table |

cells/shifter.sp connects the blocks with the coil models of models/coils.sp (each winding with Q = 10 at 80 GHz), and models the drawn RF lines that end on a block port as coils of their estimated inductance, because the extraction gives capacitance only. vga_pair and interp are drawn by the Magic Tcl scripts in layout/, and every sign-off run simulates them from their extracted layouts. Their floor plan, the RF line table and the pictures are in doc/. The calibration, measurements, the phase, gain and noise model and the simulator session are in the Python package gibrot. The benches share one harness (benches/harness.sp: the 50 ohm port, the shifter, the mixer transconductor and the logic drivers).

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

Run the decoder's testbench and reset test in Icarus, and take the decoder through the stock OpenROAD flow:

```
make decoder
make flow
```

Redraw the datasheet's plots from one shifter run at each corner (build/plots):

```
make plots
```

Run what is too long for CI, outside it: the block benches at the crossed corners (results in the design notes), the model over the band on a fine grid, and a 1000-part mismatch estimate on the model (results in the model records in doc/):

```
make crossed
make model-band
make model-mismatch
```

`make ft-density` prints the collector current of peak fT of one npn13G2 with the slow HBT models at 125 C and 27 C, against which the stage current densities of the bias law are checked in the design notes. `make model-compression` gives the model's input 1 dB compression of every state at tt from two stepped-tone block runs, beside the transistor compression bench, in the model records in doc/.

`make state-noise` gives the noise figure at 80 GHz of every state at every corner, each part calibrated as the shifter bench does, so that the worst state's figure stands beside the noise row's highest-gain state. Its result is the state noise record in doc/.

`make typical`, `make test`, `make plots`, `make crossed` and the model targets install the pinned Python packages of requirements.txt first. All of them need `signoff`, the project's sign-off command, on the PATH, with ngspice 45 and its shared library and Icarus bridge (ivlng), Icarus Verilog 13, Yosys, OpenROAD with the stock OpenROAD-flow-scripts under `$FLOW_HOME`, Magic and KLayout, and the IHP SG13G2 kit under `$PDK_ROOT`. `signoff` is a tool the project needs and does not contain. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that all that failed is on the pending list in signoff/pending.

| configuration | kind | what it judges |
|---|---|---|
| signoff/gibrot.toml | models | every row of the specification on the whole shifter, with vga_pair and interp from their extracted layouts and the other blocks as schematics |
| signoff/vga_pair.toml | analog | DRC, LVS and extraction of vga_pair, and its monotonic code row |
| signoff/interp.toml | analog | DRC, LVS and extraction of interp, its quadrant-sign row, and the planted layout fault |

## Results

Every figure below comes from one run of `.ci/run` on a clean clone of commit 598f1b1 (2026-12-21, `git clone . /tmp/clean`, a read-only copy of the shared folder beside it, run as `/usr/bin/time -v bash .ci/run` with an empty HOME and CI=true). The view column says where each figure comes from: extracted means the whole shifter with the drawn vga_pair and interp simulated from their extracted layouts (capacitance only), the drawn RF lines that end on a block port modelled as coils at the top level, and the other blocks as schematics. The run exited 0 after 1,636 s of wall time on 8 cores. `signoff run` ended SIGNOFF PASS on signoff/gibrot.toml (every row met, the lock comparison passed, all four planted faults caught), on signoff/vga_pair.toml and on signoff/interp.toml, and 223 known-answer tests passed. Its circuits are those of 95ec7aa, and every worst figure and range in its report agrees to the digits shown with the figures recorded from the run of 95ec7aa, so that run's per-corner figures are kept. The plots were drawn from the records of the run of 395e4c9, whose circuits differ only in comments. The commit after 598f1b1 changes only the documents and the text of the pending list.

| row | limit | tt | slow_hot | fast_cold | slow_cold | view |
|---|---|---|---|---|---|---|
| function, decoder acting (states in order) | 16 | 16 | 16 | 16 | 16 | extracted |
| phase rms at 80 GHz (deg) | 2 (tt) | 0.63 | | | | extracted |
| phase rms at 80 GHz, 8 mismatch samples (deg) | 2 (tt) | 0.39 to 0.73 | | | | extracted |
| phase rms, worst over 76 to 84 GHz (deg) | 6 | 2.19 | 1.77 | 3.92 | 2.52 | extracted |
| gain rms at 80 GHz (dB) | 1 | 0.06 | 0.12 | 0.18 | 0.09 | extracted |
| gain rms, 8 mismatch samples (dB) | 1 (tt) | 0.08 to 0.15 | | | | extracted |
| mean gain at 80 GHz (dB) | 0 or more | 16.7 | 6.7 | 18.6 | 6.8 | extracted |
| worst S11, 76 to 84 GHz, every state (dB) | -8 | -18.9 | -20.6 | -17.7 | -20.2 | extracted |
| noise figure, highest-gain state (dB) | 16 | 11.59 | 15.40 | 9.37 | 13.63 | extracted |
| supply power (mW) | 60 (tt) | 56.7 | | | | extracted |
| largest HBT VCE at 1.98 V, -15 dBm, worst of 76, 80 and 84 GHz (V) | 1.6 | 1.416 | 1.264 | 1.512 | 1.192 | extracted |
| ring-down after a supply and input kick (dB) | -40 | -66.2 | -74.9 | -59.7 | -69.4 | extracted |
| model against transistors, state phase rms (deg) | 1.5 | 0.16 | 0.08 | 0.16 | | model and extracted |
| phase rms at 80 GHz, stretch (deg) | 1 (tt) | 0.63 | | | | extracted |
| input 1 dB compression, both VGAs at full code, stretch (dBm) | -15 (tt) | -14.0 | | | | extracted |

The eight fixed-seed mismatch samples at tt give mean gains of 16.0, 17.0, 17.8, 16.0, 15.9, 14.6, 17.3 and 17.4 dB (16.7 dB nominal), where the law core before this change spread them from 13.2 to 18.8 dB. The stage currents now spread by 4.7% over the bias bench's 100 samples, so the remaining spread of gain comes from the RF devices' own draws, which no mirror sets. The noise figure meets the specification at every corner with 0.6 dB of margin at slow_hot. There it rises from 14.8 dB at 76 GHz to 16.8 dB at 84 GHz (datasheet plots), because the VGA output node still peaks below the band. The row judges the highest-gain state, and the state noise record gives 16.39 dB at slow_hot for the noisiest state, which stands on the pending list. The swing row covers the band: the interpolator quad reached 1.512 V at fast_cold and 1.98 V.

The logic rows, from the same run:

| row | limit | figure (RTL in Icarus, routed decoder for the flow) |
|---|---|---|
| decoder testbench mismatches | 0 | 0 |
| decoder outputs unknown after reset | 0 | 0 |
| routing and antenna violations and unrouted nets | 0 | 0 |
| worst setup slack, slow and fast with 5% derate (ns) | 0 or more | 13.81 (slow) |
| worst hold slack, slow and fast with 5% derate (ns) | 0 or more | 0.066 (fast) |

The project's own rows, from the same run:

| row | limit | tt | slow_hot | fast_cold | slow_cold |
|---|---|---|---|---|---|
| spread of the stage total, sigma over mean, 100 samples (schematic bias bench) | 0.06 or less | 0.047 | | | |
| varactor trim span at 80 GHz (deg) | 15 or more | 17.44 | 16.11 | 19.45 | 18.13 |
| ring-down of the side nodes, supply pin and local supply nodes included (dB) | -40 | -66.2 | -74.9 | -59.7 | -69.4 |
| ring-down from 0.2 to 10 GHz (dB) | -40 | -80.0 | -78.9 | -82.4 | -79.6 |
| logic levels and steering bases away from the loaded table, function run | 0 | 0 | 0 | 0 | 0 |
| DC level of either trim node with the source behind a blocking capacitor (mV) | within 10 | under 2e-5 | under 2e-5 | under 2e-5 | under 2e-5 |

The bias block's stage currents hold the law within 7.0% at the four corners (bias bench, schematic) and within 6.2% at the four crossings (`make crossed`, design notes). The stability bench feeds vdd through 1 nH into damped on-chip decoupling. The shifter bench prints each stage's peak from one wide sweep of its strongest state, and that state's gain over the band:

| figure | tt | slow_hot | fast_cold | slow_cold |
|---|---|---|---|---|
| buffer tank, I path (GHz) | 80.2 | 75.7 | 85.2 | 78.6 |
| VGA output node, I path (GHz) | 73.2 | 68.5 | 74.2 | 71.2 |
| interpolator tank, I path (GHz) | 80.3 | 76.5 | 83.6 | 77.6 |
| chain (GHz) | 76.2 | 74.3 | 80.3 | 75.7 |
| strongest state's gain at 76, 80, 84 GHz (dB) | 17.8, 16.8, 14.3 | 8.4, 6.9, 4.5 | 18.0, 18.9, 18.4 | 8.2, 7.0, 4.4 |

The drawn blocks, each in its own configuration at tt, slow_hot and fast_cold, from the same run:

| block | DRC errors | LVS | area (um2) | wiring (fF) | row | limit | worst |
|---|---|---|---|---|---|---|---|
| vga_pair | 0 | 337 devices and 29 ports match | 39,564 | 2,084 | code steps that fail to raise the output, either VGA | 0 | 0 |
| interp | 0 | 27 devices and 13 ports match | 3,592 | 232 | departure from 180 degrees when a select toggles (deg) | 5 | 3.84 (fast_cold) |

Five planted faults were caught in the same run: in the circuits, the I half's quadrant-select bases exchanged (caught by the function row), the trim tie left off (caught by the trim bias row) and the bit-2 varactor drawn at bit 1's width (caught by the trim span that the model computes from its front-end runs); in the layout, the b+ and b- quad collectors on the wrong output lines (caught by LVS); and in the logic, vi and vq unpacked in the other order (caught by the decoder testbench).

On the extracted VGA the phase over codes 1 to 31 spreads by 59 to 77 degrees over the corners. Calibration and the model keep the measured vector of every code, so the binding rows do not depend on the spread.

### CPU time

The run took 151.9 core-minutes of CPU (9,033 s user and 81 s system, from `/usr/bin/time`), over the budget of 120, so a 2-core machine like this one (a 2.0 GHz Xeon) needs about 76 minutes. The runs of 1c476a7 and 4a9cc76 before it, with the same circuits and benches, took 160.5 and 146.2 core-minutes on the same machine. The run of 95ec7aa took 98.9 and the run of 395e4c9 115.8 on the machine of an earlier session, so the machines here differ by more than the third that the budget allows for, and the CPU time stands on the pending list. The new bias core made the whole shifter's operating point cheaper (163 Newton iterations at tt and 27 C against 310, and the fixed gmin ladder converges again there), while the buffers of separate units and the wider varactor banks added devices back. `option itl2=30` would have cut the shifter's iterations by about a fifth but moved recorded figures in the sixth digit, so it was not adopted. The design notes hold the iteration counts and both attempts.

## Open items

The pending list in signoff/pending holds every unmet figure and every part not built yet, each with its reason. `make signoff` prints it at the end of every CI run.

The CI's CPU time is over its budget on this session's machine (see CPU time above).

Four of the eight mismatch samples at tt still choose a varactor code within one step of an end of its bank, after three attempts (the mismatch-robust bias core, buffers built from separate units and banks widened by half). None has more than 0.28 degrees of skew left, and widening the banks again costs noise figure at slow_hot. The noisiest state's noise figure at slow_hot, 16.39 dB, is over the 16 dB that the row sets for the highest-gain state.

The VGA output node still peaks at 68.5 to 76.5 GHz, so the chain peaks at 74.3 GHz at slow_hot and 75.7 GHz at slow_cold, and the strongest state's gain falls 3.9 dB from 76 to 84 GHz at slow_hot. Its 10 pH primary cannot be drawn coupled to a 150 pH secondary. The fix splits each VGA into two half-arrays with their own primaries and redraws vga_pair. The interpolator's base routing, the VGA arrays' dummy ring, the decoder's reset synchroniser, `make typical`'s progress report and a record with the coil loss following copper's temperature coefficient are not built yet either.

The model's band, mismatch and compression records in doc/ describe the first tuning and are not redone on this chain. The compression record is 4.2 dB pessimistic, and the model's VGA and interpolator transfers are read inside runs of the whole shifter rather than from stand-alone block benches.

The bias block's buffer replica stays diode-connected, so the buffer current moves by about 2% against the VGA's at the supply extremes. The varactor trim span has 1.1 degrees over the project's 15 degree row at slow_hot. At the four crossed corners the hybrid's I to Q phase leaves its 87 to 93 degree block target by up to 0.59 degrees (`make crossed`, results in the design notes).
