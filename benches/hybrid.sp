* Hybrid bench

* supplies
vsupply vdd 0 {vdd}
vlogic vddd 0 {vddd}

* buffer and VGA bias, one diode each at its PTAT current
bref_buffer vdd ref_buffer i=0.75m*(temper+273.15)/300.15
xref_buffer ref_buffer ref_buffer 0 0 npn13G2 Nx=1
ebias_buffer vb_buffer 0 ref_buffer 0 1
bref_vga vdd ref_vga i=0.145m*(temper+273.15)/300.15
xref_vga ref_vga ref_vga 0 0 npn13G2 Nx=1
ebias_vga vb_vga 0 ref_vga 0 1

* 50 ohm source
vsource source 0 dc 0 ac 1
rsource source rfin 50

* hybrid with a trim bank on each output
xhybrid rfin hyb_i hyb_q 0 hybrid
xtrim_i hyb_i ti0 ti1 ti2 0 varbank
xtrim_q hyb_q tq0 tq1 tq2 0 varbank

* trim bits, both banks at mid code 4
vti0 ti0 0 0
vti1 ti1 0 0
vti2 ti2 0 {vddd}
vtq0 tq0 0 0
vtq1 tq1 0 0
vtq2 tq2 0 {vddd}

* buffers into one VGA pair at full code
xbuf_i hyb_i buf_i vdd vb_buffer 0 buffer
xbuf_q hyb_q buf_q vdd vb_buffer 0 buffer
xvga buf_i buf_q vga_i vga_q vdd vdd si0 si1 si2 si3 si4 sq0 sq1 sq2 sq3 sq4
+ di0 di1 di2 di3 di4 dq0 dq1 dq2 dq3 dq4 vb_vga vdd 0 vga_pair
bdi0 di0 0 i=100u*(temper+273.15)/300.15
bdi1 di1 0 i=100u*(temper+273.15)/300.15
bdi2 di2 0 i=100u*(temper+273.15)/300.15
bdi3 di3 0 i=100u*(temper+273.15)/300.15
bdi4 di4 0 i=100u*(temper+273.15)/300.15
bdq0 dq0 0 i=100u*(temper+273.15)/300.15
bdq1 dq1 0 i=100u*(temper+273.15)/300.15
bdq2 dq2 0 i=100u*(temper+273.15)/300.15
bdq3 dq3 0 i=100u*(temper+273.15)/300.15
bdq4 dq4 0 i=100u*(temper+273.15)/300.15
xload_i vdd vga_i coil l=100p
xload_q vdd vga_q coil l=100p

.control
set num_threads=1

* read the logic level for the trim bits
op
let logic_level = v(vddd)
set high = "$&logic_level"
echo "hybrid bench: operating point done, logic high $high V"

* measure at 80 GHz, both banks at mid code
ac lin 1 80e9 80e9
let ratio = v(xbuf_i.base)/v(xbuf_q.base)
let iq_phase = 180/pi*ph(ratio)
let iq_amp = 20*log10(mag(ratio))
let gain_i = 20*log10(mag(v(xbuf_i.base))/0.5)
let gain_q = 20*log10(mag(v(xbuf_q.base))/0.5)
set phase_mid = "$&iq_phase"
echo "iq_phase_deg = $&iq_phase"
echo "iq_amp_db = $&iq_amp"
echo "gain_i_db = $&gain_i"
echo "gain_q_db = $&gain_q"

* sweep the band at mid code
ac lin 17 76e9 84e9
let s11 = 20*log10(mag(2*v(rfin)-1))
let s11_max = vecmax(s11)
set s11_mid = "$&s11_max"
echo "hybrid bench: mid code s11 worst $s11_mid dB"

* I bank at 7, Q bank at 0
alter vti0 dc = $high
alter vti1 dc = $high
alter vtq2 dc = 0
ac lin 1 80e9 80e9
let trim = 180/pi*ph(v(xbuf_i.base)/v(xbuf_q.base)) - $phase_mid
echo "trim_pos_deg = $&trim"
ac lin 17 76e9 84e9
let s11 = 20*log10(mag(2*v(rfin)-1))
let s11_max = vecmax(s11)
set s11_pos = "$&s11_max"
echo "hybrid bench: I 7 Q 0 s11 worst $s11_pos dB"

* I bank at 0, Q bank at 7
alter vti0 dc = 0
alter vti1 dc = 0
alter vti2 dc = 0
alter vtq0 dc = $high
alter vtq1 dc = $high
alter vtq2 dc = $high
ac lin 1 80e9 80e9
let trim = 180/pi*ph(v(xbuf_i.base)/v(xbuf_q.base)) - $phase_mid
echo "trim_neg_deg = $&trim"
ac lin 17 76e9 84e9
let s11 = 20*log10(mag(2*v(rfin)-1))
let s11_max = vecmax(s11)
set s11_neg = "$&s11_max"
echo "hybrid bench: I 0 Q 7 s11 worst $s11_neg dB"

* report the worst match of the three states
let s11_all = vector(3)
let s11_all[0] = $s11_mid
let s11_all[1] = $s11_pos
let s11_all[2] = $s11_neg
let s11_worst = vecmax(s11_all)
echo "s11_worst_db = $&s11_worst"
.endc
.end
