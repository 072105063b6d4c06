* Gibrot analog top

.subckt shifter rfin outp outn outct vdd vddd iref gnd
+ ic0 ic1 ic2 ic3 ic4 qc0 qc1 qc2 qc3 qc4 ineg qneg vi0 vi1 vi2 vq0 vq1 vq2

* quadrature split and trim
xhybrid rfin hyb_i hyb_q gnd hybrid
xtrim_i hyb_i vi0 vi1 vi2 gnd varbank
xtrim_q hyb_q vq0 vq1 vq2 gnd varbank

* bias
xbias iref vdd gnd vb_buf vb_vga vb_int ntail bias

* buffers
xbuf_i hyb_i buf_i vdd vb_buf gnd buffer
xbuf_q hyb_q buf_q vdd vb_buf gnd buffer

* VGAs
xvga buf_i buf_q vga_i vga_q dump_i dump_q
+ si0 si1 si2 si3 si4 sq0 sq1 sq2 sq3 sq4
+ di0 di1 di2 di3 di4 dq0 dq1 dq2 dq3 dq4 vb_vga vdd gnd vga_pair

* drawn wires of the core
* Extraction gives capacitance only, so the inductance of each drawn RF line
* that ends on a block port is added here as a coil of its estimated value.
xwire_outi vga_i vga_i_lead coil l=12p   $ four Metal3 row lines into a TopMetal2 spine fed at its middle
xwire_outq vga_q vga_q_lead coil l=12p
xwire_dmpi dump_i vdd coil l=34p   $ dump row lines and the spine to the top edge
xwire_dmpq dump_q vdd coil l=34p
xwire_ip int_ip_lead int_ip coil l=40p   $ Metal4 and Metal5 lines from the pin to the pair base, matched in length
xwire_in int_in_lead int_in coil l=40p
xwire_qp int_qp_lead int_qp coil l=40p
xwire_qn int_qn_lead int_qn coil l=40p
xwire_op int_op int_op_lead coil l=26p   $ Metal3 collector columns into TopMetal2 lines
xwire_on int_on int_on_lead coil l=26p

* VGA primary supplies
* Each primary returns to its own decoupled node, as the buffer coils do.
xvga_feed_i vdd vga_supply_i gnd rppd w=40u l=1.27u b=0   $ 10 ohm, 45 mV at full code
xvga_feed_q vdd vga_supply_q gnd rppd w=40u l=1.27u b=0
xvga_decouple_i vga_supply_i gnd cap_cmim w=36u l=36u   $ 2 pF, about 1 ohm at 80 GHz
xvga_decouple_q vga_supply_q gnd cap_cmim w=36u l=36u

* VGA transformers, secondary centre tap at vb_int
* The Q secondary is wound the other way, so Q leads I at the output and the
* states turn the way the table counts.
xvgat_i vga_i_lead vga_supply_i int_ip_lead vb_int int_in_lead xfmr_ct2 lp=10p ls=150p k=0.7 kh=0.5   $ with the 12 pH outi wire, centres the drawn VGA's output near 79 GHz, where the fast corner stays flat over the band, and steps up into the pair for noise
xvgat_q vga_q_lead vga_supply_q int_qn_lead vb_int int_qp_lead xfmr_ct2 lp=10p ls=150p k=0.7 kh=0.5

* interpolator
xinterp int_ip int_in int_qp int_qn int_op int_on sia sib sqa sqb vb_int vdd gnd interp

* output transformer
xoutt int_op_lead vdd int_on_lead outp outct outn xfmr_ct lp=40p ls=200p k=0.7 kh=0.5   $ with the 26 pH output lines, centres the interpolator tank over the corners (75.9 to 82.2 GHz)

* steering bits, d high puts the slice on the signal side
xbit_i0 ic0 vddd ntail si0 di0 gnd bitdrv
xbit_i1 ic1 vddd ntail si1 di1 gnd bitdrv
xbit_i2 ic2 vddd ntail si2 di2 gnd bitdrv
xbit_i3 ic3 vddd ntail si3 di3 gnd bitdrv
xbit_i4 ic4 vddd ntail si4 di4 gnd bitdrv
xbit_q0 qc0 vddd ntail sq0 dq0 gnd bitdrv
xbit_q1 qc1 vddd ntail sq1 dq1 gnd bitdrv
xbit_q2 qc2 vddd ntail sq2 dq2 gnd bitdrv
xbit_q3 qc3 vddd ntail sq3 dq3 gnd bitdrv
xbit_q4 qc4 vddd ntail sq4 dq4 gnd bitdrv

* quadrant selects, d high turns the b side on
xsel_i ineg vddd ntail sib sia gnd bitdrv
xsel_q qneg vddd ntail sqb sqa gnd bitdrv

.ends shifter
