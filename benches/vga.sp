* VGA block bench

* feed the supplies and the reference
vsupply vdd 0 {vdd}
vlogic vddd 0 {vddd}
ireference vdd iref dc 100u

* bias the stages from the bias block
xbias iref vdd 0 vb_buffer vb_vga vb_int ntail bias

* drive each buffer from 50 ohm
vsource_i source_i 0 dc 0 ac 1
rsource_i source_i in_i 50
xbuffer_i in_i buffer_i vdd vb_buffer 0 buffer
vprobe buffer_i ini 0
vsource_q source_q 0 dc 0 ac 0
rsource_q source_q in_q 50
xbuffer_q in_q inq vdd vb_buffer 0 buffer

* load the buffers with the VGA pair
xvga ini inq outi outq dump_i dump_q si0 si1 si2 si3 si4 sq0 sq1 sq2 sq3 sq4 di0 di1 di2 di3 di4 dq0 dq1 dq2 dq3 dq4 vb_vga vdd 0 vga_pair
vsense_dump vdd dump_i_lead 0
vsense_out vdd primary_i 0

* add the drawn wires as the top level models them
xwire_outi outi outi_lead coil l=12p
xwire_outq outq outq_lead coil l=12p
xwire_dmpi dump_i dump_i_lead coil l=34p
xwire_dmpq dump_q vdd coil l=34p
xwire_ip pair_ip_lead pair_ip coil l=40p
xwire_in pair_in_lead pair_in coil l=40p
xwire_qp pair_qp_lead pair_qp coil l=40p
xwire_qn pair_qn_lead pair_qn coil l=40p

* steer the slices through the bit drivers, d high on the signal side, full code to start
vcode_i0 ic0 0 dc {vddd}
xbit_i0 ic0 vddd ntail si0 di0 0 bitdrv
vcode_i1 ic1 0 dc {vddd}
xbit_i1 ic1 vddd ntail si1 di1 0 bitdrv
vcode_i2 ic2 0 dc {vddd}
xbit_i2 ic2 vddd ntail si2 di2 0 bitdrv
vcode_i3 ic3 0 dc {vddd}
xbit_i3 ic3 vddd ntail si3 di3 0 bitdrv
vcode_i4 ic4 0 dc {vddd}
xbit_i4 ic4 vddd ntail si4 di4 0 bitdrv
vcode_q0 qc0 0 dc {vddd}
xbit_q0 qc0 vddd ntail sq0 dq0 0 bitdrv
vcode_q1 qc1 0 dc {vddd}
xbit_q1 qc1 vddd ntail sq1 dq1 0 bitdrv
vcode_q2 qc2 0 dc {vddd}
xbit_q2 qc2 vddd ntail sq2 dq2 0 bitdrv
vcode_q3 qc3 0 dc {vddd}
xbit_q3 qc3 vddd ntail sq3 dq3 0 bitdrv
vcode_q4 qc4 0 dc {vddd}
xbit_q4 qc4 vddd ntail sq4 dq4 0 bitdrv

* load each output with the top level's VGA transformer and the interpolator pair
* The Q secondary is wound the other way, as in the shifter.
xtransformer_i outi_lead primary_i pair_ip_lead vb_int pair_in_lead xfmr_ct2 lp=10p ls=150p k=0.7 kh=0.5
xtransformer_q outq_lead vdd pair_qn_lead vb_int pair_qp_lead xfmr_ct2 lp=10p ls=150p k=0.7 kh=0.5
xpair_ip collector_ip pair_ip 0 0 npn13G2 Nx=2
rcollector_ip vdd collector_ip 100
xpair_in collector_in pair_in 0 0 npn13G2 Nx=2
rcollector_in vdd collector_in 100
xpair_qp collector_qp pair_qp 0 0 npn13G2 Nx=2
rcollector_qp vdd collector_qp 100
xpair_qn collector_qn pair_qn 0 0 npn13G2 Nx=2
rcollector_qn vdd collector_qn 100

.control
set num_threads=1

* Newton from the zero start does not converge on this bench, so go straight
* to gmin stepping, which gives the same solution in half the time. Codes are
* set by alter, not alterparam and reset, to avoid parsing the deck again at
* each of the 66 operating points.
option noopiter

* Make the result vectors before the first analysis. They then live in the
* constant plot and survive every destroy of the sweep.
let gain = vector(32)
let phase = vector(32)
let real_part = vector(32)
let imag_part = vector(32)
let gain_q = vector(32)
let phase_q = vector(32)
let dc = vector(3)
let vce = vector(10)
let zin = vector(2)

