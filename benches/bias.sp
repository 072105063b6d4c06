Gibrot bias testbench

* supplies and reference
vdd vdd 0 {vdd}
vdd_bias vdd_bias 0 {vdd}
vddd vddd 0 {vddd}
iref vdd ref 100u
xbias ref vdd_bias 0 vb_buf vb_vga vb_int ntail bias

* measure temperature
btemp temp 0 v=temper

* buffer loads: the buffer cell itself, cascode and all, each on its own
* supply source so that the source current is the gain device's collector
* current (the cascode's base current returns through its emitter)
vbuf_supply_i buf_vdd_i 0 {vdd}
xbuf_i 0 buf_out_i buf_vdd_i vb_buf 0 buffer
vbuf_supply_q buf_vdd_q 0 {vdd}
xbuf_q 0 buf_out_q buf_vdd_q vb_buf 0 buffer

* VGA loads, 31 units behind one 270 ohm feed each
xvga_feed_i vb_vga vga_base_i 0 rppd w=2u l=1.8u b=0
vvga_cascode_i vga_col_i 0 {vdd-0.85}
xvga_i0 vga_col_i vga_base_i 0 0 npn13G2 Nx=1
xvga_i1 vga_col_i vga_base_i 0 0 npn13G2 Nx=1
xvga_i2 vga_col_i vga_base_i 0 0 npn13G2 Nx=1
xvga_i3 vga_col_i vga_base_i 0 0 npn13G2 Nx=1
xvga_i4 vga_col_i vga_base_i 0 0 npn13G2 Nx=1
xvga_i5 vga_col_i vga_base_i 0 0 npn13G2 Nx=1
xvga_i6 vga_col_i vga_base_i 0 0 npn13G2 Nx=1
xvga_i7 vga_col_i vga_base_i 0 0 npn13G2 Nx=1
xvga_i8 vga_col_i vga_base_i 0 0 npn13G2 Nx=1
xvga_i9 vga_col_i vga_base_i 0 0 npn13G2 Nx=1
xvga_i10 vga_col_i vga_base_i 0 0 npn13G2 Nx=1
xvga_i11 vga_col_i vga_base_i 0 0 npn13G2 Nx=1
xvga_i12 vga_col_i vga_base_i 0 0 npn13G2 Nx=1
xvga_i13 vga_col_i vga_base_i 0 0 npn13G2 Nx=1
xvga_i14 vga_col_i vga_base_i 0 0 npn13G2 Nx=1
xvga_i15 vga_col_i vga_base_i 0 0 npn13G2 Nx=1
xvga_i16 vga_col_i vga_base_i 0 0 npn13G2 Nx=1
xvga_i17 vga_col_i vga_base_i 0 0 npn13G2 Nx=1
xvga_i18 vga_col_i vga_base_i 0 0 npn13G2 Nx=1
xvga_i19 vga_col_i vga_base_i 0 0 npn13G2 Nx=1
xvga_i20 vga_col_i vga_base_i 0 0 npn13G2 Nx=1
xvga_i21 vga_col_i vga_base_i 0 0 npn13G2 Nx=1
xvga_i22 vga_col_i vga_base_i 0 0 npn13G2 Nx=1
xvga_i23 vga_col_i vga_base_i 0 0 npn13G2 Nx=1
xvga_i24 vga_col_i vga_base_i 0 0 npn13G2 Nx=1
xvga_i25 vga_col_i vga_base_i 0 0 npn13G2 Nx=1
xvga_i26 vga_col_i vga_base_i 0 0 npn13G2 Nx=1
xvga_i27 vga_col_i vga_base_i 0 0 npn13G2 Nx=1
xvga_i28 vga_col_i vga_base_i 0 0 npn13G2 Nx=1
xvga_i29 vga_col_i vga_base_i 0 0 npn13G2 Nx=1
xvga_i30 vga_col_i vga_base_i 0 0 npn13G2 Nx=1
xvga_feed_q vb_vga vga_base_q 0 rppd w=2u l=1.8u b=0
vvga_cascode_q vga_col_q 0 {vdd-0.85}
xvga_q0 vga_col_q vga_base_q 0 0 npn13G2 Nx=1
xvga_q1 vga_col_q vga_base_q 0 0 npn13G2 Nx=1
xvga_q2 vga_col_q vga_base_q 0 0 npn13G2 Nx=1
xvga_q3 vga_col_q vga_base_q 0 0 npn13G2 Nx=1
xvga_q4 vga_col_q vga_base_q 0 0 npn13G2 Nx=1
xvga_q5 vga_col_q vga_base_q 0 0 npn13G2 Nx=1
xvga_q6 vga_col_q vga_base_q 0 0 npn13G2 Nx=1
xvga_q7 vga_col_q vga_base_q 0 0 npn13G2 Nx=1
xvga_q8 vga_col_q vga_base_q 0 0 npn13G2 Nx=1
xvga_q9 vga_col_q vga_base_q 0 0 npn13G2 Nx=1
xvga_q10 vga_col_q vga_base_q 0 0 npn13G2 Nx=1
xvga_q11 vga_col_q vga_base_q 0 0 npn13G2 Nx=1
xvga_q12 vga_col_q vga_base_q 0 0 npn13G2 Nx=1
xvga_q13 vga_col_q vga_base_q 0 0 npn13G2 Nx=1
xvga_q14 vga_col_q vga_base_q 0 0 npn13G2 Nx=1
xvga_q15 vga_col_q vga_base_q 0 0 npn13G2 Nx=1
xvga_q16 vga_col_q vga_base_q 0 0 npn13G2 Nx=1
xvga_q17 vga_col_q vga_base_q 0 0 npn13G2 Nx=1
xvga_q18 vga_col_q vga_base_q 0 0 npn13G2 Nx=1
xvga_q19 vga_col_q vga_base_q 0 0 npn13G2 Nx=1
xvga_q20 vga_col_q vga_base_q 0 0 npn13G2 Nx=1
xvga_q21 vga_col_q vga_base_q 0 0 npn13G2 Nx=1
xvga_q22 vga_col_q vga_base_q 0 0 npn13G2 Nx=1
xvga_q23 vga_col_q vga_base_q 0 0 npn13G2 Nx=1
xvga_q24 vga_col_q vga_base_q 0 0 npn13G2 Nx=1
xvga_q25 vga_col_q vga_base_q 0 0 npn13G2 Nx=1
xvga_q26 vga_col_q vga_base_q 0 0 npn13G2 Nx=1
xvga_q27 vga_col_q vga_base_q 0 0 npn13G2 Nx=1
xvga_q28 vga_col_q vga_base_q 0 0 npn13G2 Nx=1
xvga_q29 vga_col_q vga_base_q 0 0 npn13G2 Nx=1
xvga_q30 vga_col_q vga_base_q 0 0 npn13G2 Nx=1

* interpolator pairs under on-state quad devices
xint_i_pos int_col_i_pos vb_int 0 0 npn13G2 Nx=2
vint_meter_i_pos int_emit_i_pos int_col_i_pos 0
xquad_i_pos vdd vdd int_emit_i_pos 0 npn13G2 Nx=2
xint_i_neg int_col_i_neg vb_int 0 0 npn13G2 Nx=2
vint_meter_i_neg int_emit_i_neg int_col_i_neg 0
xquad_i_neg vdd vdd int_emit_i_neg 0 npn13G2 Nx=2
xint_q_pos int_col_q_pos vb_int 0 0 npn13G2 Nx=2
vint_meter_q_pos int_emit_q_pos int_col_q_pos 0
xquad_q_pos vdd vdd int_emit_q_pos 0 npn13G2 Nx=2
xint_q_neg int_col_q_neg vb_int 0 0 npn13G2 Nx=2
vint_meter_q_neg int_emit_q_neg int_col_q_neg 0
xquad_q_neg vdd vdd int_emit_q_neg 0 npn13G2 Nx=2

* bit drivers with base pull-ups
xdrv0 vddd vddd ntail on0 off0 0 bitdrv
xpull_on0 vdd on0 0 rppd w=1u l=13.35u
vtail_meter vdd off_top0 0
xpull_off0 off_top0 off0 0 rppd w=1u l=13.35u
xdrv1 vddd vddd ntail on1 off1 0 bitdrv
xpull_on1 vdd on1 0 rppd w=1u l=13.35u
xpull_off1 vdd off1 0 rppd w=1u l=13.35u
xdrv2 vddd vddd ntail on2 off2 0 bitdrv
xpull_on2 vdd on2 0 rppd w=1u l=13.35u
xpull_off2 vdd off2 0 rppd w=1u l=13.35u
xdrv3 vddd vddd ntail on3 off3 0 bitdrv
xpull_on3 vdd on3 0 rppd w=1u l=13.35u
xpull_off3 vdd off3 0 rppd w=1u l=13.35u
xdrv4 vddd vddd ntail on4 off4 0 bitdrv
xpull_on4 vdd on4 0 rppd w=1u l=13.35u
xpull_off4 vdd off4 0 rppd w=1u l=13.35u
xdrv5 vddd vddd ntail on5 off5 0 bitdrv
xpull_on5 vdd on5 0 rppd w=1u l=13.35u
xpull_off5 vdd off5 0 rppd w=1u l=13.35u
xdrv6 vddd vddd ntail on6 off6 0 bitdrv
xpull_on6 vdd on6 0 rppd w=1u l=13.35u
xpull_off6 vdd off6 0 rppd w=1u l=13.35u
xdrv7 vddd vddd ntail on7 off7 0 bitdrv
xpull_on7 vdd on7 0 rppd w=1u l=13.35u
xpull_off7 vdd off7 0 rppd w=1u l=13.35u
xdrv8 vddd vddd ntail on8 off8 0 bitdrv
xpull_on8 vdd on8 0 rppd w=1u l=13.35u
xpull_off8 vdd off8 0 rppd w=1u l=13.35u
xdrv9 vddd vddd ntail on9 off9 0 bitdrv
xpull_on9 vdd on9 0 rppd w=1u l=13.35u
xpull_off9 vdd off9 0 rppd w=1u l=13.35u
xdrv10 vddd vddd ntail on10 off10 0 bitdrv
xpull_on10 vdd on10 0 rppd w=1u l=13.35u
xpull_off10 vdd off10 0 rppd w=1u l=13.35u
xdrv11 vddd vddd ntail on11 off11 0 bitdrv
xpull_on11 vdd on11 0 rppd w=1u l=13.35u
xpull_off11 vdd off11 0 rppd w=1u l=13.35u

.control
set num_threads=1
echo "bias: operating point"
op

* collect stage currents
let i_buf = -i(vbuf_supply_i)
let i_buf_q = -i(vbuf_supply_q)
let i_vga = -i(vvga_cascode_i)/31
let i_int = i(vint_meter_i_pos)
let i_tail = i(vtail_meter)
let i_bias = -i(vdd_bias)

* the law: I27 * (a T/T27 - (a-1)), a as set by xslope in cells/bias.sp
* I27 are the design currents at tt and 27 C; ntail's law is flat (a = 0).
let law_a = 1.75
let law = law_a*(v(temp) + 273.15)/300.15 - (law_a - 1)
let err_buf = 100*(i_buf/(4.5m*law) - 1)
let err_vga = 100*(i_vga/(4.5m/31*law) - 1)
let err_int = 100*(i_int/(2m*law) - 1)
let err_tail = 100*(i_tail/100u - 1)
let err = abs(err_buf)
if abs(err_vga) gt err
  let err = abs(err_vga)
end
if abs(err_int) gt err
  let err = abs(err_int)
end
if abs(err_tail) gt err
  let err = abs(err_tail)
end

* stage total from every meter
* Each buffer, VGA array and interpolator device has its own draw under
* mismatch, so none of them stands for another.
let buffer_total = -i(vbuf_supply_i) - i(vbuf_supply_q)
let vga_total = -i(vvga_cascode_i) - i(vvga_cascode_q)
let interp_total = i(vint_meter_i_pos) + i(vint_meter_i_neg) + i(vint_meter_q_pos) + i(vint_meter_q_neg)
let stage_total = buffer_total + vga_total + interp_total + i_bias

let law_pct = 100*law
let i_buf_ma = i_buf*1e3
let i_buf_q_ma = i_buf_q*1e3
let i_vga_unit_ua = i_vga*1e6
let i_int_side_ma = i_int*1e3
let i_tail_ua = i_tail*1e6
let bias_current_ma = i_bias*1e3
let buffer_total_ma = buffer_total*1e3
let vga_total_ma = vga_total*1e3
let interp_total_ma = interp_total*1e3
let stage_total_ma = stage_total*1e3
let buf_vce_v = v(xbuf_i.fold)
let law_error_pct = err
echo "law_pct = $&law_pct"
echo "i_buf_ma = $&i_buf_ma"
echo "i_buf_q_ma = $&i_buf_q_ma"
echo "i_vga_unit_ua = $&i_vga_unit_ua"
echo "i_int_side_ma = $&i_int_side_ma"
echo "i_tail_ua = $&i_tail_ua"
echo "err_buf_pct = $&err_buf"
echo "err_vga_pct = $&err_vga"
echo "err_int_pct = $&err_int"
echo "err_tail_pct = $&err_tail"
echo "buf_vce_v = $&buf_vce_v"
echo "bias_current_ma = $&bias_current_ma"
echo "buffer_total_ma = $&buffer_total_ma"
echo "vga_total_ma = $&vga_total_ma"
echo "interp_total_ma = $&interp_total_ma"
echo "stage_total_ma = $&stage_total_ma"
echo "law_error_pct = $&law_error_pct"
.endc
.end
