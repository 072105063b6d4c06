Design review
=============

The plan was reviewed before any circuit existed, and again from a second reading of the plan and the specification. Each finding below is a failing case that was shown by hand calculation or by simulation, with its severity, the fix that went into the design and the test or run that now covers it. Where a part is not built yet, the rule is written into that part's description and the case stands on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The buffer fed through a resistor drop with PTAT bias. The drop is about 2.15 times larger at slow_hot than at fast_cold, so a resistor sized for fast_cold saturates the buffer at slow_hot and one sized for slow_hot puts 1.6 V across it at fast_cold.
     - blocks vce_max, gain_mean, noise_figure
     - The buffer runs from a local supply one diode-connected npn13G2 below vdd, decoupled by cap_cmim. The diode drop falls as the current rises.
     - swing.vce_max_v at every corner, shifter.gain_mean_db and nf_db at slow_hot, buffer.buffer_vce_v at every corner
   * - R2
     - DC paths at the front end. The hybrid coils tie rfin to the I output and the isolated port to the Q output, so a bias fed through the hybrid drives milliamperes into the port and the termination.
     - blocks every row
     - cap_cmim in series at each buffer input and each VGA input, bases biased through rppd from the bias block. Varactor gates on the control, source and drain on the RF node at 0 V.
     - power bench stage currents (the run fails outside 10% of design), function at every corner
   * - R3
     - Isolated-port termination in rsil (3100 ppm/K) moves I and Q oppositely between 27 C and the hot and cold corners, about 4 degrees and 0.6 dB rms after calibration.
     - degrades phase_rms_band and gain_rms
     - Termination in rppd (170 ppm/K).
     - shifter.phase_rms_band_deg and gain_rms_db at slow_hot and fast_cold, hybrid.iq_phase_deg and iq_amp_db at every corner
   * - R4
     - Stability judged from an 80 GHz burst. A mode away from 80 GHz starts near -70 dB and passes while growing, and a dead chain passes as a ratio of two tiny numbers.
     - stability row passes falsely
     - A broadband kick (a vdd step and a 2 ps edge at rfin), the ring measured high-passed above 10 GHz as late against early envelope, at the highest-gain state and one state a quadrant away. The run fails when the early envelope is under 1 mV.
     - stability.ring_db at every corner, known-answer tests of the ring measure on a decaying, a growing and a dead output
   * - R5
     - The function figure as first written counted steps between 0 and 45 degrees. A correct circuit loaded with a reversed table scores 0, and a decoder that ignores its table scores 16.
     - blocks the function rows, rewards the bug it should catch
     - Steps are counted in the direction that the loaded table implies.
     - known-answer tests with both table orders, a swapped phase sign and a table-ignoring response, function at every corner
   * - R6
     - Code sweeps taken before the varactor pair was chosen pre-compensate a skew that the varactors then remove, leaving 2.1 to 2.8 degrees rms before touch-up.
     - degrades phase_rms_80g margin
     - Varactor sweep first, then the code sweeps at that pair, then selection, confirmation and a one-step touch-up.
     - calibration known-answer test with a synthetic 6 degree skew (under 0.5 degrees rms), shifter.phase_rms_deg at tt and its eight mismatch samples
   * - R7
     - vga_pair and interp hold the base pull-ups to vdd but had no vdd port, so the steering bases float. Pull-ups in the bit drivers too would halve the 0.35 V off drop.
     - blocks every row
     - vdd port on vga_pair and interp, pull-ups and bypass caps beside the bases there, and bit drivers that only sink current.
     - function_typical, power bench stage currents, bitdrv.bitdrv_off_drop_v
   * - R8
     - The CPU budget left out the faults and the drawn blocks and assumed 8 cores.
     - degrades CI margin
     - A budget of about 105 core-minutes written for 2 cores, with faults aimed at short benches and the wall time of each CI run recorded.
     - the wall time in the README's results at every landing
   * - R9
     - VGA slices of different Nx are not phase-identical, because npn13G2 junction and substrate terms do not scale with Nx.
     - minor for calibration, wrong for a binary-weight model
     - Identical Nx=1 unit slices drawn as separate instances, and calibration that uses the measured vector of every code.
     - vga.phase_spread_deg, model.phase_diff_rms_deg at tt, slow_hot and fast_cold
   * - C1
     - The serial table's field order was open. A calibration that packs vi before vq and a decoder that unpacks vq before vi swap a part's varactor codes, and a function bench at mid code cannot see it. With 16 degrees of trim over 14 steps, a part calibrated to vi=6, vq=1 would run about 4 degrees rms off.
     - would block phase_rms_80g once the decoder exists
     - The stream order is fixed in the table packer: row 0 first, each row i_neg, q_neg, i_code and q_code most significant bit first, then vi and vq. The decoder and its reference model must unpack this order, and its bench must load a table from this packer with unequal vi and vq and check all 18 outputs.
     - packer known-answer tests with vi=6, vq=1 and their exchange; decoder.failures (case C1 loads vi=6, vq=1 and checks all 18 outputs for every command), and the planted decoder fault that unpacks vq before vi; the function run loads a packed table with vi=6, vq=1 through sdi
   * - C2
     - The I varactor bank had a DC level only through the source at rfin. Behind an LNA's blocking capacitor the I bank's source and drain float, so its capacitance follows history and temperature while the Q bank's does not.
     - degrades phase_rms_band over temperature
     - outi is tied to gnd inside the hybrid through several kohm of rppd.
     - function bench driven through a 10 pF blocking capacitor at every corner, power.trim_i_dc_mv and trim_q_dc_mv
   * - C3
     - The stability figure used only the differential output above 10 GHz, so a common-mode oscillation of the interpolator, or a bias-line mode below 10 GHz, passed.
     - stability row passes falsely
     - The same ring-down limit is applied to the common mode of the output and the interpolator, the interpolator's own output, the VGA outputs and the four bias nodes, and a second run takes 0.2 to 10 GHz over a 20 ns window.
     - stability.ring_side_db and ring_low_db inside stability.ring_db at every corner
   * - D1
     - The gain of the whole chain spans about 20 dB between slow_hot and fast_cold. Tuned for noise at slow_hot, the interpolator quad reached 2.08 V collector-emitter at -15 dBm and 1.98 V at fast_cold, because its pseudo-differential pair has no degeneration.
     - blocked vce_max
     - A differential rppd across the quad collectors, inside the interpolator (100 ohm since the core was drawn).
     - swing.vce_max_v and swing.vce_interp_v at every corner
   * - D2
     - The shifter bench runs 12 times in one sign-off, at the four corners and for the eight mismatch samples at tt. At 1.1 s an analysis and about 320 analyses a run, that alone was about 70 core-minutes.
     - would break the CI budget
     - The shifter session skips Newton's first attempt from the zero start (noopiter), which never converged here, and goes straight to gmin stepping: 0.3 s an analysis for the same solution.
     - the CI wall time in the README's results

