# Gibrot phase shifter

Gibrot is a 4-bit active vector-summation phase shifter for one receive element of a 76 to 84 GHz FMCW radar, on IHP SG13G2. You place it between the element's LNA and the transconductor of its down-conversion mixer. It turns the RF input into sixteen states 22.5 degrees apart, each with its own I and Q amplitude code, chosen once per part by calibration at 27 C and 1.8 V. The codes then hold from -40 to 125 C and from 1.62 to 1.98 V.

```
 rfin ─► hybrid ─┬─ I ─► buffer ─► VGA-I (31 units) ─► xfmr ─► interp I half ─┐
   50 Ω  │ 3-bit  └─ Q ─► buffer ─► VGA-Q (31 units) ─► xfmr ─► interp Q half ─┴─► out xfmr ─► outp/outn ─► mixer gm
   varbank I/Q ▲          ▲                 ▲ 10 steering bits       ▲ 2 quadrant selects
               └──────────┴── bias (steeper than PTAT, from iref) ── 12 bit drivers ◄── 18 logic levels ◄── decoder ◄── phase[3:0], serial table
```

The RF input is split into quadrature by a lumped transformer hybrid. A 3-bit MOS varactor bank on each hybrid output trims the I/Q skew. Two cascode buffers drive two 5-bit current-steering cascode VGAs, each built from 31 identical unit slices. The VGA outputs are summed by a transformer-coupled Gilbert interpolator, whose quadrant selects set the sign of each half. A bias block, fed by a 100 uA reference, sets every stage current on a law steeper than PTAT, so that the gain holds hot. Its core, its Widlar cell, its replicas and the buffers' devices are built from separate units, so that device mismatch spreads the supply current of a part by about 4%. The decoder holds the per-state code table and turns a 4-bit phase command into the 18 logic levels of the analog core.

## Ports

Analog top (cell shifter):

| port | direction | function |
|---|---|---|
| rfin | in | RF input, 50 ohm, DC at 0 V |
| outp, outn | out | differential output to the mixer transconductor's bases |
| outct | in | output transformer centre tap, biased by the mixer transconductor |
| vdd | supply | 1.8 V (1.62 to 1.98 V) |
| vddd | supply | 1.2 V logic supply (1.08 to 1.32 V) |
| iref | in | 100 uA reference current, sunk into the IP |
| gnd | supply | ground |
| ic0 to ic4, qc0 to qc4 | in | I and Q VGA codes, least significant bit first |
| ineg, qneg | in | quadrant selects, high inverts the I or Q path |
| vi0 to vi2, vq0 to vq2 | in | I and Q varactor codes |

Decoder (module decoder, sg13g2_stdcell at vddd):

| port | direction | function |
|---|---|---|
| clk | in | serial and update clock, up to 50 MHz |
| rst_n | in | asynchronous reset, active low: uncalibrated table, phase 0, outputs at row 0 |
| phase[3:0] | in | phase command, taken at a rising clk edge with strobe high and load low |
| strobe | in | registers phase; ignored while load is high |
| load | in | while high, sdi is shifted in at each rising clk edge and the outputs hold |
| sdi | in | serial table input |
| sdo | out | bit shifted out of the far end of the table, for a chain of elements |
| ic[4:0], qc[4:0], ineg, qneg, vi[2:0], vq[2:0] | out | the 18 logic levels, one per analog logic input of the same name |

## Normal operation

Apply vdd and vddd, and sink 100 uA into iref. The bias block has no loop and no start-up circuit. Allow 2 us after the supplies are up before you rely on a state. The power bench reads the part 2 us after the start of a 100 ns ramp from zero. No shorter wait was run, and no return of vdd with vddd held was run either, so allow the same wait each time vdd comes back. Hold rst_n low until both supplies are up. Reset loads the uncalibrated table (states at 11.25 + 22.5k degrees from ideal vectors on a circle of 31 codes, both varactor banks at mid code 4) and selects state 0.

Load the calibrated table of the part (next section), then command a state by setting phase[3:0] and asserting strobe for one clk edge with load low. The outputs change one clock later. The largest steering base then settles to 1% in about 40 ns at tt, so allow 50 ns before you rely on the new state.

The output drives the bases of the mixer transconductor through the output transformer, whose centre tap outct the transconductor biases. The supply power of the IP, the transconductor excluded, is given in the results.

