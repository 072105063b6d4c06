* Gibrot interpolator sign bench

.include cells/shifter.sp
.include benches/harness.sp

* supplies and reference
vsupply vdd 0 {vdd}
vlogic vddd 0 {vddd}
vload vcc 0 {vdd}
ireference vdd iref dc 100u

* 50 ohm port
vsource source 0 dc 0 ac 1
rport port rfin 1m

xbench source port rfin outp outn vdd vddd vcc iref
+ l_ic0 l_ic1 l_ic2 l_ic3 l_ic4 l_qc0 l_qc1 l_qc2 l_qc3 l_qc4 l_ineg l_qneg l_vi0 l_vi1 l_vi2 l_vq0 l_vq1 l_vq2 harness_static
xlogic l_ic0 l_ic1 l_ic2 l_ic3 l_ic4 l_qc0 l_qc1 l_qc2 l_qc3 l_qc4 l_ineg l_qneg l_vi0 l_vi1 l_vi2 l_vq0 l_vq1 l_vq2 logic_levels

.control
* Results live in the constant plot, made before the first analysis, so
* that they outlive each analysis's vectors.
let plain_deg = vector(2)
let errors = vector(2)
let gains = vector(2)

* I half alone, select low then high
compose state values 31 0 0 0 4 4
.include benches/state.ctl
ac lin 1 80e9 80e9
let plain_deg[0] = 180 / pi * ph(v(outp) - v(outn))
let gains[0] = db(mag(v(outp) - v(outn)) / 0.5)
destroy all
compose state values 31 0 1 0 4 4
.include benches/state.ctl
ac lin 1 80e9 80e9
let turn = 180 / pi * ph(v(outp) - v(outn)) - plain_deg[0]
let turn = turn - 360 * floor((turn + 180) / 360)
let errors[0] = 180 - abs(turn)
let error = errors[0]
let gain = gains[0]
echo "sign_error_i_deg = $&error"
echo "gain_i_db = $&gain"
destroy all

* Q half alone, select low then high
compose state values 0 31 0 0 4 4
.include benches/state.ctl
ac lin 1 80e9 80e9
let plain_deg[1] = 180 / pi * ph(v(outp) - v(outn))
let gains[1] = db(mag(v(outp) - v(outn)) / 0.5)
destroy all
compose state values 0 31 0 1 4 4
.include benches/state.ctl
ac lin 1 80e9 80e9
let turn = 180 / pi * ph(v(outp) - v(outn)) - plain_deg[1]
let turn = turn - 360 * floor((turn + 180) / 360)
let errors[1] = 180 - abs(turn)
let error = errors[1]
let gain = gains[1]
echo "sign_error_q_deg = $&error"
echo "gain_q_db = $&gain"
destroy all

let sign_error_deg = vecmax(errors)
echo "sign_error_deg = $&sign_error_deg"
.endc
.end