Review of the first landing
---------------------------

The first landing was read again before the core was drawn. Each finding below was confirmed on the project's files or by a run.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - The VGA, buffer and hybrid block benches biased their blocks from behavioural sources and emulated the bit drivers with current sources, so an ideal source stood in for two of the IP's blocks. The stand-in bias ran each VGA unit at about 139 uA against the 147 uA that the bias block gives.
     - block figures describe another circuit
     - The three benches take their bias from the bias cell and drive every steering base through a bitdrv cell.
     - the vga, buffer and hybrid benches at every corner, and the VGA pair's own configuration
   * - E2
     - The README called the VGA's phase nearly flat over its codes while the block bench read 4.8 to 17.2 degrees.
     - misleads a user and the model
     - The vga bench fits every code's 80 GHz vector with an on-unit vector, an off-unit leak and a tank factor 1/(1 + j k code). At tt the tank term carries about 8 of the 10.5 degrees and the fit leaves 0.5 degrees, against 4.0 degrees for the form without the tank factor. The README now says what was measured.
     - vga.fit_residual_deg and vga.fit_residual_plain_deg beside vga.phase_spread_deg at every corner, known-answer tests of the fit
   * - E3
     - Noise figure (15.1 dB at slow_hot against 16) and the largest VCE (1.54 V at fast_cold against 1.6) had little margin left for extraction. Both follow from the chain's gain spanning 12.8 dB over the corners.
     - may block noise_figure or vce_max on the extracted core
     - Both rows are rerun on the extracted core, and the README prints the schematic and extracted figures side by side. On the extracted core the quad's swing reached 1.72 V once the drawn output lines were modelled, and the damping moved into the interpolator, across the quad collectors, where 100 ohm gives 1.54 V. The noise figure missed at slow_hot (16.75 dB and more), and the attempts listed in the design notes, more bias current, more VGA or buffer current and other transformer ratios, did not bring it under 16 dB. It stays on the pending list with its figure.
     - shifter.nf_db and swing.vce_max_v on the extracted core at every corner
   * - E4
     - The review table said that the shifter bench ran 36 times in one sign-off. It runs 12 times.
     - wrong record
     - D2 corrected.
     - this table
   * - E5
     - The VGA pair held 74 pF of bypass in 124 MIM caps (50,700 um2). Four elements would need about 241,000 um2 of MIM against the kit's recommended 174,800 um2 for a whole chip (MIM.gR).
     - blocks the four-element array
     - The bypass is stacked over each unit at 137 fF a base, so the pair needs about 11,200 um2 and four elements about 83,000 um2.
     - the drawn vga_pair's area, the floor plan in the layout notes
   * - E6
     - The README's two commands assumed the Python packages were installed, but a fresh machine has numpy alone.
     - a new user's first command fails
     - make typical and make test install the pinned packages first.
     - .ci/run, which calls make test on a clean clone

