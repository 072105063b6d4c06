* Gibrot stability bench

.include cells/shifter.sp
.include benches/harness.sp

* supplies and reference, the supply kicked up by 50 mV at 50 ps behind the network
vsupply supply 0 pwl(0 {vdd} 50p {vdd} 52p {vdd + 0.05})
vlogic vddd 0 {vddd}
vload vcc 0 {vdd}
ireference vdd iref dc 100u

* supply network of the receiver into the vdd pin
* The bulk decoupling is damped by a resistor near the network's characteristic
* impedance, sqrt(1 nH / 43 pF) = 4.8 ohm. With only the MIM's own 55 mohm a
* plate, the line and the MIM ring near 0.8 GHz for about 20 ns after the kick,
* which would read as ring-down of the IP.
rbond supply bond 0.1   $ about 1 mm of 25 um gold wire
lbond bond vdd 1n   $ bond wire and package lead, the long end of 0.5 to 1 nH
xbulk vdd bulk cap_cmim w=72u l=72u m=5   $ 39 pF in five plates, each under the 5625 um2 one MIM device may hold
xdamp bulk 0 0 rsil w=10u l=6u b=0   $ 5.1 ohm (4.5 to 5.7 over the corners), near the characteristic impedance
xlocal vdd 0 cap_cmim w=36u l=36u m=2   $ 3.9 pF undamped at the pin, 0.5 ohm at 80 GHz

* a 2 ps edge of 1 V EMF at the 50 ohm port, with the supply kick
vsource source 0 pwl(0 0 50p 0 52p 1.0)
rport port rfin 1m

xbench source port rfin outp outn vdd vddd vcc iref
+ l_ic0 l_ic1 l_ic2 l_ic3 l_ic4 l_qc0 l_qc1 l_qc2 l_qc3 l_qc4 l_ineg l_qneg l_vi0 l_vi1 l_vi2 l_vq0 l_vq1 l_vq2 harness_static
xlogic l_ic0 l_ic1 l_ic2 l_ic3 l_ic4 l_qc0 l_qc1 l_qc2 l_qc3 l_qc4 l_ineg l_qneg l_vi0 l_vi1 l_vi2 l_vq0 l_vq1 l_vq2 logic_levels

.control
set wr_vecnames

* highest-gain state
reset
compose state values 31 31 0 0 4 4
.include benches/state.ctl
tran 0.5p 2.1n 0 1p
wrdata stability_highest_fast.txt v(outp) v(outn) v(xbench.xdut.int_op) v(xbench.xdut.int_on) v(xbench.xdut.vga_i) v(xbench.xdut.vga_q) v(xbench.xdut.vb_buf) v(xbench.xdut.vb_vga) v(xbench.xdut.vb_int) v(xbench.xdut.ntail) v(vdd) v(xbench.xdut.xbuf_i.supply) v(xbench.xdut.xbuf_q.supply) v(xbench.xdut.vga_supply_i) v(xbench.xdut.vga_supply_q)
destroy all

* one state a quadrant away
reset
compose state values 31 31 1 0 4 4
.include benches/state.ctl
tran 0.5p 2.1n 0 1p
wrdata stability_quadrant_fast.txt v(outp) v(outn) v(xbench.xdut.int_op) v(xbench.xdut.int_on) v(xbench.xdut.vga_i) v(xbench.xdut.vga_q) v(xbench.xdut.vb_buf) v(xbench.xdut.vb_vga) v(xbench.xdut.vb_int) v(xbench.xdut.ntail) v(vdd) v(xbench.xdut.xbuf_i.supply) v(xbench.xdut.xbuf_q.supply) v(xbench.xdut.vga_supply_i) v(xbench.xdut.vga_supply_q)
destroy all

* Supply and bias modes below 10 GHz do not depend on the state.
* highest-gain state, over 20 ns
reset
compose state values 31 31 0 0 4 4
.include benches/state.ctl
tran 5p 20.1n 0 10p
wrdata stability_highest_slow.txt v(outp) v(outn) v(xbench.xdut.int_op) v(xbench.xdut.int_on) v(xbench.xdut.vga_i) v(xbench.xdut.vga_q) v(xbench.xdut.vb_buf) v(xbench.xdut.vb_vga) v(xbench.xdut.vb_int) v(xbench.xdut.ntail) v(vdd) v(xbench.xdut.xbuf_i.supply) v(xbench.xdut.xbuf_q.supply) v(xbench.xdut.vga_supply_i) v(xbench.xdut.vga_supply_q)
destroy all

echo "stability_runs = 3"
.endc
.end