* measure DC and VCE at I full code
op
let vlogic_level = v(vddd)
set vlogic = "$&vlogic_level"
let dc[1] = i(vsense_out)
let dc[2] = i(vsense_out) + i(vsense_dump)
let vce[0] = v(xvga.cascode_i0_0)
let vce[1] = v(xvga.cascode_i1_0)
let vce[2] = v(xvga.cascode_i2_0)
let vce[3] = v(xvga.cascode_i3_0)
let vce[4] = v(xvga.cascode_i4_0)
let vce[5] = v(outi) - v(xvga.cascode_i0_0)
let vce[6] = v(outi) - v(xvga.cascode_i1_0)
let vce[7] = v(outi) - v(xvga.cascode_i2_0)
let vce[8] = v(outi) - v(xvga.cascode_i3_0)
let vce[9] = v(outi) - v(xvga.cascode_i4_0)
destroy all

* measure DC at I code 0 for the off leakage
foreach bit 0 1 2 3 4
  alter vcode_i$bit dc = 0
end
op
let dc[0] = i(vsense_out)
destroy all

* sweep the I code at 80 GHz, Q undriven at full code
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let value = $code
  let weight = 1
  foreach bit 0 1 2 3 4
    let level = $vlogic*(floor(value/weight) - 2*floor(value/(2*weight)))
    alter vcode_i$bit dc = $&level
    let weight = 2*weight
  end
  ac lin 1 80e9 80e9
  let response = (v(pair_ip) - v(pair_in))/v(ini)
  let gain[$code] = mag(response)
  let phase[$code] = 180/pi*cph(response)
  let real_part[$code] = real(response)
  let imag_part[$code] = imag(response)
  let impedance = v(ini)/i(vprobe)
  let zin[0] = real(impedance)
  let zin[1] = imag(impedance)
  let shown_gain = mag(response)
  let shown_phase = 180/pi*cph(response)
  echo "I code $code: gain $&shown_gain, phase $&shown_phase deg"
  destroy all
end

* sweep the Q code at 80 GHz, I undriven at full code
alter @vsource_i[acmag] = 0
alter @vsource_q[acmag] = 1
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let value = $code
  let weight = 1
  foreach bit 0 1 2 3 4
    let level = $vlogic*(floor(value/weight) - 2*floor(value/(2*weight)))
    alter vcode_q$bit dc = $&level
    let weight = 2*weight
  end
  ac lin 1 80e9 80e9
  let response = (v(pair_qp) - v(pair_qn))/v(inq)
  let gain_q[$code] = mag(response)
  let phase_q[$code] = 180/pi*cph(response)
  let shown_gain = mag(response)
  let shown_phase = 180/pi*cph(response)
  echo "Q code $code: gain $&shown_gain, phase $&shown_phase deg"
  destroy all
end

* write the I code vectors for the fit, code as the scale
setplot new
let code = vector(32)
let response = const.real_part + j(const.imag_part)
setscale code
wrdata vga_codes.txt response

* reduce the sweeps to figures
setplot const
let relative = phase - phase[31]
let wrapped = relative - 360*floor((relative + 180)/360)
let spread = vecmax(wrapped[1,31]) - vecmin(wrapped[1,31])
let relative_q = phase_q - phase_q[31]
let wrapped_q = relative_q - 360*floor((relative_q + 180)/360)
let spread_q = vecmax(wrapped_q[1,31]) - vecmin(wrapped_q[1,31])
let gain_db = 20*log10(gain[31])
let lsb_ratio = gain[1]/gain[31]
let code0_db = 20*log10(gain[0]/gain[31])
let steps_i = gain[2,31] - gain[1,30]
let steps_q = gain_q[2,31] - gain_q[1,30]
let down = floor(30*mean(steps_i le 0) + 30*mean(steps_q le 0) + 0.5)
let current = 1000*dc[2]
let leak_share = dc[0]/dc[1]
let vce_max = vecmax(vce)
let zin_re = zin[0]
let zin_im = zin[1]
echo "phase_spread_deg = $&spread"
echo "phase_spread_q_deg = $&spread_q"
echo "gain_db_full = $&gain_db"
echo "lsb_ratio = $&lsb_ratio"
echo "nonmonotonic_steps = $&down"
echo "current_ma = $&current"
echo "off_leak_share = $&leak_share"
echo "code0_rel_db = $&code0_db"
echo "vce_max_v = $&vce_max"
echo "zin_re_ohm = $&zin_re"
echo "zin_im_ohm = $&zin_im"
.endc
