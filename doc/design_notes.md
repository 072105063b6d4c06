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
A vector made in one analysis is gone after `destroy all` or `reset`, so the logic level is kept in a shell variable. `$&vector[index]` does not expand in `echo`, so each value is copied to a scalar first. `<` and `>` redirect output in a control block, so comparisons use `lt` and `gt`.

## Noise figure over the limit at slow_hot
With the VGA transformers at their first values (100 pH primary, 150 pH secondary), the noise figure of the highest-gain calibrated state was 19.6 dB at slow_hot against the specification's 16 dB. A per-device breakdown of the .noise run showed the interpolator pair devices at 62% of the output noise: the gain ahead of them was too low once the HBTs slowed down hot. The VGA transformers were retuned to a 30 pH primary and a 100 pH secondary, which moves their resonance onto 80 GHz with the VGA output capacitance and steps the voltage up into the interpolator. The figure fell to 16.1 dB. The buffers then held 42% of the noise, so their gain device went from Nx=4 at 3 mA to Nx=6 at 4.5 mA at the same current density, with its diode supply and the bias block's replica resistor scaled to match. That took about 0.9 dB more off at the (31, 0) state.

## Interpolator swing over the breakdown limit at fast_cold
After the retune, gain at fast_cold was 44 dB, and at -15 dBm input the interpolator quad reached 2.08 V collector-emitter at vdd 1.98 V. The pair has no degeneration, so its current is not bounded by its bias and the output tank's high impedance sets the swing. A differential rppd across the output transformer primary lowers that impedance. 200 ohm brought the peak to 1.77 V, which was still over the 1.6 V limit. 100 ohm gave 1.65 V. 66 ohm (rppd, 6 um by 1.25 um) gives 1.53 V at fast_cold, at a cost of 15 to 22 dB of gain depending on the corner, which the chain had to spare, and 0.3 dB of noise figure. A 10 ohm emitter degeneration in the interpolator pair with 100 ohm of damping reached 1.59 V, with less margin and a bias change, so it was not kept.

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
