* VGA block bench

* select the I code
.param code=31
.param bit0={floor(code/1)-2*floor(code/2)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)}
.param bit3={floor(code/8)-2*floor(code/16)}
.param bit4={floor(code/16)-2*floor(code/32)}

* feed the supply
vsupply vdd 0 {vdd}

* build the bias references, one diode each at its PTAT current
bref_buffer vdd ref_buffer i=0.75m*(temper+273.15)/300.15
xref_buffer ref_buffer ref_buffer 0 0 npn13G2 Nx=1
ebias_buffer vb_buffer 0 ref_buffer 0 1
bref_vga vdd ref_vga i=0.145m*(temper+273.15)/300.15
xref_vga ref_vga ref_vga 0 0 npn13G2 Nx=1
ebias_vga vb_vga 0 ref_vga 0 1
bref_pair vdd ref_pair i=1.0m*(temper+273.15)/300.15
xref_pair ref_pair ref_pair 0 0 npn13G2 Nx=1
ebias_pair centre 0 ref_pair 0 1

* drive the buffer from 50 ohm
vsource source 0 dc 0 ac 1
rsource source in 50
xbuffer in buffer_out vdd vb_buffer 0 buffer
vprobe buffer_out ini 0

* load the buffer with the VGA pair, Q side idle at full code
rq_source inq 0 50
xvga ini inq outi vdd dump_i vdd si0 si1 si2 si3 si4 sq0 sq1 sq2 sq3 sq4 di0 di1 di2 di3 di4 dq0 dq1 dq2 dq3 dq4 vb_vga vdd 0 vga_pair
vsense_dump vdd dump_i 0
vsense_out vdd primary 0

* emulate the bit drivers, 100 uA PTAT from each off base
bsi0 si0 0 i=100u*(1-{bit0})*(temper+273.15)/300.15
bdi0 di0 0 i=100u*{bit0}*(temper+273.15)/300.15
bsi1 si1 0 i=100u*(1-{bit1})*(temper+273.15)/300.15
bdi1 di1 0 i=100u*{bit1}*(temper+273.15)/300.15
bsi2 si2 0 i=100u*(1-{bit2})*(temper+273.15)/300.15
bdi2 di2 0 i=100u*{bit2}*(temper+273.15)/300.15
bsi3 si3 0 i=100u*(1-{bit3})*(temper+273.15)/300.15
bdi3 di3 0 i=100u*{bit3}*(temper+273.15)/300.15
bsi4 si4 0 i=100u*(1-{bit4})*(temper+273.15)/300.15
bdi4 di4 0 i=100u*{bit4}*(temper+273.15)/300.15
bdq0 dq0 0 i=100u*(temper+273.15)/300.15
bdq1 dq1 0 i=100u*(temper+273.15)/300.15
bdq2 dq2 0 i=100u*(temper+273.15)/300.15
bdq3 dq3 0 i=100u*(temper+273.15)/300.15
bdq4 dq4 0 i=100u*(temper+273.15)/300.15

* load outi with the top level's VGA transformer and the interpolator pair
xtransformer outi primary pair_p centre pair_n xfmr_ct2 lp=30p ls=100p k=0.7 kh=0.5
xpair_p collector_p pair_p 0 0 npn13G2 Nx=2
xpair_n collector_n pair_n 0 0 npn13G2 Nx=2
rcollector_p vdd collector_p 100
rcollector_n vdd collector_n 100

.control

* Make the result vectors before the first analysis. They then live in the
* constant plot and survive every reset of the sweep.
let gain = vector(32)
let phase = vector(32)
let dc = vector(3)
let vce = vector(10)
let zin = vector(2)

* measure DC at code 0 for the off leakage
alterparam code=0
reset
op
let dc[0] = i(vsense_out)

* measure DC and VCE at full code
alterparam code=31
reset
op
let dc[1] = i(vsense_out)
let dc[2] = i(vsense_out) + i(vsense_dump)
let vce[0] = v(xvga.cascode_i0)
let vce[1] = v(xvga.cascode_i1)
let vce[2] = v(xvga.cascode_i2)
let vce[3] = v(xvga.cascode_i3)
let vce[4] = v(xvga.cascode_i4)
let vce[5] = v(outi) - v(xvga.cascode_i0)
let vce[6] = v(outi) - v(xvga.cascode_i1)
let vce[7] = v(outi) - v(xvga.cascode_i2)
let vce[8] = v(outi) - v(xvga.cascode_i3)
let vce[9] = v(outi) - v(xvga.cascode_i4)

* sweep the I code at 80 GHz
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  alterparam code=$code
  reset
  ac lin 1 80e9 80e9
  let response = (v(pair_p) - v(pair_n))/v(ini)
  let gain[$code] = mag(response)
  let phase[$code] = 180/pi*cph(response)
  let impedance = v(ini)/i(vprobe)
  let zin[0] = real(impedance)
  let zin[1] = imag(impedance)
  let shown_gain = mag(response)
  let shown_phase = 180/pi*cph(response)
  echo "code $code: gain $&shown_gain, phase $&shown_phase deg"
end

* reduce the sweep to figures
setplot const
let relative = phase - phase[31]
let wrapped = relative - 360*floor((relative + 180)/360)
let spread = vecmax(wrapped[1,31]) - vecmin(wrapped[1,31])
let gain_db = 20*log10(gain[31])
let lsb_ratio = gain[1]/gain[31]
let code0_db = 20*log10(gain[0]/gain[31])
let steps = gain[2,31] - gain[1,30]
let down = 30*mean(steps le 0)
let current = 1000*dc[2]
let leak_share = dc[0]/dc[1]
let vce_max = vecmax(vce)
let zin_re = zin[0]
let zin_im = zin[1]
echo "vga_phase_spread_deg = $&spread"
echo "vga_gain_db_full = $&gain_db"
echo "vga_lsb_ratio = $&lsb_ratio"
echo "vga_nonmonotonic_steps = $&down"
echo "vga_current_ma = $&current"
echo "vga_off_leak_share = $&leak_share"
echo "vga_code0_rel_db = $&code0_db"
echo "vga_vce_max_v = $&vce_max"
echo "vga_zin_re_ohm = $&zin_re"
echo "vga_zin_im_ohm = $&zin_im"
.endc
