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
| buffer | common-emitter npn13G2 stage at 4.5 mA under a common-base device, its load coil on a local node 10 ohm from vdd and decoupled by 2 pF |
| vga_pair | I and Q VGAs, 4.5 mA each, 31 unit slices each with their own steering pair and bypass, drawn |
| interp | two Gilbert halves, 4 mA each, sharing the output transformer, with the collector damping, drawn |
| bias | bias voltages for each stage whose currents follow I27 (1.75 T/T27 - 0.75), steeper than PTAT, from the fixed 100 uA reference, with no loop and no amplifier |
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

`make typical`, `make test`, `make plots`, `make crossed` and the model targets install the pinned Python packages of requirements.txt first. All of them need `signoff`, the project's sign-off command, on the PATH, with ngspice 45 and its shared library and Icarus bridge (ivlng), Icarus Verilog 13, Yosys, OpenROAD with the stock OpenROAD-flow-scripts under `$FLOW_HOME`, Magic and KLayout, and the IHP SG13G2 kit under `$PDK_ROOT`. `signoff` is a tool the project needs and does not contain. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that all that failed is on the pending list in signoff/pending.

| configuration | kind | what it judges |
|---|---|---|
| signoff/gibrot.toml | models | every row of the specification on the whole shifter, with vga_pair and interp from their extracted layouts and the other blocks as schematics |
| signoff/vga_pair.toml | analog | DRC, LVS and extraction of vga_pair, and its monotonic code row |
| signoff/interp.toml | analog | DRC, LVS and extraction of interp, its quadrant-sign row, and the planted layout fault |

## Results

Every figure below comes from one run of `.ci/run` on a clean clone of commit 675d15e (2026-12-20, `git clone . /tmp/clean && cd /tmp/clean && /usr/bin/time -v bash .ci/run`). The commits after it change only the documents, which no CI run reads for a figure. The view column says where each figure comes from: extracted means the whole shifter with the drawn vga_pair and interp simulated from their extracted layouts (capacitance only), the drawn RF lines that end on a block port modelled as coils at the top level, and the other blocks as schematics. The run took 817 s of wall time on 8 cores and 61 core-minutes of CPU (3,615 s user and 64 s system, from `/usr/bin/time`), so a 2-core machine lands it in about 31 minutes. Nothing sat beside that clone, so signoff's lock comparison had nothing to compare (not applicable). The run of cc87242 just before it, with a copy of the shared folder beside the clone, an empty HOME and CI=true, passed the lock comparison and gave the same figures in 66 core-minutes, and the run of c3b2c69 with the same benches in 57. 146 known-answer tests passed. `signoff run` ended SIGNOFF OPEN on signoff/gibrot.toml (every item met but the noise figure, which is on the pending list, and all four of its planted faults caught) and SIGNOFF PASS on signoff/vga_pair.toml and signoff/interp.toml. The CI run of 1b235e8, before the model, the decoder and its flow were added, took 142 core-minutes (see CPU time below).

| row | limit | tt | slow_hot | fast_cold | slow_cold | view |
|---|---|---|---|---|---|---|
| function, decoder acting (states in order) | 16 | 16 | 16 | 16 | 16 | extracted |
| phase rms at 80 GHz (deg) | 2 (tt) | 0.63 | | | | extracted |
| phase rms at 80 GHz, 8 mismatch samples (deg) | 2 (tt) | 0.42 to 0.82 | | | | extracted |
| phase rms, worst over 76 to 84 GHz (deg) | 6 | 1.26 | 0.96 | 2.80 | 1.07 | extracted |
| gain rms at 80 GHz (dB) | 1 | 0.09 | 0.13 | 0.15 | 0.10 | extracted |
| gain rms, 8 mismatch samples (dB) | 1 (tt) | 0.07 to 0.15 | | | | extracted |
| mean gain at 80 GHz (dB) | 0 or more | 13.9 | 3.3 | 21.5 | 9.0 | extracted |
| worst S11, 76 to 84 GHz, every state (dB) | -8 | -22.6 | -24.4 | -20.5 | -24.3 | extracted |
| noise figure, highest-gain state (dB) | 16 | 11.6 | 17.5, missed | 8.4 | 13.3 | extracted |
| supply power (mW) | 60 (tt) | 53.4 | | | | extracted |
| largest HBT VCE at 1.98 V, -15 dBm (V) | 1.6 | 1.22 | 1.26 | 1.54 | 1.17 | extracted |
| ring-down after a supply and input kick (dB) | -40 | -75.2 | -75.3 | -75.2 | -75.7 | extracted |
| model against transistors, state phase rms (deg) | 1.5 | 0.10 | 0.07 | 0.08 | | model and extracted |
| phase rms at 80 GHz, stretch (deg) | 1 (tt) | 0.63 | | | | extracted |
| input 1 dB compression, stretch (dBm) | -15 (tt) | -10.4 | | | | extracted |

The logic rows, from the same run:

| row | limit | figure (RTL in Icarus, routed decoder for the flow) |
|---|---|---|
| decoder testbench mismatches | 0 | 0 |
| decoder outputs unknown after reset | 0 | 0 |
| routing and antenna violations and unrouted nets | 0 | 0 |
| worst setup slack, slow and fast with 5% derate (ns) | 0 or more | 13.81 (slow) |
| worst hold slack, slow and fast with 5% derate (ns) | 0 or more | 0.066 (fast) |

