Gibrot bit driver testbench

* supplies and reference
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
iref vdd ref 100u
xbias ref vdd 0 vb_buf vb_vga vb_int ntail bias

* logic drive through a kit buffer, d high first
vdata data 0 pulse({vddd} 0 5n 50p 50p 20n 40n)
xlogic d data vddd 0 sg13g2_buf_1
xdut d vddd ntail ona onb 0 bitdrv

* base nodes as in the interpolator
vmeter_a vdd top_a 0
vmeter_b vdd top_b 0
xpull_a top_a ona 0 rppd w=1u l=13.35u
xpull_b top_b onb 0 rppd w=1u l=13.35u
xbypass_a ona 0 cap_cmim w=16u l=16u
xbypass_b onb 0 cap_cmim w=16u l=16u

.control
set num_threads=1
echo "bitdrv: operating point, d high"
op
let bitdrv_off_drop_v = v(vdd) - v(onb)
let bitdrv_on_drop_mv = floor((v(vdd) - v(ona))*1e6 + 0.5)/1e3
let bitdrv_current_ua = i(vmeter_b)*1e6
let half = v(vddd)/2
let level_a = v(vdd) - 0.9*bitdrv_off_drop_v
let level_b = v(vdd) - 0.1*bitdrv_off_drop_v
echo "bitdrv_off_drop_v = $&bitdrv_off_drop_v"
echo "bitdrv_on_drop_mv = $&bitdrv_on_drop_mv"
echo "bitdrv_current_ua = $&bitdrv_current_ua"
set half = $&half
set level_a = $&level_a
set level_b = $&level_b

* Time the swap after d falls
echo "bitdrv: transient"
tran 10p 20n
meas tran t_edge when v(d)=$half fall=1
meas tran t_fall when v(ona)=$level_a fall=1
meas tran t_rise when v(onb)=$level_b rise=1
let settle = t_fall
if t_rise gt settle
  let settle = t_rise
end
let bitdrv_switch_ns = (settle - t_edge)*1e9
echo "bitdrv_switch_ns = $&bitdrv_switch_ns"
.endc
.end
