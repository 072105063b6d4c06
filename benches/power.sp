* Gibrot power bench

.include cells/shifter.sp
.include benches/harness.sp

* supplies and reference, ramped up from zero over 100 ns
vsupply vdd 0 pwl(0 0 100n {vdd})
vlogic vddd 0 pwl(0 0 100n {vddd})
vload vcc 0 {vdd}
ireference vdd iref pwl(0 0 100n 100u)

* quiet port behind the LNA's blocking capacitor
vsource source 0 dc 0
cblock port rfin 10p

* every logic input low
xbench source port rfin outp outn vdd vddd vcc iref
+ l_ic0 l_ic1 l_ic2 l_ic3 l_ic4 l_qc0 l_qc1 l_qc2 l_qc3 l_qc4 l_ineg l_qneg l_vi0 l_vi1 l_vi2 l_vq0 l_vq1 l_vq2 harness
xlogic l_ic0 l_ic1 l_ic2 l_ic3 l_ic4 l_qc0 l_qc1 l_qc2 l_qc3 l_qc4 l_ineg l_qneg l_vi0 l_vi1 l_vi2 l_vq0 l_vq1 l_vq2 logic_levels

.control
save all @q.xbench.xdut.xbuf_i.xamp0.qnpn13g2[ic] @q.xbench.xdut.xbuf_i.xamp1.qnpn13g2[ic] @q.xbench.xdut.xbuf_i.xamp2.qnpn13g2[ic] @q.xbench.xdut.xbuf_i.xamp3.qnpn13g2[ic] @q.xbench.xdut.xbuf_i.xamp4.qnpn13g2[ic] @q.xbench.xdut.xbuf_i.xamp5.qnpn13g2[ic]
save @q.xbench.xdut.xbuf_q.xamp0.qnpn13g2[ic] @q.xbench.xdut.xbuf_q.xamp1.qnpn13g2[ic] @q.xbench.xdut.xbuf_q.xamp2.qnpn13g2[ic] @q.xbench.xdut.xbuf_q.xamp3.qnpn13g2[ic] @q.xbench.xdut.xbuf_q.xamp4.qnpn13g2[ic] @q.xbench.xdut.xbuf_q.xamp5.qnpn13g2[ic]
save @q.xbench.xdut.xinterp.xi_pos.qnpn13g2[ic] @q.xbench.xdut.xinterp.xi_neg.qnpn13g2[ic]
save @q.xbench.xdut.xinterp.xq_pos.qnpn13g2[ic] @q.xbench.xdut.xinterp.xq_neg.qnpn13g2[ic]
* Start from the zero state, which is the power-up itself. No operating
* point is found with every source at zero.
tran 2n 2u 0 2n uic
let last = length(time) - 1

* supply power of the IP, load transconductor excluded
let i_vdd = -i(vsupply)[last]
let i_vddd = -i(vlogic)[last]
let supply_mw = 1000 * (v(vdd)[last] * i_vdd + v(vddd)[last] * i_vddd)
echo "supply_mw = $&supply_mw"

* stage currents from the grounded-emitter devices
let buf_i = @q.xbench.xdut.xbuf_i.xamp0.qnpn13g2[ic][last] + @q.xbench.xdut.xbuf_i.xamp1.qnpn13g2[ic][last] + @q.xbench.xdut.xbuf_i.xamp2.qnpn13g2[ic][last] + @q.xbench.xdut.xbuf_i.xamp3.qnpn13g2[ic][last] + @q.xbench.xdut.xbuf_i.xamp4.qnpn13g2[ic][last] + @q.xbench.xdut.xbuf_i.xamp5.qnpn13g2[ic][last]
let buf_q = @q.xbench.xdut.xbuf_q.xamp0.qnpn13g2[ic][last] + @q.xbench.xdut.xbuf_q.xamp1.qnpn13g2[ic][last] + @q.xbench.xdut.xbuf_q.xamp2.qnpn13g2[ic][last] + @q.xbench.xdut.xbuf_q.xamp3.qnpn13g2[ic][last] + @q.xbench.xdut.xbuf_q.xamp4.qnpn13g2[ic][last] + @q.xbench.xdut.xbuf_q.xamp5.qnpn13g2[ic][last]
let interp = @q.xbench.xdut.xinterp.xi_pos.qnpn13g2[ic][last] + @q.xbench.xdut.xinterp.xi_neg.qnpn13g2[ic][last]
let interp = interp + @q.xbench.xdut.xinterp.xq_pos.qnpn13g2[ic][last] + @q.xbench.xdut.xinterp.xq_neg.qnpn13g2[ic][last]

* Extraction renumbers the VGA's parallel units, so its current is read from
* the coils that feed it: both primaries and both dump wires.
let vga = -l.xbench.xdut.xvgat_i.lpri#branch[last] - l.xbench.xdut.xvgat_q.lpri#branch[last]
let vga = vga - l.xbench.xdut.xwire_dmpi.lcoil#branch[last] - l.xbench.xdut.xwire_dmpq.lcoil#branch[last]

* stage currents in mA, with the bias block and bit drivers as the rest of vdd
let stage_buf_i_ma = 1000 * buf_i
let stage_buf_q_ma = 1000 * buf_q
let stage_vga_ma = 1000 * vga
let stage_interp_ma = 1000 * interp
let stage_bias_bits_ma = 1000 * (i_vdd - buf_i - buf_q - vga - interp)
echo "stage_buf_i_ma = $&stage_buf_i_ma"
echo "stage_buf_q_ma = $&stage_buf_q_ma"
echo "stage_vga_ma = $&stage_vga_ma"
echo "stage_interp_ma = $&stage_interp_ma"
echo "stage_bias_bits_ma = $&stage_bias_bits_ma"

* vddd current and the DC level of both trim nodes
let vddd_ma = 1000 * i_vddd
echo "vddd_ma = $&vddd_ma"
let trim_i_mv = 1000 * v(xbench.xdut.hyb_i)[last]
let trim_q_mv = 1000 * v(xbench.xdut.hyb_q)[last]
echo "trim_i_dc_mv = $&trim_i_mv"
echo "trim_q_dc_mv = $&trim_q_mv"
.endc
.end