## Serial table

The table holds 198 bits: sixteen rows of twelve bits, then the two varactor codes.

| bits | content |
|---|---|
| row k (k = 0 to 15) | i_neg, q_neg, i_code[4:0], q_code[4:0], most significant bit first |
| last six | vi[2:0], vq[2:0], most significant bit first |

Row 0 is sent first. Hold load high for exactly 198 rising clk edges and present each bit on sdi ahead of its edge. The outputs hold the previous table while load is high, and strobe is ignored. The first rising edge with load low applies the new table at the phase held. For a chain of N elements, connect each sdo to the next element's sdi and send N times 198 bits, the far element's table first.

The Python package that comes with the IP writes the stream from a table (gibrot.table.pack), in exactly this order.

## Calibration

Calibration runs once per part at 27 C and 1.8 V and measures the whole shifter at 80 GHz, one complex output per setting of the 18 logic levels. The steps are:

1. Sweep the I varactor bank over its eight codes with only the I path on at full code, and the Q bank likewise. Take the pair that brings Q closest to 90 degrees from I, and among pairs within 0.25 degrees of the best, the pair nearest mid code (16 measurements).
2. Measure the output with both codes at zero (the leak), then every code of each VGA at each quadrant sign with the other VGA at zero (1 + 128 measurements).
3. Form every sum of one I and one Q vector less the leak, and choose a common circle (phase and radius) and one combination per state that minimises the mean relative vector error.
4. Measure the sixteen chosen states and fit their common circle again (16 measurements).
5. Try each state's neighbours one code step away in I, Q or both, and keep a step that lowers the state's error. Steps that the measured code vectors show too large to help are skipped (up to 128 measurements, about 55 at tt).
6. Pack the table with gibrot.table.pack and load it through sdi.

The calibration keeps the measured vector of every code. The VGA phase moves with its code (see Design notes), so a calibration from one vector per bit would leave about 1.4 degrees rms before touch-up.

## Area

| block | area (um2) | source |
|---|---|---|
| vga_pair, drawn | 39,564 | signoff, from the drawn layout |
| interp, drawn | 3,592 | signoff, from the drawn layout |
| coils and transformers | about 19,000 | estimate, see below |

The coils are not drawn. The estimate takes a one-turn loop at 1 pH per um of perimeter, with 25 um of clearance around each: the hybrid transformer (112 pH) about 3,500 um2, the two buffer coils (25 pH) about 1,600 um2, the two VGA transformers (150 pH secondaries) about 8,000 um2 and the output transformer (200 pH) about 5,600 um2. The hybrid, the buffers, the varactor banks, the bias block and the bit drivers are not drawn yet.

## Porting note

Gibrot carries the W-band phase shifter of "A 70–100 GHz direct-conversion transmitter and receiver phased array chipset demonstrating a 10 Gb/s wireless link" (IEEE Journal of Solid-State Circuits, 2013, Section II-A) from a 0.18 um SiGe BiCMOS process to IHP SG13G2. These parts changed:

| topic | published design | Gibrot | reason |
|---|---|---|---|
| supply and stacking | 1.5 V and 2.5 V rails, stacked mixer | one 1.8 V supply, no stacked stage | npn13G2 breaks down near 1.6 V collector-emitter, so every cascode base is set to keep each HBT under 1.6 V at 1.98 V, signal swing included |
| VGA dump side | one shared cascode node with a dummy inductor | 31 identical unit slices, each with its own cascode node and steering pair | the cascode nodes keep their impedance at every code, and identical units avoid the phase steps of differently sized npn13G2 devices |
| I/Q buffers | common-emitter stages | common-emitter stages with a common-base device on each collector, the load coil on its own decoupled node | the gain device's base-collector capacitance made the hybrid follow the buffer tank, so the varactor trim span fell from 14.2 to 9.1 degrees as the coil was cut to centre the tank on the band. With the cascode the span stayed at 13.5 to 13.6 degrees at tt for coils of 33, 26 and 25 pH |
| varactors | process varactors | sg13_lv MOS varactors, binary weighted, gates fed through 10 kohm, about 1.2 degrees of I to Q phase a step | the kit's MOS varactor has ngspice models, and the banks reach 8 degrees either way of mid code to take up the I to Q skew of device mismatch |
| device matching | | every current ratio of the bias block and each buffer device built from separate Nx=1 units, with 8 VT of degeneration on the core's copy | the kit draws each npn13G2 instance's area with 10% sigma whatever its size, so a single-instance copy carried about 14% and the stage total spread by 16.6% |
| bias | fixed bias | stage currents following I27 (1.75 T/T27 - 0.75) from a 100 uA reference, 61% of the 27 C current at -40 C and 157% at 125 C | the HBTs lose gain hot. PTAT current holds gm but not the 80 GHz gain, which fell 6.8 dB from slow_cold to slow_hot, and the steeper law brings the two within 0.2 dB |
| passives | drawn transformers | lumped coils and transformers with Q = 10 at 80 GHz, outside the drawn core | the kit has no inductor model for ngspice |
| calibration | per-element memory | serially loaded 198-bit table in the decoder | the same codes per state, loaded through a chain for four elements |

