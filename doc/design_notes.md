# Design notes

Each entry is a failure met while the design was built, with its cause and the fix that went in. The figures here come from `signoff sim` runs of one bench at one corner, or from short ngspice sessions on the same netlists, made on the schematic while the design was built. The README's results come from the CI run.

## Bias feeds starve the stages
A base feed of a few kohm from the bias line dropped 14 mV or more with the buffer's base current (beta is about 650 at tt and 200 at slow_hot), which costs about 40% of the current. The feeds in buffer and vga_pair are 270 ohm of rppd, and each replica in the bias block sits behind a scaled base resistor that makes up for the stages' base current and feed drop, so the compensation follows beta over the corners. If a feed value changes, the replica resistor in the bias block must change with it.

## Off steering pairs leak the cascode swing
With 60 fF of bypass on each steering base, the off pairs passed the cascode-node swing to the VGA output through their base resistance, and the phase spread over codes 1 to 31 was 19 degrees. Each unit now carries 600 fF on each of its steering bases, which brought the spread to about 3 degrees at tt. The kit allows at most 5625 um2 in one MIM device, so the bypass is one cap per unit and base, not one per slice.

## Coil models missing from a cell's own check
signoff checks each listed cell on its own, and a cell that instantiates a coil failed with "no .subckt coil". The cells that hold coils (buffer, hybrid) include the coil models themselves. ngspice then warns of the redefinition, which is harmless because both copies are the same file.

## Temperature-tracking source followed the sheet resistance
A plain Widlar source made its current from a resistor alone, so stage currents were off by about 10% at the ss and ff corners. The bias block now takes a fixed feed less VBE/R and adds two DeltaVBE/R cells, balanced at 27 C so that the resistor spread cancels there. About 3% remains at the temperature extremes.

## Reference diode at the wrong drain voltage
The bit-driver sinks copied the reference 8% high because the reference ran at VDS = VGS while the sinks sit at 0.2 to 0.5 V. A drain resistor on the reference device brings its VDS near the sinks'. Finger counts must also match: ng=4 in the reference against ng=1 in the sink moved the copy by 8%.

## States turned the wrong way
The first whole-shifter run stepped by -22.5 degrees for a table that counts up, so the function figure was 0 of 16. The Q path lagged I by 90 degrees at the output. The Q VGA transformer's secondary is now wound the other way, so Q leads I and the states turn the way the table counts.

## Control-language traps in the benches
A vector made in one analysis is gone after `destroy all` or `reset`, so the row to set is composed again before each analysis, and the logic level is read from the supply source itself (`@vlogic[dc]`), which needs no analysis first. An earlier form ran an operating point only to read v(vddd). `$&vector[index]` does not expand in `echo`, so each value is copied to a scalar first. `<` and `>` redirect output in a control block, so comparisons use `lt` and `gt`. An `.include` inside a control section is read in place, which lets the decks share benches/state.ctl and the generated list of transistors for the swing bench.

## Noise figure over the limit at slow_hot
With the VGA transformers at their first values (100 pH primary, 150 pH secondary), the noise figure of the highest-gain calibrated state was 19.6 dB at slow_hot against the specification's 16 dB. A per-device breakdown of the .noise run showed the interpolator pair devices at 62% of the output noise: the gain ahead of them was too low once the HBTs slowed down hot. The VGA transformers were retuned to a 30 pH primary and a 100 pH secondary, which moves their resonance onto 80 GHz with the VGA output capacitance and steps the voltage up into the interpolator. The figure fell to 16.1 dB. The buffers then held 42% of the noise, so their gain device went from Nx=4 at 3 mA to Nx=6 at 4.5 mA at the same current density, with its diode supply and the bias block's replica resistor scaled to match. That took about 0.9 dB more off at the (31, 0) state.

## Interpolator swing over the breakdown limit at fast_cold
After the retune, gain at fast_cold was 44 dB, and at -15 dBm input the interpolator quad reached 2.08 V collector-emitter at vdd 1.98 V. The pair has no degeneration, so its current is not bounded by its bias and the output tank's high impedance sets the swing. A differential rppd across the quad collectors lowers that impedance (first placed across the output transformer primary, see below). 200 ohm brought the peak to 1.77 V, which was still over the 1.6 V limit. 100 ohm gave 1.65 V. 66 ohm (rppd, 6 um by 1.25 um) gives 1.53 V at fast_cold, at a cost of 15 to 22 dB of gain depending on the corner, which the chain had to spare, and 0.3 dB of noise figure. A 10 ohm emitter degeneration in the interpolator pair with 100 ohm of damping reached 1.59 V, with less margin and a bias change, so it was not kept.

## Shifter bench too slow for the CI budget
Each AC run of the whole shifter took 1.1 s, because Newton's method from the zero start never converged and ngspice then fell back to gmin stepping. The shifter bench runs 12 times in one sign-off (four corners, and eight mismatch samples at tt), about 320 analyses each. The session now sets noopiter and goes straight to gmin stepping, which gives the same solution in 0.3 s.

## Hybrid detuned by the larger buffer
The hybrid was sized against the Nx=4 buffer. With the Nx=6 buffer its I minus Q phase fell to 87.9 degrees at tt and 85.2 degrees at fast_cold, and the calibration at fast_cold ran out of trim (vi=0, vq=7). The input coupling cap went from 19 fF to 22 fF and the two port shunts to 16 fF, which brought the hybrid to 90.3 degrees at tt and 87.7 degrees at fast_cold, and the fast_cold calibration now settles at vi=2, vq=6. The trim range at fast_cold stays at about 4.9 degrees either way, set by the varactor bank against the buffer load there.

## Dead-chain floor after the damping
The output damping lowered the Q of the output tank, so the response to the 2 ps edge had mostly decayed by 0.1 ns. With a 0.1 V edge the early envelope was 4.5 mV at fast_cold, and at slow_hot it was 0.7 mV even with a 0.4 V edge, under the 1 mV floor. The edge at rfin is now 1 V of EMF, which gives 1.4 mV at slow_hot. The floor itself is unchanged.

## Varactor pair chosen at the edge of its range
The first calibration took the first pair with the least quadrature skew, so at tt it settled at vi=6, vq=7 although the banks only needed one step between them. Many pairs with the same code difference give nearly the same skew. Among the pairs within 0.25 degrees of the best, calibration now takes the one nearest mid code, which leaves trim on both banks for temperature.

## VGA and buffer block benches loaded by a stale transformer
The VGA and buffer block benches still loaded the VGA output with the first transformer values (100 pH primary, 150 pH secondary) after the top level moved to 30 pH and 100 pH, and the interpolator bench had no output damping. Their figures therefore described a circuit that is not the design, and the VGA phase spread read 2.9 degrees at tt. With the top level's transformer the spread is 10.6 degrees at tt. Each code moves the collector capacitance at outi by about 0.25 fF, and the lower-inductance tank turns that into more phase. The benches now load each block as the top level does. Calibration uses the measured vector of every code, so the binding rows were not affected, but the spread stays over the 2 degree block target and is on the pending list.

## Bypass too large to draw beside the VGA array
The 600 fF per steering base and unit (124 caps, 50,700 um2 for the pair) could only sit beside the array, 50 to 90 um from the bases, where the stub inductance would make the bypass inductive at 80 GHz. The bypass now sits over each unit in MIM, 137 fF a base, which is what two caps over one unit's site allow. On the schematic, with `signoff sim` of the shifter bench at one corner each, the smaller caps moved the rows as follows.

| figure | tt, 600 fF | tt, 137 fF | slow_hot, 600 fF | slow_hot, 137 fF | fast_cold, 600 fF | fast_cold, 137 fF |
|---|---|---|---|---|---|---|
| phase rms at 80 GHz (deg) | 0.29 | 0.40 | | 0.71 | | 0.46 |
| worst band phase rms (deg) | 1.32 | 1.18 | 1.54 | 1.69 | 0.86 | 0.96 |
| mean gain (dB) | 16.1 | 15.5 | 6.3 | 5.9 | 19.1 | 18.4 |
| noise figure (dB) | 10.7 | 10.9 | 15.1 | 15.3 | 8.8 | 8.4 |

