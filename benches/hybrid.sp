Hybrid testbench

* Supplies and reference
vsupply vdd 0 dc {vdd}
vlogic vddd 0 dc {vddd}
ireference vdd iref dc 100u

* Bias block
xbias iref vdd 0 vb_buffer vb_vga vb_int ntail bias

* Source
* The source EMF is 1 V, so half of it is the incident wave into 50 ohm.
vsource emf 0 dc 0 ac 1
rsource emf rfin 50

* Hybrid and trim banks
.param code_i=4 code_q=4
xhybrid rfin outi outq 0 hybrid
xbank_i outi bit_i0 bit_i1 bit_i2 0 varbank
xbank_q outq bit_q0 bit_q1 bit_q2 0 varbank
vbit_i0 bit_i0 0 dc {vddd*(code_i-2*floor(code_i/2))}
vbit_i1 bit_i1 0 dc {vddd*(floor(code_i/2)-2*floor(code_i/4))}
vbit_i2 bit_i2 0 dc {vddd*floor(code_i/4)}
vbit_q0 bit_q0 0 dc {vddd*(code_q-2*floor(code_q/2))}
vbit_q1 bit_q1 0 dc {vddd*(floor(code_q/2)-2*floor(code_q/4))}
vbit_q2 bit_q2 0 dc {vddd*floor(code_q/4)}

* Buffers into the VGA pair
xbuffer_i outi buffer_i vdd vb_buffer 0 buffer
xbuffer_q outq buffer_q vdd vb_buffer 0 buffer
xvga buffer_i buffer_q vdd vdd vdd vdd si0 si1 si2 si3 si4 sq0 sq1 sq2 sq3 sq4
+ di0 di1 di2 di3 di4 dq0 dq1 dq2 dq3 dq4 vb_vga vdd 0 vga_pair

* Set both VGAs to full code through their bit drivers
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

.control
set num_threads=1

* Check bias
op
echo "bias: vb_buffer $&v(vb_buffer) V, vb_vga $&v(vb_vga) V"

* Sweep mid code
echo "mid code: both banks at 4"
ac lin 9 76e9 84e9
let phase = 180/pi*(cph(v(xbuffer_i.base)) - cph(v(xbuffer_q.base)))
let phase = phase - 360*floor((phase+180)/360)
let iq_phase_deg = phase[4]
let iq_amp_db = db(v(xbuffer_i.base)[4]) - db(v(xbuffer_q.base)[4])
let gain_i_db = db(v(xbuffer_i.base)[4]/0.5)
let gain_q_db = db(v(xbuffer_q.base)[4]/0.5)
let s11_mid = vecmax(db(2*v(rfin)-1))
set mid_phase = "$&iq_phase_deg"
set mid_s11 = "$&s11_mid"
echo "iq_phase_deg = $&iq_phase_deg"
echo "iq_amp_db = $&iq_amp_db"
echo "gain_i_db = $&gain_i_db"
echo "gain_q_db = $&gain_q_db"

* Sweep I bank at 7, Q bank at 0
echo "trim: I at 7, Q at 0"
alterparam code_i=7
alterparam code_q=0
reset
ac lin 9 76e9 84e9
let phase = 180/pi*(cph(v(xbuffer_i.base)) - cph(v(xbuffer_q.base)))
let phase = phase - 360*floor((phase+180)/360)
let trim_pos_deg = phase[4] - $mid_phase
let s11_pos = vecmax(db(2*v(rfin)-1))
set pos_s11 = "$&s11_pos"
echo "trim_pos_deg = $&trim_pos_deg"

* Sweep I bank at 0, Q bank at 7
echo "trim: I at 0, Q at 7"
alterparam code_i=0
alterparam code_q=7
reset
ac lin 9 76e9 84e9
let phase = 180/pi*(cph(v(xbuffer_i.base)) - cph(v(xbuffer_q.base)))
let phase = phase - 360*floor((phase+180)/360)
let trim_neg_deg = phase[4] - $mid_phase
let s11_neg = vecmax(db(2*v(rfin)-1))
echo "trim_neg_deg = $&trim_neg_deg"

* Report worst match
let s11_worst_db = max($mid_s11, max($pos_s11, s11_neg))
echo "s11_worst_db = $&s11_worst_db"
.endc

.end
