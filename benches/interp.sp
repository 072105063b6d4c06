Gibrot interpolator testbench

* supplies and reference
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
vcc vcc 0 1.8
iref vdd ref 100u
xbias ref vdd 0 vb_buf vb_vga vb_int ntail bias

* quadrant bit drivers
vsign_i sign_i 0 {vddd}
vsign_q sign_q 0 {vddd}
xbit_i sign_i vddd ntail sia sib 0 bitdrv
xbit_q sign_q vddd ntail sqa sqb 0 bitdrv

* VGA transformer stand-ins
vsource_i gen_i 0 dc 0 ac 1
rsource_i gen_i drive_i 50
xvga_i drive_i 0 ip vb_int in xfmr_ct2 lp=100p ls=100p k=0.7 kh=0.5
vsource_q gen_q 0 dc 0 ac 0
rsource_q gen_q drive_q 50
xvga_q drive_q 0 qp vb_int qn xfmr_ct2 lp=100p ls=100p k=0.7 kh=0.5

* interpolator
xdut ip in qp qn outp outn sia sib sqa sqb vb_int vdd 0 interp

* output transformer into the mixer transconductor, damped as at the top level
xdamp outp outn 0 rppd w=6u l=1.25u
vcore_meter vdd out_ct 0
xout outp out_ct outn mix_p vcm mix_n xfmr_ct lp=200p ls=200p k=0.7 kh=0.5
xmix mix_p mix_n vcm vcc 0 mixer_gm

.control
set num_threads=1
echo "interp: operating point"
op
let interp_current_ma = i(vcore_meter)*1e3
let vce = vector(12)
let vce[0] = v(xdut.i_col_p)
let vce[1] = v(xdut.i_col_n)
let vce[2] = v(xdut.q_col_p)
let vce[3] = v(xdut.q_col_n)
let vce[4] = v(outp) - v(xdut.i_col_p)
let vce[5] = v(outn) - v(xdut.i_col_p)
let vce[6] = v(outn) - v(xdut.i_col_n)
let vce[7] = v(outp) - v(xdut.i_col_n)
let vce[8] = v(outp) - v(xdut.q_col_p)
let vce[9] = v(outn) - v(xdut.q_col_p)
let vce[10] = v(outn) - v(xdut.q_col_n)
let vce[11] = v(outp) - v(xdut.q_col_n)
let interp_vce_max_v = maximum(vce)
echo "interp_current_ma = $&interp_current_ma"
echo "interp_vce_max_v = $&interp_vce_max_v"

echo "interp: I half alone"
ac lin 1 80g 80g
let gain_a = (v(mix_p) - v(mix_n))/(v(ip) - v(in))
let out_i = v(mix_p) - v(mix_n)
let interp_gain_db = db(gain_a)
echo "interp_gain_db = $&interp_gain_db"

* Feed Q in quadrature at the same level
echo "interp: I and Q in quadrature"
alter @vsource_q[acmag] = 1
alter @vsource_q[acphase] = 90
ac lin 1 80g 80g
let interp_iq_sum_phase_deg = ph((v(mix_p) - v(mix_n))/ac1.out_i)*180/pi
echo "interp_iq_sum_phase_deg = $&interp_iq_sum_phase_deg"

* Flip the I sign with Q silent again
echo "interp: I half, sign flipped"
alter @vsource_q[acmag] = 0
alter vsign_i dc = 0
ac lin 1 80g 80g
let gain_b = (v(mix_p) - v(mix_n))/(v(ip) - v(in))
let flip_deg = abs(ph(gain_b/ac1.gain_a))*180/pi
let interp_sign_ok = 0
if abs(flip_deg - 180) lt 5
  let interp_sign_ok = 1
end
echo "interp_sign_ok = $&interp_sign_ok"
echo "interp: flip $&flip_deg deg"
.endc
.end