The 600 fF columns are the figures of the previous CI run. The VGA block bench's phase spread at tt grew from 10.6 to about 18 degrees, which calibration absorbs because it keeps every code's measured vector.

## Block benches biased by stand-ins
The VGA, buffer and hybrid block benches biased their blocks from behavioural sources and emulated the bit drivers with current sources. The stand-in bias did not make up for the 270 ohm feed drop and the base current, so each VGA unit ran at about 139 uA instead of the 147 uA that the bias block gives, and the VGA's full-code gain read 0.55 dB low. The benches now use the bias and bitdrv cells. Their operating point converges only through gmin stepping, so the VGA bench changes codes with alter and no reset, and takes about a minute a corner.

## Crossed corners
Each block bench ran once at four crossings of the specification's ranges, outside CI, with `make crossed` on the schematic (before the VGA bypass moved over the units): ss at -40 C and 1.98 V, ff at 125 C and 1.62 V, and tt transistors with the passives at one extreme and the HBTs at the other. The passives and HBTs of the first two follow the process, as in the project's own corners. No block stopped working.

| figure (block target) | tt | ss, -40 C, 1.98 V | ff, 125 C, 1.62 V | res and cap wcs, hbt bcs | res and cap bcs, hbt wcs |
|---|---|---|---|---|---|
| hybrid.iq_phase_deg (87 to 93) | 90.36 | 92.59 | 87.52 | 92.48 | 87.68 |
| hybrid.iq_amp_db (-0.5 to 0.5) | -0.01 | 0.13 | -0.24 | 0.32 | -0.32 |
| hybrid.s11_worst_db | -20.7 | -19.9 | -19.2 | -20.8 | -19.9 |
| buffer.buffer_vce_v (0.7 to 1.2) | 0.96 | 1.08 | 0.86 | 0.97 | 0.96 |
| buffer.buffer_gain_db | 9.1 | 7.0 | 11.2 | 11.5 | 7.2 |
| vga.phase_spread_deg (2) | 10.5, missed | 12.7, missed | 9.8, missed | 6.5, missed | 14.7, missed |
| vga.nonmonotonic_steps | 0 | 0 | 0 | 0 | 0 |
| vga.gain_db_full | 15.1 | 15.4 | 15.3 | 17.2 | 11.5 |
| interp.sign_error_deg (5) | 0.79 | 1.02 | 0.57 | 0.46 | 1.54 |
| interp.gain_i_db | 16.1 | 14.5 | 17.9 | 21.9 | 8.1 |
| bias.ptat_error_pct (10) | 1.5 | 12.4, missed | 0.7 | 8.7 | 11.7, missed |
| bitdrv.bitdrv_off_drop_v (0.3 to 0.4) | 0.353 | 0.382 | 0.331 | 0.391 | 0.316 |
| bitdrv.bitdrv_switch_ns | 3.5 | 4.1 | 2.9 | 4.1 | 2.9 |

Two blocks miss their own targets there, and both are listed as pending. The bias block's stage currents move about 12.5% between 1.62 V and 1.98 V, because the PTAT core's feed mirror and outputs see a drain and collector voltage that follows vdd, so at ss with 1.98 V they sit 12.4% above PTAT. With the passives fast and the HBTs slow the sheet-resistance cancellation of the bias core no longer holds (res at bcs alone moves the currents by -8.3% at 27 C, hbt at wcs alone by -3.2%), which gives 11.7%. The VGA phase spread misses at every crossing as at the project's corners, worst with slow HBTs and fast passives. No binding row is judged at these crossings, so each stays a recorded case of `make crossed`.

## Live chain judged dead at slow_hot
With the smaller VGA bypass and before the core was drawn, the stability bench stopped at slow_hot: the early envelope (0.1 to 0.3 ns after the kick) was 0.59 mV against the 1 mV floor that proves the chain alive, although the response peaked at 115 mV within 0.05 ns, because the damped output tank ended it by about 0.1 ns. The floor was moved for a while to the peak of the first 0.1 ns. A run with the reference current removed, so that the whole chain was dead, then showed a 4.2 mV peak there, which is the kick passing straight through, so that floor would have passed a dead chain. The floor is back on the early window, where the dead chain gave 0.03 mV. The drawn and retuned design keeps ringing into that window, with 14 to 169 mV over the corners, so it meets the original floor. The peak is still printed.

## Cascode nodes joined across the array
The first drawing of vga_pair joined every unit's cascode node of a slice, because the schematic named one cascode node a slice. The links carried up to 103 fF (slice 4) and coupled 22 fF to outi in all, and on the extracted block the VGA bench read 2.0 dB of full-code gain against 15.1 dB on the schematic, 83 degrees of phase spread and a code 0 only 21 dB under full code. Each unit now has its own cascode node in the schematic and in the layout (about 3 fF each).

## VGA tank pulled down by the drawn outi
The drawn outi carries about 87 fF of wiring, most of it the fringe of four 88 um row lines to the ground sheet, and about 12 pH of wire. With the 30 pH primary the tank sat near 60 GHz. On the extracted block the transformer was retuned by sweeping the primary and secondary at tt: an 8 pH primary and a 150 pH secondary give 11.2, 11.7 and 10.9 dB at 76, 80 and 84 GHz from the VGA input to the interpolator pair, against 15.1 dB on the schematic with its own tuning. The output transformer was retuned the same way around the 26 pH output lines, to a 70 pH primary.

## Dump node leaking into outi
With the retuned tank, code 0 still sat only 21 dB under full code on the extracted block. Removing single couplings from the extracted netlist in a side run showed the path: the dump row lines run beside the outi lines (4.7 fF), and the dump node swings through its 34 pH wire to vdd. Holding the dump node still (1 pF at the block) moved code 0 to 29 dB under full code, and removing every coupling to outi gave 40 dB, as on the schematic. Each dump node now has a 1 pF cap at the block.

## Quad swing over the breakdown limit behind the output lines
With the drawn output lines modelled as 26 pH on each side, the 66 ohm damping across the output transformer primary no longer loaded the quad collectors, and at -15 dBm, 1.98 V and fast_cold the quad reached 1.72 V collector-emitter against the 1.6 V limit. A stronger damping at the same place needed 33 ohm for 1.57 V, and 40 ohm still gave 1.61 V, at 0.4 dB of noise figure more at slow_hot. Moved inside the interpolator, between the outp and outn collector columns, the same 66 ohm gave 1.47 V but left only 0.6 dB of mean gain at slow_hot. At the collectors it needs less strength, so it is now 100 ohm (rppd, 4 um by 1.25 um), which gives 1.54 V at fast_cold and 3.3 dB of mean gain at slow_hot, and 132 ohm gave 4.3 dB.

## Band error at fast_cold with a high-Q VGA tank
With the 8 pH primary the VGA tanks centred on 80 GHz at tt, and at fast_cold the phase rms over the band rose to 6.1 degrees at 76 GHz against the specification's 6, while 81 and 82 GHz stayed near 1.3 degrees. The faster passives move the tank up in frequency, and the code-dependent detuning then turns into phase at the low end. A 10 pH primary centres the tank near 79 GHz at tt, and the fast_cold band error fell to 3.9 degrees in a single shifter run at that corner.

## Noise figure over the limit on the extracted core
On the extracted core the noise figure of the highest-gain state at slow_hot was 16.75 dB against the specification's 16, where the schematic had given 15.3 dB with the same bypass. The VGA's 3.5 dB of lost tank gain raises the weight of everything after it, and a per-device breakdown of the .noise run at slow_hot put the VGA's own devices at about 68% of the output noise (signal devices 36%, input devices 20%, dump devices 8%) and the buffers at 5%. Each attempt below is one shifter run at slow_hot on the extracted core, made with `signoff sim` in a scratch copy.