## Model

The Python model (gibrot.model) predicts each state's output from block runs of the same netlists that the sign-off simulates, the drawn vga_pair and interp from their extracted layouts. A state's output is the source EMF times the sum of the I and Q paths, each the product of three measured transfers:

- the front end (hybrid, varactor banks, bias and buffer, loaded by the VGA pair), from the buffer output over the source EMF, at every varactor pair that calibration sweeps, over 76 to 84 GHz;
- the VGA, as the 32 measured code vectors of each VGA, referred to the buffer output at full code;
- the interpolator half, one transfer for each pair of quadrant signs, with each half's feedback into the other half's input taken out.

The front end is a block run of its own. The VGA and interpolator transfers are read at their ports inside runs of the whole shifter: the VGA vectors from runs with both VGAs at the same code, the interpolator's from runs with one path at full code and the other at zero. The agreement row therefore shows how well the blocks compose into states that were never run whole (the calibrated states mix unequal I and Q codes), not a model built from stand-alone block benches of the VGA and the interpolator.

The noise figure is the cascade of each block's own noise at its output port, through the gain after it, against the source noise through the whole chain. I and Q path noise are taken as uncorrelated.

The model bench calibrates on the model at the corner's own supply and temperature, then runs the same sixteen rows through the whole extracted shifter, so the comparison costs 16 analyses. It takes 79 analyses in all.

## Results

Unless a row says otherwise, every figure comes from one CI run (`.ci/run` on a clean clone of commit 95ec7aa, with the same figures as the run of 395e4c9 and, to the digits shown, the run of 598f1b1) on the extracted vga_pair and interp, with the drawn RF lines that end on a block port modelled as coils and the other blocks as schematics, each part calibrated at 27 C and 1.8 V. The lines inside the drawn blocks are in no figure (Layout of the drawn core, RF nets and their inductance). Put back as coils of their estimated inductance in a run outside CI, they pull the buffer tank below the band, and the noise figure row then fails at every corner and the mean gain row at both slow corners. Gain is the differential voltage at the mixer transconductor's bases over half the source EMF.

