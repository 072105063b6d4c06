* Gibrot swing bench

.include cells/shifter.sp
.include benches/harness.sp

* supplies and reference
vsupply vdd 0 {vdd}
vlogic vddd 0 {vddd}
vload vcc 0 {vdd}
ireference vdd iref dc 100u

* -15 dBm available from the 50 ohm port, at 80, 76 and 84 GHz in turn
* The phase runs on through each change of tone, so the source never steps.
bsource source 0 v = 0.11247 * sin(2 * pi * (80e9 * min(time, 1.2e-9) +
+ 76e9 * max(min(time, 1.8e-9) - 1.2e-9, 0) + 84e9 * max(time - 1.8e-9, 0)))
rport port rfin 1m

xbench source port rfin outp outn vdd vddd vcc iref
+ l_ic0 l_ic1 l_ic2 l_ic3 l_ic4 l_qc0 l_qc1 l_qc2 l_qc3 l_qc4 l_ineg l_qneg l_vi0 l_vi1 l_vi2 l_vq0 l_vq1 l_vq2 harness_static
xlogic l_ic0 l_ic1 l_ic2 l_ic3 l_ic4 l_qc0 l_qc1 l_qc2 l_qc3 l_qc4 l_ineg l_qneg l_vi0 l_vi1 l_vi2 l_vq0 l_vq1 l_vq2 logic_levels

.control
* highest-gain state
compose state values 31 31 0 0 4 4
.include benches/state.ctl

* three tones, then the largest VCE in each window
.include benches/swing_vce.sp
.endc
.end