| attempt | noise figure (dB) | mean gain (dB) |
|---|---|---|
| design as drawn, 8 pH VGA primary, damping at the transformer | 16.75 | 5.5 |
| 20% more reference current, as a steeper bias slope would give hot | 16.47 | 7.6 |
| 33% more VGA current | 16.78 | 7.6 |
| 33% more buffer current | 17.18 | 5.7 |
| 200 pH VGA secondary | 17.44 | 5.0 |
| 130 pH output primary | 16.64 | 3.3 |
| 40 ohm damping | 17.16 | 3.7 |
| 10 pH VGA primary with the dump decoupling | 17.74 | 5.7 |
| 66 ohm damping moved to the quad collectors | 17.90 | 0.6 |
| 100 ohm damping at the quad collectors | 17.46 | 3.3 |
| 132 ohm damping at the quad collectors | 17.84 | 4.3 |

The last four attempts ran while the VGA layout was being revised for the dump decoupling, so their layouts are not all the same. None reached 16 dB. More current does not help, because the cascode devices' noise rises with their gain, so the fix lies in the VGA's noise itself (the cascode node capacitance and the bypass impedance of the signal bases) or in more gain ahead of it, and it stays open.

The datasheet's plots of the extracted core then showed the cause. The gain of every state falls by about 6 dB from 76 to 84 GHz at every corner, and at slow_hot the noise figure rises from 15.6 dB at 76 GHz to 19.7 dB at 84 GHz, so the chain's tanks sat below the band, lowest at slow_hot where the capacitors are largest. The buffer's load coil, the VGA transformers' primaries and the output transformer's primary were cut in steps to lift their tanks. Each row below is one shifter run at slow_hot on the extracted core (the VGA primary is in series with the 12 pH outi wire, and the output primary with the 26 pH output lines):

| buffer coil (pH) | VGA primary (pH) | output primary (pH) | noise figure at slow_hot (dB) | mean gain at slow_hot (dB) |
|---|---|---|---|---|
| 33 | 10 | 70 | 17.46 | 3.3 |
| 29 | 10 | 70 | 16.75 | 3.9 |
| 26 | 10 | 70 | 16.11 | 4.7 |
| 23 | 10 | 70 | 16.33 | 4.9 |
| 20 | 10 | 70 | 17.26 | 3.9 |
| 26 | 10 | 60 | 16.45 | 4.6 |
| 26 | 7 | 70 | 15.89 | 5.5 |
| 26 | 7 | 60 | 15.49 | 5.6 |

The last two were run at the other corners too. With the 7 pH VGA primary alone, the largest VCE at fast_cold and 1.98 V rose to 1.599 V against the specification's 1.6 V, and the band phase rms at fast_cold to 5.35 degrees against 6. With the 60 pH output primary as well, the quad collectors swing less, and the side runs gave 1.587 V at fast_cold, band phase rms of 2.81, 5.49 and 2.04 degrees at tt, fast_cold and slow_cold, noise figures of 11.4, 8.9 and 12.2 dB there, and mean gain from 5.6 dB (slow_hot) to 24.1 dB (fast_cold). The whole sign-off of that set (CI run of 5d2e143) then failed the interpolator's sign row at fast_cold with 5.46 degrees against 5, from 3.05 before. A quadrant toggle moves the interpolator's input capacitance a little, and with the VGA tank lifted well above 80 GHz at fast_cold, 80 GHz sits on its skirt, where that change turns the phase most. The interpolator sign bench takes 10 s, so the VGA and output primaries were swept on it at fast_cold, and the sets that kept it under 5 degrees then ran the shifter at slow_hot:

| buffer coil (pH) | VGA primary (pH) | output primary (pH) | sign error at fast_cold (deg) | noise figure at slow_hot (dB) |
|---|---|---|---|---|
| 26 | 7 | 55 | 6.01 | |
| 26 | 7 | 60 | 5.46 | 15.49 |
| 26 | 7 | 65 | 4.93 | |
| 26 | 7 | 70 | 4.41 | 15.89 |
| 26 | 8 | 60 | 3.24 | 16.12 |
| 26 | 8 | 65 | 2.93 | 16.50 |
| 26 | 8.5 | 55 | 2.97 | 16.17 |
| 26 | 8.5 | 60 | 2.67 | 15.59 |
| 26 | 9 | 50 | 2.79 | 16.14 |
| 26 | 9 | 55 | 2.51 | 15.90 |
| 24 | 9 | 55 | 2.50 | 16.50 |
| 25 | 9 | 55 | 2.51 | 16.03 |
| 26 | 9 | 60 | 2.24 | |
| 26 | 10 | 45 | 2.40 | 16.14 |
| 26 | 10 | 50 | 2.17 | 16.26 |
| 26 | 10 | 60 | 1.72 | 16.45 |

The noise figure does not move smoothly with the primaries, because calibration picks a different varactor pair and highest-gain state for each, which moves the figure by a few tenths of a dB. The set of 26 pH, 8.5 pH and 60 pH was taken next. Its side runs on the extracted core gave a noise figure of 15.59 dB at slow_hot, sign errors of 1.97, 3.13 and 2.67 degrees at tt, slow_hot and fast_cold, band phase rms of 2.05, 0.95, 4.75 and 1.56 degrees at tt, slow_hot, fast_cold and slow_cold, and a largest VCE of 1.584 V at fast_cold and 1.98 V (in the interpolator), against 1.54 V before the retune, which left the breakdown row 16 mV.

Before committing that set, the model's short trim bench was run on it at the four corners, and the project's trim_span row failed: 11.0, 12.2, 9.1 and 12.4 degrees at tt, slow_hot, fast_cold and slow_cold against 12, where the first tuning gives 14.2, 14.1, 13.3 and 14.9. The buffer's load tank reaches the hybrid through the buffer's base-collector capacitance, so lifting it changes the hybrid port that the varactors tune. The trim bench takes seconds, so it was swept:

| buffer coil (pH) | varactor widths | trim span at tt, slow_hot, fast_cold, slow_cold (deg) |
|---|---|---|
| 33 | as drawn | 14.2, 14.1, 13.3, 14.9 |
| 30 | as drawn | 13.1, 13.5, 11.5, 14.1 |
| 29 | as drawn | 12.6, 13.2, 10.8, 13.8 |
| 28 | as drawn | 12.1, 12.9, 10.2, 13.3 |
| 26 | as drawn | 11.0, 12.2, 9.1, 12.4 |
| 26 | 1.3 times | 12.7, 14.3, 10.4, 14.4 |
| 26 | 1.4 times | 13.2, 14.8, 10.7, 14.9 |
| 26 | 1.5 times | 13.6, 15.3, 11.0, 15.4 |

Wider varactors do not restore the span at fast_cold, and a buffer coil that keeps it (over about 31 pH) gives back most of the noise gain. So the three rows pull the tanks in opposite directions: the noise figure at slow_hot wants all three tanks lifted, the interpolator's sign row at fast_cold holds the VGA tank down, and the trim span at fast_cold holds the buffer tank down. No set tried met all of them, and the design keeps its first tuning (33 pH, 10 pH, 70 pH) with the noise row open. A fix needs the buffer's Miller path to the hybrid cut (for example neutralisation of its base-collector capacitance) and the interpolator's input capacitance made equal for both signs of a half, so that the tanks can then be lifted.

## Interpolator sign row with a schematic neighbour
The interpolator's own configuration first brought in the VGA pair as its schematic. Once the VGA transformers were retuned for the drawn VGA's output capacitance, the schematic VGA sat off tune, and the quadrant-sign departure rose to 13.4 degrees at fast_cold in the first clean-clone CI run, against 5, while the whole shifter with the extracted VGA gave 0.5 to 3.0 degrees. The configuration now includes the VGA pair's extracted netlist, which `make signoff` writes first with `signoff extract`, and the row reads 1.3 to 3.0 degrees.

## Decoder co-simulation cut back behind Icarus
The first function runs with the decoder in Icarus printed "time reversal" from the Icarus bridge and then stopped with "timestep too small" in the bias block. A decoder output that falls inside an analog step already taken makes the co-simulation model cut that step back, and ngspice then retried from a point earlier than the time Icarus had reached, which Icarus cannot undo. Delaying the decoder's outputs by 8 ns, longer than a 5 ns longest step, removed the reversals at tt, but at slow_hot the run still stopped with "timestep too small" on the first output change after reset. The same stop came with a plain digital source in place of the decoder, for every bridge edge from 0.1 to 0.5 ns and every one of six stop times tried, while the same edges from a piecewise-linear source passed. A 1 ns bridge edge passed too, but it is no flip-flop's edge. The stop came whenever a bridge output changed right after a long analog step. A source that only adds breakpoints a short time ahead of the change cured it.