Review of the floor plan
------------------------

The floor plan of the drawn core was read before drawing by a reviewer who had only the specification, the plan and the floor plan, with the netlists and the kit for facts. The reviewer simulated the VGA with each bypass and wire case on a bench of its own.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - Two 9.5 um caps do not fit over a unit of three devices side by side (20.1 by 7.1 um), because each cap needs a 10.9 by 11.4 um site with its Metal5 enclosure, and Via4 must stay 0.81 um clear of the MIM. Smaller caps that fit (70 fF) raise the phase spread from 17.5 to 27 degrees and cost 0.8 dB of gain.
     - degrades margins
     - A unit is a column of its three devices under its two caps, on a 10.9 by 22.8 um site, and each base reaches its cap through a Metal5 tab beside it.
     - DRC of the drawn vga_pair, vga.phase_spread_deg on the extracted block
   * - G2
     - The outi wire across a wide array was to be taken out of the 30 pH primary by subtraction. With the array laid out with units side by side, about 31 pH of wire leaves no primary at all, and with 17 pH the retuned tank loses about 3.3 dB.
     - blocks gain_mean with the wide array
     - Units stacked as columns, outi collected by wide row lines into a TopMetal2 spine along the array's outer edge and fed at its middle, and the wire modelled as a coil between the block and the primary at the top level, where the primary is retuned around it.
     - the RF net table in the layout notes, shifter.gain_mean_db on the extracted core
   * - G3
     - One 380 fF quad-base cap over one end of the quad row reaches the far device through about 25 pH, which resonates with it at 52 GHz and is inductive at 80 GHz in the base of a conducting common-base device.
     - degrades stability and quadrant balance
     - Two 190 fF caps on each quad base, one over each of its devices.
     - interp.sign_error_deg on the extracted block, stability.ring_db
   * - G4
     - Capacitance-only extraction sees no wire inductance, so the extracted rows would pass with no spine, stub or return inductance at all.
     - rows could pass falsely
     - Every RF net is tabulated with its drawn length and inductance, and the lines that end on a block port (outi, outq, the dump lines, the interpolator's inputs and outputs) carry their wire's inductance as a coil at the top level. The stubs inside the blocks stay unmodelled and are listed with their estimates.
     - the RF net table in the layout notes
   * - G5
     - The floor plan's settling time of the steering bases counted 31 units on one base and one time constant. The largest base (slice 4) holds 16 units, about 2.35 pF on 3.5 kohm, which settles to 1% in about 38 ns.
     - minor, sets the function bench's dwell once the decoder drives it
     - Corrected in the floor plan. The function run dwells 60 ns per command and reads the bases about 70 ns after the outputs change.
     - the layout notes, function.base_mismatches at every corner

Review of the extracted core and of the plan to centre the chain
-----------------------------------------------------------------

The first extracted core was measured by side runs (stage transfers from 60 to 100 GHz at three corners, a per-device noise breakdown at slow_hot, the swing bench at 76, 80 and 84 GHz and a cascode probe on the front end), and its netlists, layout scripts and RTL were read as at a design review (G1 to G9). The plan to centre the chain was then read by one reviewer who had only the specification, the plan and the landed files (H1 to H5). The case names of this section are its own and do not refer to the floor-plan review above. Cases whose part comes later say so, and each stands on the pending list under a key of the project's own.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - The I path peaked at 68 GHz at slow_hot, 71 at tt and 74 at fast_cold (buffer tank 66 to 72 GHz, VGA node 68 to 74 GHz), so the chain sat 5.8 to 6.8 dB under its peak at 80 GHz, the gain fell 6.2 to 7.3 dB across the band, and the noise figure at slow_hot was 17.46 dB against 16.
     - blocks noise_figure
     - Built for the buffer and the output tank: the cascode buffer's 25 pH coil puts its tank at 77 to 86 GHz over the corners and the 40 pH output primary puts the interpolator's tank at 77 to 84 GHz. The VGA node stays at 69 to 74 GHz until the VGA is split and redrawn (H1), which is pending.
     - shifter.nf_db at every corner, the stage peaks and band gains that the shifter bench prints
   * - G2
     - The swing bench drove 80 GHz only. At 76 GHz, fast_cold and 1.98 V the -15 dBm tone took the interpolator quad to 1.627 V.
     - blocks vce_max inside the band
     - Built: the swing bench steps its tone through 80, 76 and 84 GHz in one transient and takes the worst window.
     - swing.vce_max_v at every corner, the deck tests of the tone plan and its windows
   * - G3
     - The common-emitter buffer's base-collector path made the hybrid follow the buffer tank: the trim span fell from 14.2 and 13.3 to 11.0 and 9.1 degrees (tt, fast_cold) when the coil went from 33 to 26 pH.
     - blocks the retune
     - Built: a common-base device on each buffer collector, its base at vdd through 330 ohm and 1 pF, and the hybrid retuned for the new load.
     - trim.trim_span_deg at every corner, the trim bench at two coils in the design notes
   * - G4
     - PTAT holds gm, not the 80 GHz gain: the mean gain fell 5.7 dB from slow_cold to slow_hot.
     - degrades noise_figure, forces the damping
     - Built: stage currents on I27 (a T/T27 - (a - 1)) with a = 1.75 and the 27 C currents unchanged.
     - shifter.gain_mean_db at slow_cold and slow_hot, bias.law_error_pct at every corner and crossing
   * - G5
     - The interpolator's base lines couple unequally to outp and outn (each negative base on Metal5 stacked over its positive base on Metal4 under the output lines, the a-side quads at the row ends with no dummies), so a quadrant toggle moves the input capacitance.
     - blocks the sign row once the VGA tank is lifted
     - Not built yet: symmetric base lines at one height, a grounded shield and end dummies come with the interpolator's redraw.
     - interp.sign_error_deg at every corner; pending
   * - G6
     - The VGA arrays have no dummy ring, and slice 3 and half of slice 4 sit on the edge rows while slices 0 to 2 sit inside.
     - degrades mismatch and band rows
     - Not built yet: a dummy ring comes with the VGA's redraw.
     - vga_pair LVS and its monotonic row, phase_rms_80g_mismatch; pending
   * - G7
     - The coil models keep Q = 10 at every temperature, while copper loss rises about 40% from 27 to 125 C.
     - the noise-figure margin is optimistic
     - Not built yet: the rows keep Q = 10 as the specification sets it, and a recorded run with the coil loss following copper's temperature coefficient is to come.
     - a make target with its results in the design notes; pending
   * - G8
     - make typical prints nothing for about five minutes while the shifter calibrates.
     - a new user cannot tell a run from a hang
     - Not built yet: the bench is to print its progress.
     - a run on a fresh clone; pending
   * - G9
     - The decoder's reset is released asynchronously to the 198 table flops and the output flops, so a release near a clk edge can leave the table part shifted.
     - rare wrong state after power-up
     - Not built yet: a two-flop release synchroniser with the assertion kept asynchronous.
     - decoder.reset_unknowns with a release near the edge, the flow's slack; pending
   * - H1
     - The VGA output node holds about 228 fF, so a 20 pH primary puts it at 59 GHz and shorter lines alone cannot reach 80 GHz.
     - blocks the VGA centring
     - Not built yet: each VGA split into two half-arrays with their own buses and primaries, and coils that can be drawn.
     - the stage peaks at every corner, the coil table; pending
   * - H2
     - A fast_cold gain ceiling of 24 dB gives about 1.59 V at 80 GHz and 1.62 V at the band edge, and steepening the old bias core leaves about 14% of the 27 C current at fast_cold with rppd 10% low.
     - blocks vce_max, bias law unsafe at corners
     - Built: the bias law holds within 10% at the four corners and the four crossings, the fast_cold mean gain is about 20 dB, and the 100 ohm damping was kept after a .noise breakdown put it at 3.8% of the added noise at slow_hot.
     - swing.vce_max_v, bias.law_error_pct at every corner
   * - H3
     - The plan's noise budget, rebuilt from the probe's own breakdown, left about 1.2 dB before the damping and the hotter buffer current were counted.
     - thin noise-figure margin
     - Built: the shifter bench writes a per-device breakdown by block for its strongest state at every corner, and the design notes hold it at slow_hot before and after the retune.
     - shifter.nf_db at every corner, breakdown.txt of each shifter run
   * - H4
     - Without the diode-drop supply the single-ended buffer and VGA tanks return their current through vdd, and every bench fed vdd from an ideal source.
     - possible oscillation, invisible to the benches
     - Built: each buffer coil and each VGA primary returns to its own node, 10 ohm from vdd and 2 pF to ground, and the stability bench feeds vdd through 1 nH into damped on-chip decoupling and watches the pin and the four local nodes.
     - stability.ring_db, ring_side_db and ring_low_db at every corner
   * - H5
     - Two more swing tones and a stage bench push the CI's CPU time further over its budget.
     - CI risk on a 2-core machine
     - Built: one stepped transient for the swing and two wide sweeps inside the shifter bench, no new bench. The budget is still missed, because the bias law made every operating point of the whole shifter about four times as costly, and the CPU time is on the pending list.
     - the CPU time of the CI run recorded in the README

Review of the cascode chain and the bias law
--------------------------------------------

The landed chain with cascode buffers and the bias law was measured by runs beside CI: its calibrated tables rerun at four corners, the swing at 81, 82 and 83 GHz, a 300-sample mismatch run of the bias bench on this core and on the PTAT core before it, and a probe of the cost of the whole shifter's operating point (J1 to J4). The plan's answer to J1 was then read by one reviewer who had only the specification, the plan and the landed files (K1 to K5). The design notes hold the runs named in the last column.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - J1
     - Under the kit's mismatch (10% area sigma on every npn13G2 instance, whatever its Nx) the stage total spread by 16.6% at tt over 300 bias-bench samples, and 79 of them would draw more than 60 mW. The eight tt samples of the whole shifter spread the mean gain from 13.2 to 18.8 dB. The I and Q VGA currents moved together, so the core and the replicas carried the error.
     - degrades power and gain over a population
     - Built: the Widlar pair from 8 and 32 separate units, the core diode and its copy from four units each on 8 VT of degeneration, 4 um wide resistors for every ratio of the law, degenerated PMOS feeds, two buffer replica units and six VGA replica units, and each buffer's gain and cascode devices as six separate units. The stage total now spreads by 4.3% over 300 samples.
     - the project row bias_stage_spread (100 samples at tt, sigma over mean at most 0.06), the mean gains of the eight tt samples in the README
   * - J2
     - Every operating point of the whole shifter took about 310 Newton iterations at tt and 785 at slow_hot, and CI took 99 to 133 core-minutes.
     - CI risk on a 2-core machine
     - Built: the new core converges on the fixed gmin ladder at 27 C again, and the iterations per operating point fell at every corner (design notes). itl2=30 changed printed figures in the sixth digit and a DC path at iref cost 0.75% of the reference, so neither was kept.
     - the CPU time of the CI run in the README, the iteration table in the design notes
   * - J3
     - The noise figure differs by state, and the row judges the highest-gain state only (15.25 against 15.01 dB at slow_hot on the landed chain).
     - a user reads the best state's figure as the part's
     - Built: make state-noise writes every state's noise figure at 80 GHz at each corner to the state noise record, and the datasheet gives the worst state's beside the row's.
     - the state noise record
   * - J4
     - The trim span had 0.24 degrees over its 12 degree row at slow_hot, and mismatch moves the I to Q skew that the trim must take up.
     - a part may run out of trim
     - Built: with the new core, five of the eight tt samples chose a varactor code within one step of an end and two sat at both ends. Building each buffer's devices from units cut the front end's skew from 4.2 to 2.1 degrees sigma over eight samples, and three samples still sat within one step of an end, so the banks were widened by half with the hybrid retuned, and the trim span row was raised to 15 degrees. Four of the eight samples still choose a code within one step of an end, none with more than 0.28 degrees of skew left, so the reserve stays pending (trim_reserve).
     - trim.trim_span_deg at every corner, the samples' codes in the design notes
   * - K1
     - Replicas of seven units each at their stage's density would add 11.3 mA, about 74 mW at tt.
     - blocks the power row
     - Built: two buffer replica units, six VGA units and one interpolator unit, with the typical power at 56.7 mW.
     - power.supply_mw at tt
   * - K2
     - Emitter degeneration cannot take out the Widlar pair's error, whose DeltaVBE passes through the same resistors.
     - blocks the spread row
     - Built: 8 diode units against 32 output units at about 100 mV of DeltaVBE, about 1% of the Widlar current.
     - the spread row
   * - K3
     - The bias bench's stage total was 2 i_buf + 62 i_vga + 4 i_int + i_bias, so under mismatch one buffer counted twice and one interpolator device four times.
     - the spread row would judge the wrong figure
     - Built: the stage total sums both buffers' supplies, both VGA arrays, the four interpolator devices and the bias block, each from its own meter.
     - the bias bench, the spread row
   * - K4
     - One core draw feeds all 28 mA, so it adds linearly to the total, not in quadrature with the stage kinds.
     - wrong target
     - Built: the core's copy current spreads by 2.0% over 300 samples, and the row sits at 0.06.
     - the spread row
   * - K5
     - Degenerating the core diode raises its top by I Re, so with the level unchanged every 27 C current falls by about 23%, and a falls to about 1.35.
     - blocks the law row
     - Built: the flat sink from the level is gone, and the level and slope resistors were solved for a = 1.75 with the slope current zero at 27 C. The law holds within 7.0% at the four corners and 5.2% at the four crossings.
     - bias.law_error_pct at every corner and crossing (make crossed)
   * - L1
     - Only lines ending on a block port are modelled. With the inner lines back, the noise row fails everywhere.
     - misleads a reader
     - Not built. The datasheet says so, and inner_rf_lines is pending.
     - no bench
