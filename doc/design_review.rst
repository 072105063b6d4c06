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
     - vga.vga_phase_spread_deg, model_agreement when the model exists
   * - C1
     - The serial table's field order was open. A calibration that packs vi before vq and a decoder that unpacks vq before vi swap a part's varactor codes, and a function bench at mid code cannot see it. With 16 degrees of trim over 14 steps, a part calibrated to vi=6, vq=1 would run about 4 degrees rms off.
     - would block phase_rms_80g once the decoder exists
     - The stream order is fixed in the table packer: row 0 first, each row i_neg, q_neg, i_code and q_code most significant bit first, then vi and vq. The decoder and its reference model must unpack this order, and its bench must load a table from this packer with unequal vi and vq and check all 18 outputs.
     - packer known-answer tests with vi=6, vq=1 and their exchange; the decoder bench when the decoder exists (pending)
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
     - A 66 ohm differential rppd across the output transformer primary.
     - swing.vce_max_v and swing.vce_interp_v at every corner
   * - D2
     - The shifter bench runs 12 times in one sign-off, at the four corners and for the eight mismatch samples at tt. At 1.1 s an analysis and about 320 analyses a run, that alone was about 70 core-minutes.
     - would break the CI budget
     - The shifter session skips Newton's first attempt from the zero start (noopiter), which never converged here, and goes straight to gmin stepping: 0.3 s an analysis for the same solution.
     - the CI wall time in the README's results