The bench now writes vmarks, a source that steps at each rising clock edge of the commands and drives only a resistor. The analog solver lands on each of those edges, so the decoder sees the edge at the current analog time, its outputs follow 0.3 ns later while the steps are short, and nothing is cut back. The serial load has no marks and runs with 20 ns steps, because the outputs hold during it. With this the run passed at tt, slow_hot, fast_cold and slow_cold without a bridge error.

The bases are read about 70 ns after the outputs change. In a tt run that read them 62 ns after the change, every base was within 0.14 mV of its value in a run with 300 ns dwells, against the 0.35 V between on and off.

## Model off by a degree with both VGAs in one run
The first model took each VGA's code vector as its interpolator input over its buffer output, from runs of the whole shifter with both VGAs at the same code, and gave each interpolator half one transfer for each of its own signs. Against the transistors it read 1.05 degrees rms of state phase at tt, with a pattern that followed the quadrants, and 0.9 dB more gain in the states with the I sign inverted. Three effects were found by running single states of the whole shifter. The interpolator halves share the output, so each half's signal comes back into the other half's input, 25 to 43 dB down over the corners, and a second active path shows at the port being measured. The VGA's input loads its buffer differently at each code, so the buffer output moves by 0.15 dB and 0.7 degrees between code 0 and full code. The quadrant selects change the load that the interpolator inputs present, by about 0.5 dB. The model now takes the feedback out of every run with two runs of one path alone, refers each code vector to the buffer output at full code, and gives each half a transfer for every sign pair. The difference fell to 0.10 degrees at tt.

## Starting each operating point from the last one
Each analysis of a circuit that holds the extracted VGA pair costs about 1 s at tt and 1.6 s at slow_hot, almost all of it in gmin stepping. Writing the node voltages of one operating point into the deck as .nodeset lines made the next analyses take 9 to 23 s, with or without noopiter, so the model bench starts every operating point from zero and saves runs instead. Measuring each VGA alone over its codes took 64 runs and 159 s of CPU at tt, and both VGAs at one code with the feedback taken out take 33 runs.

## Front-end bench without an operating point at one mismatch sample
For the mismatch estimate of the model, the front-end bench of the third fixed-seed sample at tt found no operating point at its eighth varactor pair: dynamic gmin stepping, true gmin stepping and source stepping all failed, after a singular-matrix warning between the I buffer's gain device and its supply diode that the nominal runs never gave. The front-end bench and the whole shifter draw their mismatch separately, because their devices come in a different order, so the whole shifter's third sample is not this draw. No fix went in. The run fails as it should, and the estimate stands on the seven samples that ran, which its record states.


Once the front-end bench drove its static logic inputs through the driver resistance instead of kit buffers (see the CPU note below), the third sample's front end found its operating point at every varactor pair, and the record made by make model-mismatch at commit 1c20884 stands on all eight samples.
## CPU time of the shifter runs
The CI run of 1b235e8 took 142 core-minutes against the budget of 120, and the twelve shifter runs took most of it. ngspice's own counters (rusage) on the whole shifter at tt showed 1,658 Newton iterations for five analyses, and 3.3 s of the 4.9 s of analysis time in loading the matrix. Two causes were found. First, the operating point at tt needs about 440 iterations of dynamic gmin stepping, where slow_hot and fast_cold need 135 to 245. Fixed gmin stepping in ten decades needs 197 at tt but fails at slow_hot, at fast_cold and at most mismatch samples. Second, the 18 kit buffers that drove the logic inputs hold 72 of the circuit's 146 PSP devices, which are the costliest to load.

The shifter bench now drives each static logic input through 1 kohm from its level, because the bit drivers' gates draw no DC current and the buffer sets the same level. In the side runs this gave the same outputs to five digits and cut the iterations per analysis from 332 to 231 at tt, from 260 to 77 at slow_hot and from 589 to 318 and 274 to 87 at two mismatch samples. The bench also solves the first analysis of each run on both gmin ladders and keeps the fixed one only where it converges to the same output in fewer iterations. A whole shifter run then took 128 s of CPU at tt, 80 s at slow_hot and 163 s at fast_cold on a loaded machine, with the same figures as before, against about 300 s at tt before. The static decks (interp, stability, swing, compression) use the same driver resistance through the harness_static block and printed the same figures. The power deck and the function run keep the kit buffers, the first because it reports the logic supply current and the second because the decoder drives them. Writing the last operating point back as .nodeset lines was also tried (see the note above): ngspice pins every such node on each iteration, and the analyses took 4 to 23 s.

## Compression cascade under the transistor figure
The model's input 1 dB compression first put the compression bench's state (both VGAs at code 31) at -14.55 dBm, 4.2 dB under the -10.39 dBm of the transistor compression bench. The front-end run showed why: the VGA input devices run from a fixed base voltage, so their mean current grows with the swing, and the front end's gain rises by about 4 dB up to +3 dBm before it falls. In the whole chain that expansion offsets part of the back part's compression, and a cascade of compression points cannot hold a gain that rises. The form was kept as it is, so the record is conservative and says so. Composing the two measured gain curves in dB, the front end's at the input level and the back part's at the state's linear output level, would hold the expansion from the same two runs.

## Model parameters read inside the whole shifter
A review of the model before release found that its VGA and interpolator transfers are not taken from stand-alone block benches. The model bench reads them at the block ports inside runs of the whole shifter (both VGAs at one code, and one path alone at each sign pair), and only the front end (hybrid, varactor banks, bias and buffers into the VGA pair) is a block run of its own. The agreement row (0.07 to 0.10 degrees) therefore tests how the measured transfers compose into the calibrated states, which mix unequal I and Q codes and were never run whole before the comparison. It is not yet a model from block benches with their neighbours as loads. The datasheet says so, and the gap stands on the pending list as model_blocks.

## Hybrid following the buffer tank
The common-emitter buffer's base-collector capacitance carried its load tank back to the hybrid port that the varactors tune, so each cut of the buffer coil narrowed the trim span (see the retune above). Each buffer now has a common-base npn13G2 (Nx=6, the gain device's density) on its collector, with its base fed from vdd through 330 ohm and bypassed by 1 pF, and the load coil returns to its own node, fed from vdd through 10 ohm of rppd and decoupled by 2 pF. The diode-drop supply is gone. The gain device sits at vdd less one VBE, 0.71 V at slow_cold and 1.09 V at fast_cold in the buffer block bench. The trim bench (`signoff sim signoff/gibrot.toml trim`, the trim span at 80 GHz in degrees) before and after:

| buffer | coil (pH) | tt | slow_hot | fast_cold | slow_cold |
|---|---|---|---|---|---|
| common-emitter | 33 | 14.2 | 14.1 | 13.3 | 14.9 |
| common-emitter | 26 | 11.0 | 12.2 | 9.1 | 12.4 |
| cascode | 33 | 13.6 | 12.6 | 14.8 | 13.6 |
| cascode | 26 | 13.5 | 12.5 | 14.8 | 13.5 |
| cascode, hybrid retuned | 25 | 13.5 | 12.5 | 14.8 | 13.5 |

The cascode's lower input capacitance moved the hybrid's I to Q phase up by 1.5 degrees at tt (91.8 degrees, 89.0 to 94.4 over the corners). The input coupling cap went from 22 to 19 fF and the isolated port's shunt from 16 to 14.5 fF, which centres the hybrid over the corners (I to Q phase 87.3 to 92.6 degrees and amplitude -0.25 to 0.21 dB, 90.1 degrees and -0.05 dB at tt, hybrid block bench) and puts the mid-code skew at 0.06 degrees at tt.

