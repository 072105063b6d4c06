* Gibrot compression bench

.include cells/shifter.sp
.include benches/harness.sp

* supplies and reference
vsupply vdd 0 {vdd}
vlogic vddd 0 {vddd}
vload vcc 0 {vdd}
ireference vdd iref dc 100u

* 80 GHz from the 50 ohm port, from -30 dBm up by 3 dB every 0.2 ns
.func emf(dbm) {sqrt(8 * 50 * 1m * 10^(dbm / 10))}
bsource source 0 v = pwl(time, 0, 0,
+ 0.001n, {emf(-30)}, 0.2n, {emf(-30)},
+ 0.201n, {emf(-27)}, 0.4n, {emf(-27)},
+ 0.401n, {emf(-24)}, 0.6n, {emf(-24)},
+ 0.601n, {emf(-21)}, 0.8n, {emf(-21)},
+ 0.801n, {emf(-18)}, 1n, {emf(-18)},
+ 1.001n, {emf(-15)}, 1.2n, {emf(-15)},
+ 1.201n, {emf(-12)}, 1.4n, {emf(-12)},
+ 1.401n, {emf(-9)}, 1.6n, {emf(-9)},
+ 1.601n, {emf(-6)}, 1.8n, {emf(-6)},
+ 1.801n, {emf(-3)}, 2n, {emf(-3)}
+ ) * sin(2 * pi * 80e9 * time)
rport port rfin 1m

xbench source port rfin outp outn vdd vddd vcc iref
+ l_ic0 l_ic1 l_ic2 l_ic3 l_ic4 l_qc0 l_qc1 l_qc2 l_qc3 l_qc4 l_ineg l_qneg l_vi0 l_vi1 l_vi2 l_vq0 l_vq1 l_vq2 harness_static
xlogic l_ic0 l_ic1 l_ic2 l_ic3 l_ic4 l_qc0 l_qc1 l_qc2 l_qc3 l_qc4 l_ineg l_qneg l_vi0 l_vi1 l_vi2 l_vq0 l_vq1 l_vq2 logic_levels

.control
* highest-gain state
compose state values 31 31 0 0 4 4
.include benches/state.ctl
tran 0.5p 2n 0 0.5p
wrdata compression.txt v(outp) v(outn)
echo "compression_steps = 10"
.endc
.end
