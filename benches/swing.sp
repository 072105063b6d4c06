* Gibrot swing bench

.include cells/shifter.sp
.include benches/harness.sp

* supplies and reference
vsupply vdd 0 {vdd}
vlogic vddd 0 {vddd}
vload vcc 0 {vdd}
ireference vdd iref dc 100u

* -15 dBm available at 80 GHz from the 50 ohm port
vsource source 0 dc 0 sin(0 0.11247 80e9)
rport port rfin 1m

xbench source port rfin outp outn vdd vddd vcc iref
+ l_ic0 l_ic1 l_ic2 l_ic3 l_ic4 l_qc0 l_qc1 l_qc2 l_qc3 l_qc4 l_ineg l_qneg l_vi0 l_vi1 l_vi2 l_vq0 l_vq1 l_vq2 harness_static
xlogic l_ic0 l_ic1 l_ic2 l_ic3 l_ic4 l_qc0 l_qc1 l_qc2 l_qc3 l_qc4 l_ineg l_qneg l_vi0 l_vi1 l_vi2 l_vq0 l_vq1 l_vq2 logic_levels

.control
* highest-gain state
compose state values 31 31 0 0 4 4
.include benches/state.ctl
tran 0.5p 1.5n 1.0n

.include benches/swing_vce.sp
.endc
.end