## Gain lost hot under PTAT bias
PTAT current holds each stage's gm, but base resistance and transit time grow hot, so on the whole shifter with the cascode buffers the mean gain fell from 9.7 dB at slow_cold to 2.9 dB at slow_hot and the noise figure rose from 13.0 to 17.4 dB. The stage currents now follow I27 (a T/T27 - (a - 1)) with the 27 C currents unchanged. Each stage current is a copy of a core diode's current, which is a flat feed from iref less the current of one slope resistor (xslope). That resistor runs from the diode's VBE to a level made of ten times a Widlar current less a flat sink from iref. Its current is zero at 27 C, so xslope sets a alone and does not move the 27 C currents. Only the slope current's denominator follows the sheet resistance, and the Widlar current's log term puts the temperature where it cancels near 0 C, so rppd 10% off moves the -40 C current by about 3%, where twice a PTAT current less a constant from iref would move it by about 30%.

The first version moved 16% between 1.62 and 1.98 V at ss and -40 C. There the stage current is half the feed, so a feed error comes out doubled, and the feed sink's drain followed vdd. An lv nMOS cascode now holds that drain at 0.41 V. The bias block draws 2.46 mA at tt against 2.20 mA, and the supply power at tt is 54.1 mW (power bench).

The steepness was chosen on the whole shifter (schematic bias, extracted vga_pair and interp, buffer coil 33 pH, one shifter run at each corner):

| a | slow_cold mean gain / NF (dB) | slow_hot mean gain / NF (dB) | hot less cold (dB) |
|---|---|---|---|
| 1 (PTAT) | 9.67 / 12.99 | 2.86 / 17.42 | -6.81 |
| 1.5 | 6.35 / 13.20 | 4.00 / 16.51 | -2.36 |
| 1.75 | 4.62 / 14.04 | 4.50 / 16.23 | -0.12 |
| 2 | 2.64 / 15.59 | 5.00 / 16.04 | +2.36 |

a = 2 overshoots, costs slow_cold 7 dB of gain and 2.6 dB of noise figure, and puts the interpolator pair at its peak-fT density hot, so a = 1.75 was taken (xslope 6.25 kohm). The bias bench judges every stage current against the law at the corner's temperature, and ntail against a flat 100 uA:

| corner | law | buffer (mA) | VGA unit (uA) | interpolator device (mA) | ntail (uA) | worst error (%) |
|---|---|---|---|---|---|---|
| tt | 100% | 4.55 | 147.3 | 2.01 | 100.8 | 1.5 |
| slow_hot | 157% | 6.44 | 214.8 | 2.92 | 99.3 | 8.9 |
| fast_cold | 61% | 2.75 | 86.4 | 1.21 | 102.7 | 2.7 |
| slow_cold | 61% | 2.52 | 83.5 | 1.12 | 94.8 | 8.4 |
| ss, -40 C, 1.98 V | 61% | 2.71 | 87.0 | 1.20 | 100.3 | 1.7 |
| ff, 125 C, 1.62 V | 157% | 7.55 | 245.0 | 3.33 | 102.9 | 7.4 |
| res and cap wcs, hbt bcs | 100% | 4.58 | 146.8 | 2.02 | 101.8 | 1.9 |
| res and cap bcs, hbt wcs | 100% | 4.48 | 145.7 | 2.00 | 100.0 | 0.5 |

The PTAT core that this replaces missed its own 10% target at two crossings (12.4% and 11.7%); the law holds at all eight.

The peak-fT density was taken from benches/ft_density.sp (npn13G2 Nx=1, hbt wcs): at 125 C fT peaks at 1.56, 1.61 and 1.82 mA for VCE of 0.77, 0.80 and 1.0 V, and at 27 C near 1.93 to 2.08 mA. At slow_hot the VGA units run at 0.21 mA per Nx (14% of peak), the buffer gain devices at 1.07 mA per Nx (VCE 0.79 V, 69% of peak) and the interpolator pairs at 1.46 mA per Nx (91% of peak). The interpolator is therefore close to its peak-fT density hot, and a steeper law buys it no more gain there.

The buffer replica in the bias block is still diode-connected, at VCE = VBE (0.90 to 0.93 V), while the cascoded gain device sits at vdd less one VBE, 0.72 V at slow_cold and 1.09 V at fast_cold. The replica therefore sits in the middle of the stage's range, and the early effect moves the buffer current by about -2% and +2% at those corners against the VGA's. A replica whose collector follows vdd - VBE needs a level shift that no loop-free form found here gives, so the replica was left as it is and the error is inside the bias bench's figures above.

## Chain centred on the band, buffer and output tanks
With the cascode in place, the buffer coil and the output transformer's primary were swept on the I path alone (code 31, vi = vq = 4) from 60 to 100 GHz at tt, slow_hot and fast_cold in short libngspice sessions on the same netlists. A 26 pH buffer coil put the buffer tank at 75.7, 79.4 and 83.4 GHz, and 25 pH at 77.3, 81.0 and 85.0 GHz, which sits a little high to offset the VGA node below the band and gave the lowest noise figure at slow_hot (15.91 against 15.97 dB for 26 pH and 15.94 for 24 pH on that path). The output primary moves the interpolator's tank (with the 26 pH output lines) from 73 GHz at 70 pH to 79 GHz at 40 pH at tt, for under 0.1 dB of noise figure at any corner. A larger output secondary (260 and 320 pH) added 1 to 2 dB of gain at every corner, fast_cold included, and no noise figure, so it stays at 200 pH and the swing margin is kept. The buffer coil is 25 pH and the output primary 40 pH.

Each stage's peak (GHz), from the wide sweep that the shifter bench makes at its strongest calibrated state, one shifter run at each corner on the extracted core with the bias law at a = 1.75:

| stage, I path (Q path) | tt | slow_hot | fast_cold | slow_cold |
|---|---|---|---|---|
| buffer | 81.0 (80.9) | 76.6 (76.7) | 85.7 (85.6) | 79.1 (79.3) |
| VGA output node | 72.1 (71.6) | 68.7 (69.4) | 74.2 (77.5) | 69.2 (71.4) |
| VGA transformer | 89.5 (85.6) | 76.2 (80.1) | 93.7 (100, edge) | 76.9 (90.7) |
| interpolator | 80.3 (80.3) | 76.5 (76.4) | 83.6 (83.5) | 77.6 (77.5) |
| output transformer | 100, edge | 100, edge | 100, edge | 100, edge |
| chain | 77.1 | 74.6 | 80.5 | 74.9 |

| figure | tt | slow_hot | fast_cold | slow_cold |
|---|---|---|---|---|
| strongest state's gain at 76, 80, 84 GHz (dB) | 17.9, 17.5, 15.5 | 9.3, 7.9, 5.5 | 19.0, 19.9, 19.5 | 9.5, 8.0, 5.3 |
| gain change over the band (dB) | 2.4 | 3.8 | 0.9 | 4.2 |
| mean gain at 80 GHz (dB) | 17.3 | 7.7 | 19.6 | 7.8 |
| noise figure at 80 GHz (dB) | 11.58 | 15.01 | 8.93 | 12.68 |
| band phase rms (deg) | 2.10 | 1.51 | 3.73 | 2.07 |

The VGA output node still sits at 69 to 74 GHz, so the chain peaks below the band at slow_hot and slow_cold. Its tank is moved with the VGA's redraw.

The per-device .noise breakdown of the strongest calibrated state at 80 GHz and slow_hot, as the shifter bench writes it (share of the added output noise power, in %), before the retune (the landed core of f34b505, read with the same breakdown code, its buffer supply diode counted with the buffer's passives) and after it:

| block | before, 17.46 dB | after, 15.01 dB |
|---|---|---|
| VGA signal devices | 30.6 | 21.7 |
| VGA input devices | 8.7 | 7.9 |
| VGA dump devices, feeds, bypass and primary supplies | 1.3 | 1.6 |
| buffer gain devices | 14.4 | 24.7 |
| buffer cascodes | | 6.0 |
| buffer coils, feeds and caps | 2.2 | 5.9 |
| hybrid and varactor banks | 5.0 | 6.1 |
| interpolator pairs | 12.7 | 7.2 |
| interpolator quads | 8.5 | 6.0 |
| interpolator damping | 4.6 | 3.1 |
| coils, transformers and drawn wires | 7.7 | 4.9 |
| mixer transconductor load | 4.4 | 4.9 |

The added noise moved forward: the buffers now hold 37% of it and the interpolator and the load 21%, against 17% and 30% before, because the centred buffer tank and the bias law raise the gain in front of the VGA hot (the strongest state gains 4.5 dB at slow_hot). The next lever is the buffer's own noise (its gain device's base resistance and shot noise) and the VGA's tank, whose move comes with the VGA's redraw.