The project's own rows were met at every corner: the function run's logic levels and steering bases matched the loaded table at every dwell (0 mismatches), both trim nodes sat within 0.1 nV of 0 V with the source behind a blocking capacitor, the side-node and low-band ring-downs were -95.2 and -75.2 dB at worst, and the varactor trim spanned 14.2, 14.1, 13.3 and 14.9 degrees at tt, slow_hot, fast_cold and slow_cold against 12. The early envelope that proves the chain alive in the stability run was 72.7, 14.2, 169 and 53.1 mV against a 1 mV floor. The model's noise figure was 11.0, 17.6 and 7.9 dB at tt, slow_hot and fast_cold, against 11.1, 17.7 and 8.4 dB from .noise in the same runs.

The two margins that the drawing was expected to eat, on the schematic (CI run of 819ed87, before the core was drawn) against the extracted core (this run):

| row | limit | schematic | extracted |
|---|---|---|---|
| noise figure at slow_hot (dB) | 16 | 15.1 | 17.5, missed |
| largest VCE at fast_cold, 1.98 V (V) | 1.6 | 1.54 | 1.54 |

The drawn blocks, each in its own configuration at tt, slow_hot and fast_cold, from the same run:

| block | DRC errors | LVS | area (um2) | wiring (fF) | row | limit | worst |
|---|---|---|---|---|---|---|---|
| vga_pair | 0 | 337 devices and 29 ports match | 39,564 | 2,084 | code steps that fail to raise the output, either VGA | 0 | 0 |
| interp | 0 | 27 devices and 13 ports match | 3,592 | 232 | departure from 180 degrees when a select toggles (deg) | 5 | 3.05 (slow_hot) |

Five planted faults were caught in the same run: in the circuits, the I half's quadrant-select bases exchanged (caught by the function row), the trim tie left off (caught by the trim bias row) and the bit-2 varactor drawn at bit 1's width (caught by the trim span that the model computes from its front-end runs, a figure of the model); in the layout, the b+ and b- quad collectors on the wrong output lines (caught by LVS); and in the logic, vi and vq unpacked in the other order (caught by the decoder testbench).

On the extracted VGA, code 0 sits 26 to 30 dB under full code over the corners (42 dB on the schematic), so the lowest codes sit close to the leak, and the phase spread over codes 1 to 31 reads 51 to 83 degrees. The fit with an on-unit vector, an off-unit leak and a code-dependent tank leaves 0.7 degrees at tt. Calibration and the model keep the measured vector of every code, so the binding rows do not depend on the spread.

### CPU time

The CI run of 1b235e8 took 142 core-minutes, mostly in the twelve shifter runs. Two changes to the benches cut that, both recorded in the design notes with the runs behind them. The static logic inputs of the shifter, interp, stability, swing and compression benches and of the model's front end are driven through a 1 kohm driver resistance instead of a kit buffer each, because the bit drivers' gates draw no DC current, and the 72 PSP devices of the buffers took most of each operating point. The shifter bench also keeps fixed gmin stepping where it converges to the same output in fewer iterations than the dynamic stepping. The binding figures of the earlier run came out the same to the printed digits, except the mean gain at slow_cold (9.0 dB against 9.1) and the stability run's early envelope at slow_hot (14.2 mV against 14.1), where calibration and the solver landed a little differently. The function run and the power bench keep the kit buffers. The stock OpenROAD flow of the decoder takes about 4 core-minutes of the 61.

## Open items

The pending list in signoff/pending holds every unmet figure and every part not built yet, each with its reason.

The noise figure of the highest-gain state at slow_hot is 17.5 dB on the extracted core against the specification's 16 dB (15.1 dB on the schematic before the core was drawn). The chain's tanks sit below the band, lowest at slow_hot, so the gain falls by about 6 dB from 76 to 84 GHz at every corner (datasheet plots). Lifting the buffer, VGA and output tanks reached 15.5 to 15.6 dB at slow_hot in side runs, but then the project's trim span row missed at tt and fast_cold (the buffer's load reaches the hybrid through its base-collector capacitance) or the interpolator's sign row missed at fast_cold, so the design keeps its first tuning. The twenty-seven attempts that ran the noise figure are in the design notes. A fix needs the buffer's Miller path to the hybrid neutralised and the interpolator's input capacitance made equal for both signs of a half, before the tanks are lifted.

The model's compression record (`make model-compression`, tt only) puts every calibrated state between -11.3 and -11.0 dBm of input 1 dB compression, but for the transistor compression bench's own state it gives -14.6 dBm against the transistors' -10.4 dBm. The front end's gain rises by up to 4.2 dB with drive before it falls, because the VGA input devices run from a fixed base voltage, and the model's cascade of compression points cannot represent a gain that rises. Its figures are therefore on the low side, and the row stays on the pending list.

The crossed corners (`make crossed`, results in the design notes) left two block targets missed. The bias block's stage currents sit 12.4% off PTAT at ss, -40 C and 1.98 V and 11.7% with fast passives and slow HBTs, against its 10% target. No binding row is judged at the crossings.

The varactor trim is adequate but has little to spare: the eight mismatch samples at tt took up to six of the seven steps between the banks, and the model's mismatch estimate finds a few parts that use all seven.
