* Buffer block bench

* feed the supply
vsupply vdd 0 {vdd}
vsense_buffer vdd buffer_supply 0

* feed the logic supply and the reference
vlogic vddd 0 {vddd}
ireference vdd iref dc 100u

* bias the stages from the bias block
xbias iref vdd 0 vb_buffer vb_vga vb_int ntail bias

* drive the buffer from 50 ohm into one VGA
vsource source 0 dc 0 ac 1
rsource source in 50
xbuffer in_pin out buffer_supply vb_buffer 0 buffer
vprobe_in in in_pin 0
rq_source inq 0 50
xvga out inq outi vdd vdd vdd si0 si1 si2 si3 si4 sq0 sq1 sq2 sq3 sq4 di0 di1 di2 di3 di4 dq0 dq1 dq2 dq3 dq4 vb_vga vdd 0 vga_pair

* set both VGAs to full code through their bit drivers
xbit_i0 vddd vddd ntail si0 di0 0 bitdrv
xbit_i1 vddd vddd ntail si1 di1 0 bitdrv
xbit_i2 vddd vddd ntail si2 di2 0 bitdrv
xbit_i3 vddd vddd ntail si3 di3 0 bitdrv
xbit_i4 vddd vddd ntail si4 di4 0 bitdrv
xbit_q0 vddd vddd ntail sq0 dq0 0 bitdrv
xbit_q1 vddd vddd ntail sq1 dq1 0 bitdrv
xbit_q2 vddd vddd ntail sq2 dq2 0 bitdrv
xbit_q3 vddd vddd ntail sq3 dq3 0 bitdrv
xbit_q4 vddd vddd ntail sq4 dq4 0 bitdrv

* load outi with the top level's VGA transformer and the interpolator pair
xwire_outi outi outi_lead coil l=12p
xtransformer outi_lead vdd pair_lead_p vb_int pair_lead_n xfmr_ct2 lp=10p ls=150p k=0.7 kh=0.5
xwire_p pair_lead_p pair_p coil l=40p
xwire_n pair_lead_n pair_n coil l=40p
xpair_p collector_p pair_p 0 0 npn13G2 Nx=2
xpair_n collector_n pair_n 0 0 npn13G2 Nx=2
rcollector_p vdd collector_p 100
rcollector_n vdd collector_n 100

* probe an unloaded copy for the output impedance
rsource_alone in_alone 0 50
xbuffer_alone in_alone out_alone vdd vb_buffer 0 buffer
iprobe_out 0 out_alone dc 0 ac 1

.control

* keep the DC results across plots
let dc = vector(4)

* measure the operating point
op
let dc[0] = v(xbuffer.fold)
let dc[1] = v(out) - v(xbuffer.fold)
let dc[2] = 1000*i(vsense_buffer)
let dc[3] = v(vdd) - v(xbuffer.supply)

* measure at 80 GHz
ac lin 1 80e9 80e9
let gain = v(out)/v(in_pin)
let gain_db = 20*log10(mag(gain))
let zin = v(in_pin)/i(vprobe_in)
let zin_re = real(zin)
let zin_im = imag(zin)
let zout_re = real(v(out_alone))
let zout_im = imag(v(out_alone))
let vce = dc[0]
let vce_cascode = dc[1]
let current = dc[2]
let supply_drop = dc[3]
echo "buffer_vce_v = $&vce"
echo "buffer_cascode_vce_v = $&vce_cascode"
echo "buffer_supply_drop_v = $&supply_drop"
echo "buffer_current_ma = $&current"
echo "buffer_gain_db = $&gain_db"
echo "buffer_zin_re_ohm = $&zin_re"
echo "buffer_zin_im_ohm = $&zin_im"
echo "buffer_zout_re_ohm = $&zout_re"
echo "buffer_zout_im_ohm = $&zout_im"
.endc