## Interpolator damping kept at 100 ohm
The swing bench, stepped through 80, 76 and 84 GHz at 1.98 V with -15 dBm, gave the interpolator quad 1.528, 1.523 and 1.516 V at fast_cold, where the first tuning had reached 1.627 V at 76 GHz. The bias law takes about 4.5 dB of gain off fast_cold (mean gain 19.6 dB against 24.2 dB with PTAT bias on the same chain), and the centred output tank no longer lifts 76 GHz over 80 GHz. The damping holds 3.1% of the added noise at slow_hot, worth about 0.13 dB of noise figure, so a weaker damping would buy little noise figure for the 72 mV of margin it would spend, and the 100 ohm stays. The other corners gave 1.437 V (tt, 76 GHz), 1.268 V (slow_hot) and 1.183 V (slow_cold).

## Supply network in the stability bench
The stability bench fed vdd from an ideal source, so a loop that closes through a shared vdd impedance could not show. vdd now comes through 1 nH and 0.1 ohm (a bond wire and lead) into 39 pF of MIM in series with 5.1 ohm of rsil, plus 3.9 pF undamped at the pin, and the 50 mV kick is applied behind that network. The 5.1 ohm sits near the network's characteristic impedance of 4.8 ohm. With only the MIM's own 55 mohm, the network alone (the IP replaced by its DC current as a resistor) rang down to only -33.5 to -47.8 dB in the 0.2 to 10 GHz window, which would have read as a failing IP. Damped, the network alone reaches -80 to -83 dB there and -90 dB or lower above 10 GHz. The pin and the four local supply nodes of the buffer coils and VGA primaries are watched as side nodes. On the retuned chain the worst side node read -68.6 dB at tt and -62.6 dB at fast_cold.

## Coil table
Each coil and transformer winding of the design, with the geometry it implies at about 1 pH per um of turn for a wide TopMetal2 loop. A one-turn loop of 25 pH or more reaches Q = 10 at 80 GHz with margin (about 0.2 ohm of skin-effect loss in a 5 um line against 12.6 ohm of reactance at 25 pH). Stacked windings of similar size reach a coupling of about 0.6 to 0.8.

| winding | inductance | geometry | drawn at Q = 10 |
|---|---|---|---|
| hybrid windings, each | 112 pH, k = 0.67 | one turn each, about 36 um across, stacked on TopMetal2 and TopMetal1 | yes |
| buffer load coil, each | 25 pH | one turn, about 8 um across | yes, the smallest coil of the design |
| VGA transformer primary, each | 10 pH, k = 0.7 to the secondary | needs a turn about 3 um across inside a secondary of 150 pH | no: a 10 pH primary cannot couple at 0.7 into a 150 pH secondary in one footprint; moves with the VGA's redraw |
| VGA transformer secondary, each | 150 pH, centre tap | one turn about 48 um across, or two turns about 20 um across | yes on its own |
| output transformer primary | 40 pH, centre tap | one turn about 13 um across | yes |
| output transformer secondary | 200 pH, centre tap, k = 0.7 | about two turns of the primary's size, stacked | yes |

The drawn lines that end on block ports (12, 34, 40 and 26 pH) are wires, not coils, and stand in the layout notes' RF net table.