| figure | limit | tt | slow_hot | fast_cold | slow_cold | view |
|---|---|---|---|---|---|---|
| states in order, decoder acting | 16 | 16 | 16 | 16 | 16 | extracted |
| phase rms at 80 GHz (deg) | 2 (tt) | 0.63 | | | | extracted |
| phase rms at 80 GHz, 8 mismatch samples (deg) | 2 (tt) | 0.39 to 0.73 | | | | extracted |
| phase rms, worst over 76 to 84 GHz (deg) | 6 | 2.19 | 1.77 | 3.92 | 2.52 | extracted |
| gain rms at 80 GHz (dB) | 1 | 0.06 | 0.12 | 0.18 | 0.09 | extracted |
| mean gain at 80 GHz (dB) | 0 or more | 16.7 | 6.7 | 18.6 | 6.8 | extracted |
| mean gain, 8 mismatch samples (dB) | | 14.6 to 17.8 | | | | extracted |
| worst S11, 76 to 84 GHz (dB) | -8 | -18.9 | -20.6 | -17.7 | -20.2 | extracted |
| noise figure, highest-gain state (dB) | 16 | 11.59 | 15.40 | 9.37 | 13.63 | extracted |
| noise figure, noisiest state (dB) | | 11.98 | 16.39 | 10.42 | 14.52 | extracted, state noise record |
| supply power (mW) | 60 (tt) | 56.7 | | | | extracted |
| supply current spread, sigma over mean | | 4.7% | | | | schematic bias bench, 100 samples |
| largest HBT VCE at 1.98 V, -15 dBm, worst of 76, 80 and 84 GHz (V) | 1.6 | 1.416 | 1.264 | 1.512 | 1.192 | extracted |
| ring-down after a kick, vdd through 1 nH (dB) | -40 | -66.2 | -74.9 | -59.7 | -69.4 | extracted |
| input 1 dB compression, both VGAs at full code (dBm) | -15 (tt) | -14.0 | | | | extracted |
| state phase, model against transistors, rms (deg) | 1.5 | 0.16 | 0.08 | 0.16 | | model and extracted |
| noise figure, model against .noise in the model bench (dB) | | 11.3 against 11.8 | 15.2 against 15.5 | 9.4 against 10.0 | | model |
| varactor trim span (deg) | 15 | 17.4 | 16.1 | 19.5 | 18.1 | model, from front-end runs |
| decoder setup and hold slack, 5% derate (ns) | 0 or more | 13.81 setup (slow corner), 0.066 hold (fast corner) | | | | routed decoder |

The noise figure at slow_hot rises from 14.8 dB at 76 GHz to 16.8 dB at 84 GHz, because the VGA output node still peaks at 68.5 to 76.5 GHz over the corners while the buffer and interpolator tanks sit on the band.

The noise row judges the highest-gain state only, and other states are noisier. At 80 GHz the noisiest state reads 11.98 dB at tt, 16.39 dB at slow_hot, 10.42 dB at fast_cold and 14.52 dB at slow_cold, against the highest-gain state's 11.59, 15.40, 9.37 and 13.63 dB. At slow_hot that is over the 16 dB that the row sets, so plan for it where every state is used. The state noise record in doc/ gives every state's figure at each corner, with each part calibrated as for the noise row. You make it again with `make state-noise`, which runs the four corners one after another, about 7 CPU-minutes each.

Device mismatch changes the gain and the trim that a part needs. Over the eight fixed-seed mismatch samples at tt the mean gain ranges from 14.6 to 17.8 dB, and four of the eight parts choose a varactor code within one step of an end of its bank. None of them has more than 0.28 degrees of I to Q skew left after the trim, and the calibration takes up the rest through its measured code vectors.

The plots were drawn by `python3 -m gibrot.plots` from the shifter records of the CI run of 395e4c9 (the records that `make plots` makes on its own runs). The first shows each state's phase error (common phase removed at each frequency) and gain over the band, with the codes from 80 GHz, 27 C and 1.8 V. The second shows the worst S11 over the sixteen states and the noise figure of the highest-gain state.

![state phase error and gain](state_phase_gain.png)

![worst S11 and noise figure](s11_noise.png)

The drawn blocks:

![vga_pair layout](vga_pair_layout.png)

![interp layout](interp_layout.png)

The model's records made outside CI sit beside this datasheet, each naming the run that made it. They were made on the first tuning (common-emitter buffers, PTAT bias), before the buffers were cascoded and the bias law was steepened, and have not been redone on the present chain:

| record | result |
|---|---|
| band, 0.25 GHz grid, each corner, calibrated at 27 C and 1.8 V | worst phase rms 1.56, 1.09, 2.97 and 1.27 degrees at tt, slow_hot, fast_cold and slow_cold |
| 1000-part mismatch estimate at tt, from eight fixed-seed samples | calibrated phase rms 0.60 degrees median, 1.09 worst, no part over 2 |
| input 1 dB compression of every state at tt | -11.3 to -11.0 dBm, but 4.2 dB under the transistor bench for its own state (see below) |

The compression record is pessimistic. The front end's gain rises by up to 4.2 dB with drive before it falls, because the VGA input devices run from a fixed base voltage, and the model's cascade of compression points cannot represent a gain that rises. The transistor compression bench sets both VGAs at full code, a setting stronger than any calibrated state, so the calibrated states compress at a higher input. It gave -10.4 dBm at tt on that tuning, and gives -14.0 dBm on the present chain (table above).