## Crossed corners after the retune
`make crossed` ran again on the cascode buffer, the retuned hybrid and the bias law (block benches with vga_pair and interp as schematics, as corners/crossed.toml sets them; the tt column is one run of each block bench, the VGA's with `--schematic`). No block stopped working, and every block target but the VGA's phase spread was met at every crossing.

| figure (block target) | tt | ss, -40 C, 1.98 V | ff, 125 C, 1.62 V | res and cap wcs, hbt bcs | res and cap bcs, hbt wcs |
|---|---|---|---|---|---|
| hybrid.iq_phase_deg (87 to 93) | 90.06 | 92.87 | 86.68, missed | 93.45, missed | 86.59, missed |
| hybrid.iq_amp_db (-0.5 to 0.5) | -0.05 | 0.07 | -0.23 | 0.12 | -0.27 |
| hybrid.s11_worst_db | -18.5 | -19.5 | -17.6 | -19.1 | -18.0 |
| buffer.buffer_vce_v (0.7 to 1.2) | 0.94 | 1.07 | 0.82 | 0.95 | 0.92 |
| buffer.buffer_gain_db | 10.1 | 5.1 | 9.7 | 9.2 | 5.8 |
| vga.phase_spread_deg (2) | 10.6, missed | 17.8, missed | 7.5, missed | 6.5, missed | 18.3, missed |
| vga.nonmonotonic_steps | 0 | 0 | 0 | 0 | 0 |
| interp.sign_error_deg (5) | 2.77 | 1.50 | 0.55 | 0.54 | 1.47 |
| bias.law_error_pct (10) | 1.5 | 1.7 | 7.4 | 1.9 | 0.5 |
| bitdrv.bitdrv_off_drop_v (0.3 to 0.4) | 0.353 | 0.382 | 0.331 | 0.391 | 0.316 |

The hybrid's I to Q phase now leaves its 87 to 93 degree block target at three crossings by up to 0.41 degrees, because it was centred on the project's four corners (87.3 to 92.6 degrees), where the cascode buffer's smaller input capacitance widened the spread. Calibration at 27 C takes out the tt skew, and what is left at a crossing is the change from 27 C, which the band rows judge at the project's corners only. The bias law now holds at every crossing, where the PTAT core missed at two.

## CPU time after the bias law
The clean-clone CI run of 3a00013, the first with the bias law, took 175 core-minutes against the budget of 120, where the landed core had taken 61, while side runs shared the machine. The runs of 3eeec93 and e4a9449, with the same benches on a quiet machine, took 147 and 133. A shifter run at tt alone took 459 s of CPU against about 110 s before, and the twelve shifter runs took about 81 of the 175 minutes. Every operating point of the whole shifter now needs about 310 Newton iterations of dynamic gmin stepping where the PTAT core needed 91, and the fixed gmin ladder no longer converges at all: its last step ends in NaN in the HBT self-heating function. The bias block alone converges in 72 iterations, and removing single parts of the new core, degenerating its diode and copy, or adding nodesets on its nodes moved the count between 200 and 450 without a pattern, so no single part of the core was found to blame.

KLU was tried next. It solved the whole shifter's operating point in about 40% less time an analysis (about 230 iterations), and with .noise switched back to the sparse solver, which ngspice needs for it, a shifter run at tt took 191 s with the same figures to five digits. The clean-clone CI run with KLU (fbe7e47) failed, because KLU found no operating point in the first analysis at slow_hot and slow_cold, in five of the eight mismatch samples, in the stability deck at slow_hot and in the function run's AC at slow_cold, where the sparse solver had found one in every run. Going on with the sparse solver in the same session after such a failure did not help: its dynamic gmin stepping, true gmin stepping and source stepping then failed too at slow_hot, where a fresh session finds the point. KLU was therefore taken out again (the benches are those of 3a00013), and the CPU time stays over its budget, on the pending list. Reloading the circuit into a fresh session after a KLU failure would need the mismatch draw of a sample to survive the reload, which was not checked. Starting the swing bench's first window at 0.6 ns instead of 1.0 ns would have saved about a sixth of its time, but at fast_cold it read the 80 GHz quad VCE 2.3 mV low (1.5259 against 1.5282 V), so the swing keeps its settling time.

## Stage currents spread by the kit's mismatch
The kit draws the area of every npn13G2 instance with 10% sigma whatever its Nx, so a VBE copy between two single instances carries about 14% in current. On the law core of 2065918 the core diode and its copy were single units, the Widlar pair was one Nx=1 against one Nx=8, each replica was one instance and each buffer device one Nx=6 instance. A 300-sample run of the bias bench at tt (`signoff sim signoff/gibrot.toml bias --corner tt --samples 300 --schematic`, the stage total summed from every device's own meter) gave the first column below. The second column is the same run on the present bias block and buffers.

| current, sigma over mean | law core of 2065918 | present core |
|---|---|---|
| buffer I gain devices | 21.0% | 7.8% |
| buffer Q gain devices | 20.7% | 7.9% |
| VGA unit, mean of the 31 | 17.8% | 4.4% |
| interpolator device | 21.3% | 14.3% |
| both buffers | 19.8% | 7.3% |
| both VGA arrays | 17.9% | 4.3% |
| four interpolator devices | 19.7% | 11.4% |
| bias block | 13.4% | 1.9% |
| stage total | 16.6% (mean 29.3 mA) | 4.3% (mean 30.4 mA) |

The present core keeps the law and its loop-free form and changes its parts:

- The Widlar pair is 8 diode units against 32 output units, fed 53 uA, so DeltaVBE is about 100 mV and the 4% area error of the two groups moves the Widlar current by about 1%.
- The core diode and its copy are four units each on 3.9 kohm of emitter degeneration (8 VT at 27 C), which divides their area error by nine.
- The flat sink from the level is gone. With the core degenerated, its top sits at VBE + I Re, and the level and slope resistors were solved again for a = 1.75 with the slope current zero at 27 C (level 5.3 kohm, slope 2.5 kohm).
- Every resistor that sets a ratio of the law is 4 um wide. The kit's rppd has a width error of 0.01 um, 1% of a 1 um resistor, and with 1 um resistors they carried about a third of the core's spread.
- The PMOS feed mirror sits on 0.2 V of degeneration in 4 um rppd. The NMOS sink from iref is unchanged, because its reference device also sets the bit-driver tails.
- The buffer replica is two units and the VGA replica six. The interpolator replica stays one unit, because each costs 1 mA and the typical power must stay at or under 57 mW.
- Each buffer's gain and cascode devices are six separate Nx=1 units (next entry).

Runs of the same bench with the kit's per-instance mismatch switched off on one group at a time, on an intermediate core with 1 um resistors (diagnosis only, 300 samples each), put the core's copy current spread of 2.4% about equally on the resistors, the Widlar units, the core and copy units and the MOS mirrors. The present core's copy current spreads by 2.0%. The floor of the stage total is now the devices that no plain mirror can average: the interpolator's single Nx=2 devices (drawn) and the one interpolator replica.

The law at the eight conditions, from the bias bench (tt, slow_hot, fast_cold and slow_cold from `signoff sim signoff/gibrot.toml bias`, the crossings from `make crossed`):

| condition | law | buffer (mA) | VGA unit (uA) | interpolator device (mA) | ntail (uA) | worst error (%) |
|---|---|---|---|---|---|---|
| tt | 100% | 4.55 | 147.0 | 2.05 | 100.8 | 2.7 |
| slow_hot | 157% | 6.58 | 224.5 | 2.94 | 99.3 | 7.0 |
| fast_cold | 61% | 2.73 | 85.1 | 1.24 | 102.7 | 3.8 |
| slow_cold | 61% | 2.59 | 84.7 | 1.16 | 94.8 | 5.5 |
| ss, -40 C, 1.98 V | 61% | 2.87 | 91.7 | 1.29 | 100.3 | 6.2 |
| ff, 125 C, 1.62 V | 157% | 7.39 | 239.0 | 3.33 | 102.9 | 5.9 |
| res and cap wcs, hbt bcs | 100% | 4.66 | 148.4 | 2.11 | 101.8 | 5.5 |
| res and cap bcs, hbt wcs | 100% | 4.41 | 144.1 | 1.98 | 100.0 | 2.1 |

The ss corners still sit low, because the stage currents rise about 8% from 1.62 to 1.98 V at tt while the core alone rises 1.8%, as on the law core, so the replica sources are set about 1% (buffer and VGA) and 2% (interpolator) over the law at tt. The typical power is 56.7 mW with the replica currents counted (power bench).

Headroom was read from a copy of the bias bench that also prints the node voltages, at the eight conditions. The feed PMOS keeps at least 0.44 V across it (slow_hot, after its 0.2 V of degeneration), the Widlar mirror's output 0.45 V (slow_hot), the replica sources 0.70 V (slow_cold), and the copy's base-collector junction is at most 0.18 V forward (ss at -40 C). A wide, short output mirror diode (122 um by 1 um) keeps the sum node that high: with the first 2 um diode and 0.2 V of degeneration the copy saturated at slow_hot and the stage currents ran about 40% under the law there.

The bias block takes under 0.005% of the added output noise at slow_hot (breakdown of the CI run's shifter bench), because every replica node is decoupled.

Self-heating was first switched off on the low-current units of the core, where it dissipates under 25 uW a unit. That moved the Widlar current by 2% in the whole bias block, where the same pair alone moved by 0.05%, so self-heating stays on for every device.

## Power bench without an operating point at zero supply
With the new core, the power bench's transient found no operating point at t = 0, where every supply is at zero: dynamic and true gmin stepping, source stepping and the transient operating point all failed at tt, fast_cold and slow_cold, with NaN on every node. The bench starts from the zero state instead (`uic`), which is the power-up it means to show, because every source is zero at t = 0. The missing trim tie is still caught: the floating Q trim node reads 59 to 72 mV at the four corners, against the row's 10 mV.

## Buffer devices set the I to Q skew under mismatch
With the new core, five of the eight tt samples of the whole shifter chose a varactor code within one step of an end of its bank, two used both ends (vi = 0, vq = 7), and one of those was left with 3.96 degrees of skew that the banks could not reach. The trim bench at tt over 40 samples (`signoff sim` of the trim bench with the kit's mismatch switched off in one block at a time, diagnosis only, on the schematic VGA) put most of the front end's I to Q skew on the buffers' single Nx=6 gain and cascode devices: 2.8 degrees sigma with them, 1.7 without. Each buffer's gain and cascode devices are now six separate Nx=1 units, which brought the skew to 1.9 degrees sigma over 40 samples and to 2.1 degrees over eight samples on the extracted core, against 4.2. The buffer's gain, input and output impedances moved by under 0.1 dB and 1 ohm, and its current fell 2.4%, which the replica source makes up. The units also cut each buffer's current spread from 11% to 8%.

After that, three of the eight samples still chose a code within one step of an end (none at both ends, none with more than 0.24 degrees of skew left). The varactors were widened by half, with the hybrid windings at 112 pH (from 119) and its coupling caps at 16 and 55 fF (from 19 and 57), which keep the hybrid's I to Q phase at 87.2 to 92.8 degrees and its amplitude within 0.4 dB over the corners. The trim span rose from 12.1 to 16.1 degrees at slow_hot, and its project row was raised from 12 to 15 degrees. The wider banks load the hybrid, so the gain at the buffer base fell by 0.6 dB and the noise figure at slow_hot rose from 15.0 to 15.4 dB.

The codes that the tt samples chose, from the shifter runs of the three landings of this change:

| sample | new core | buffer units | banks widened |
|---|---|---|---|
| nominal | 3, 4 | 3, 4 | 3, 4 |
| 1 | 1, 4 | 3, 4 | 3, 4 |
| 2 | 3, 5 | 2, 4 | 3, 5 |
| 3 | 2, 5 | 6, 0 | 5, 0 |
| 4 | 0, 7 (3.96 deg left) | 0, 6 | 1, 5 |
| 5 | 4, 4 | 2, 4 | 4, 6 |
| 6 | 1, 4 | 5, 3 | 4, 2 |
| 7 | 6, 3 | 2, 5 | 2, 4 |
| 8 | 0, 7 (1.08 deg left) | 0, 6 | 1, 5 |
| within one step of an end | 5 of 8 | 3 of 8 | 4 of 8 |

Each change of the netlist deals the fixed-seed draws out to other devices, so the samples of one column are not those of the next. With the widened banks no sample has more than 0.28 degrees of skew left, but four still sit within one step of an end, because a code difference of four steps or more between the banks always puts one code there. Widening the banks further costs noise figure at slow_hot, where 0.6 dB of margin is left, so the reserve stays on the pending list. The rest of the chain's skew under mismatch comes after the front end: about two degrees sigma at the buffers against about 3.5 in the whole chain, as the chosen codes imply, and the interpolator's single Nx=2 devices there are drawn.

## Operating point of the new core
Newton iterations per operating point of the whole shifter, from a probe that loads it as the shifter bench does and runs ten AC analyses at 80 GHz with different codes (five for the present core), counted by ngspice's `rusage totiter`:

| condition | law core of 2065918 | present core |
|---|---|---|
| tt process, 27 C, 1.8 V (calibration) | 310, dynamic gmin stepping | 163, fixed ladder |
| ss process, 27 C, 1.8 V | 194 | 167, fixed ladder |
| ff process, 27 C, 1.8 V | 345 | 193 |
| slow_hot | 788 | 675 |
| fast_cold | 345 | 254 |
| slow_cold | 314 | 225 |
| tt mismatch samples, 27 C | 219 to 435 | 150 to 232 (two samples, before the buffer units) |

Calibration at 27 C takes about 230 of the 250 analyses of a shifter run. The fixed gmin ladder, which had ended in NaN in the HBT self-heating function since the law core, converges again at tt and ss, and the shifter bench picks it where it gives the same output.

Two other settings were tried on the law core and not kept. `option itl2=30` after the ladder cut the iterations of the twelve shifter runs of a CI run by about 22% and kept every calibration table, but in full shifter runs it moved printed figures in the sixth digit (phase_rms_deg at slow_hot 0.604222 against 0.604224) and in the plain decks it moved the swing bench's largest VCE by 0.15 mV, so the recorded figures would not be the same. It was therefore not taken through a whole CI run: the full shifter runs at tt, slow_hot and fast_cold and the plain decks at tt already showed the change. A 1 Mohm rhigh from iref to ground, which gives the reference node a DC path from the zero start, took 0.75 uA of the reference (the bit-driver tails moved 0.55 to 0.83%) and made the operating point costlier at the ss and ff processes (194 to 314 and 345 to 465 iterations), so the reference stays as it was. The NaN at iref in the first gmin step comes from the HBT self-heating and stays with any resistor there.

## Crossed corners after the bias and trim changes
`make crossed` ran again on the present bias block, the buffers of separate units, the widened banks and the retuned hybrid (block benches with vga_pair and interp as schematics, as corners/crossed.toml sets them). No block stopped working.

| figure (block target) | ss, -40 C, 1.98 V | ff, 125 C, 1.62 V | res and cap wcs, hbt bcs | res and cap bcs, hbt wcs |
|---|---|---|---|---|
| hybrid.iq_phase_deg (87 to 93) | 93.02, missed | 86.49, missed | 93.59, missed | 86.38, missed |
| hybrid.iq_amp_db (-0.5 to 0.5) | 0.23 | -0.25 | 0.29 | -0.30 |
| hybrid.s11_worst_db | -16.0 | -14.9 | -15.7 | -15.2 |
| buffer.buffer_vce_v (0.7 to 1.2) | 1.07 | 0.82 | 0.95 | 0.92 |
| buffer.buffer_gain_db | 5.5 | 9.7 | 9.5 | 5.9 |
| vga.phase_spread_deg (2) | 16.8, missed | 7.6, missed | 6.4, missed | 18.5, missed |
| vga.nonmonotonic_steps | 0 | 0 | 0 | 0 |
| interp.sign_error_deg (5) | 1.46 | 0.56 | 0.55 | 1.49 |
| bias.law_error_pct (10) | 6.2 | 5.9 | 5.5 | 2.1 |
| bitdrv.bitdrv_off_drop_v (0.3 to 0.4) | 0.382 | 0.331 | 0.391 | 0.316 |

The hybrid's I to Q phase leaves its block target at all four crossings, by up to 0.59 degrees, where it left it at three by up to 0.45 before the banks were widened. The hybrid is centred on the project's four corners (87.2 to 92.8 degrees), and the wider banks load its ports more, which widens the spread over the process and temperature crossings. Calibration at 27 C takes out the tt skew, and no binding row is judged at the crossings.

## Tanks and noise after the trim change
Each stage's peak (GHz), from the wide sweep of the shifter bench at its strongest calibrated state, in the `signoff run` of signoff/gibrot.toml on a clean clone of 522d13a (extracted vga_pair and interp):

| stage, I path (Q path) | tt | slow_hot | fast_cold | slow_cold |
|---|---|---|---|---|
| buffer | 80.2 (80.3) | 75.7 (75.9) | 85.2 (85.0) | 78.6 (78.4) |
| VGA output node | 73.2 (71.9) | 68.5 (70.1) | 74.2 (76.5) | 71.2 (72.8) |
| VGA transformer | 90.9 (88.7) | 75.9 (83.6) | 93.4 (95.3) | 90.2 (94.4) |
| interpolator | 80.3 (80.3) | 76.5 (76.3) | 83.6 (83.6) | 77.6 (77.4) |
| output transformer | 100, edge | 100, edge | 100, edge | 100, edge |
| chain | 76.2 | 74.3 | 80.3 | 75.7 |

| figure | tt | slow_hot | fast_cold | slow_cold |
|---|---|---|---|---|
| strongest state's gain at 76, 80, 84 GHz (dB) | 17.8, 16.8, 14.3 | 8.4, 6.9, 4.5 | 18.0, 18.9, 18.4 | 8.2, 7.0, 4.4 |
| mean gain at 80 GHz (dB) | 16.7 | 6.7 | 18.6 | 6.8 |
| noise figure at 80 GHz, highest-gain state (dB) | 11.59 | 15.40 | 9.37 | 13.63 |

The buffer tanks sit 0.5 to 0.8 GHz lower than before, from the units' slightly larger junction capacitance, and the chain peaks 0.3 to 0.8 GHz lower. The per-device .noise breakdown of the strongest state at 80 GHz and slow_hot (state with I code 27, Q code 5), share of the added output noise power in %:

| block | share |
|---|---|
| buffer I gain devices | 23.0 |
| VGA signal devices | 19.8 |
| interpolator pairs | 8.1 |
| VGA input devices | 7.1 |
| interpolator quads | 6.9 |
| buffer I cascode | 6.0 |
| hybrid | 5.8 |
| mixer transconductor load | 5.6 |
| coils, transformers and drawn wires | 5.6 |
| buffer I coil, feeds and caps | 5.2 |
| interpolator damping | 3.5 |
| buffer Q, all parts | 1.3 |
| varactor banks | 0.6 |
| VGA dump devices, primary supplies, feeds and bypass | 1.5 |
| bias and bit drivers | under 0.005 |

The widened banks lower the gain ahead of the buffers by about 0.6 dB, which shows as 0.4 dB more noise figure at slow_hot (15.40 against 15.01 dB). The hybrid and the banks together hold 6.4% of the added noise.

## Inner RF lines outside every figure
The top level models as coils only the drawn lines that end on a block port. The lines inside vga_pair and interp (Layout of the drawn core, RF nets and their inductance) are in no figure, because the extraction holds capacitance only. A run outside CI put them back as coils of their estimates and found the VGA input stub and base trunk in series with the VGA input branch that resonates the buffer tank, which pulled that tank below the band and failed the noise figure row at every corner. The datasheet had said the drawn RF lines were modelled and now names which ones. The circuit fix, shorter stubs and trunks or a buffer tank tuned with them in the top level, is not built and stands on the pending list.

## CPU time on a slower machine
The clean-clone CI runs of 1c476a7, 4a9cc76 and 598f1b1, with the circuits and benches of 95ec7aa, took 160.5, 146.2 and 151.9 core-minutes on a 2.0 GHz Xeon, where 95ec7aa had taken 98.9 on an earlier session's machine. The margin of a third that the budget allows for did not cover this machine. The cost is still the whole shifter's operating points and calibrations (CPU time after the bias law), no cut of rows, samples, corners or tones is allowed, and the CPU time is back on the pending list.
