* I and Q five-bit VGAs
.subckt vga_pair ini inq outi outq dmpi dmpq si0 si1 si2 si3 si4 sq0 sq1 sq2 sq3 sq4 di0 di1 di2 di3 di4 dq0 dq1 dq2 dq3 dq4 vb vdd gnd

* Each unit carries the bypass of its two steering bases stacked over itself,
* so the base reaches its cap through a via stack of a few pH. With less
* bypass the off pairs carry the cascode swing to outi through their base
* resistance, and the spread of phase over the codes grows.

* bias line decoupling
xbias_decouple vb gnd cap_cmim w=26u l=26u   $ 1 pF, keeps I and Q apart on vb

* dump node decoupling
* The dump lines run beside outi, so a dump node that swings through its wire
* to vdd leaks the input past the steering pairs. A local cap holds it still.
xdump_decouple_i dmpi gnd cap_cmim w=26u l=26u   $ 1 pF, 2 ohm at 80 GHz against the 34 pH dump wire
xdump_decouple_q dmpq gnd cap_cmim w=26u l=26u

* I input coupling and bias
xcouple_i ini base_i cap_cmim w=14u l=14u   $ 300 fF, taps the buffer tank down onto the bases
xbias_i vb base_i gnd rppd w=2u l=1.8u b=0   $ 270 ohm, holds the base-current drop near 1.5 mV

* I slice 0, one Nx=1 unit at the vb_vga reference density
* Each unit keeps its own cascode node inside itself, because a link between
* the units of a slice would only add capacitance and coupling to outi.
xpullup_si0 vdd si0 gnd rppd w=1u l=13.35u b=0   $ 3.5 kohm, 0.35 V at 100 uA
xpullup_di0 vdd di0 gnd rppd w=1u l=13.35u b=0
xinput_i0_0 cascode_i0_0 base_i gnd gnd npn13G2 Nx=1
xsignal_i0_0 outi si0 cascode_i0_0 gnd npn13G2 Nx=1
xdump_i0_0 dmpi di0 cascode_i0_0 gnd npn13G2 Nx=1
xbypass_si0_0 si0 gnd cap_cmim w=9.5u l=9.5u   $ 137 fF, the most that fits over one unit
xbypass_di0_0 di0 gnd cap_cmim w=9.5u l=9.5u

* I slice 1, two Nx=1 units at the vb_vga reference density
xpullup_si1 vdd si1 gnd rppd w=1u l=13.35u b=0   $ 3.5 kohm, 0.35 V at 100 uA
xpullup_di1 vdd di1 gnd rppd w=1u l=13.35u b=0
xinput_i1_0 cascode_i1_0 base_i gnd gnd npn13G2 Nx=1
xsignal_i1_0 outi si1 cascode_i1_0 gnd npn13G2 Nx=1
xdump_i1_0 dmpi di1 cascode_i1_0 gnd npn13G2 Nx=1
xbypass_si1_0 si1 gnd cap_cmim w=9.5u l=9.5u
xbypass_di1_0 di1 gnd cap_cmim w=9.5u l=9.5u
xinput_i1_1 cascode_i1_1 base_i gnd gnd npn13G2 Nx=1
xsignal_i1_1 outi si1 cascode_i1_1 gnd npn13G2 Nx=1
xdump_i1_1 dmpi di1 cascode_i1_1 gnd npn13G2 Nx=1
xbypass_si1_1 si1 gnd cap_cmim w=9.5u l=9.5u
xbypass_di1_1 di1 gnd cap_cmim w=9.5u l=9.5u

* I slice 2, four Nx=1 units at the vb_vga reference density
xpullup_si2 vdd si2 gnd rppd w=1u l=13.35u b=0   $ 3.5 kohm, 0.35 V at 100 uA
xpullup_di2 vdd di2 gnd rppd w=1u l=13.35u b=0
xinput_i2_0 cascode_i2_0 base_i gnd gnd npn13G2 Nx=1
xsignal_i2_0 outi si2 cascode_i2_0 gnd npn13G2 Nx=1
xdump_i2_0 dmpi di2 cascode_i2_0 gnd npn13G2 Nx=1
xbypass_si2_0 si2 gnd cap_cmim w=9.5u l=9.5u
xbypass_di2_0 di2 gnd cap_cmim w=9.5u l=9.5u
xinput_i2_1 cascode_i2_1 base_i gnd gnd npn13G2 Nx=1
xsignal_i2_1 outi si2 cascode_i2_1 gnd npn13G2 Nx=1
xdump_i2_1 dmpi di2 cascode_i2_1 gnd npn13G2 Nx=1
xbypass_si2_1 si2 gnd cap_cmim w=9.5u l=9.5u
xbypass_di2_1 di2 gnd cap_cmim w=9.5u l=9.5u
xinput_i2_2 cascode_i2_2 base_i gnd gnd npn13G2 Nx=1
xsignal_i2_2 outi si2 cascode_i2_2 gnd npn13G2 Nx=1
xdump_i2_2 dmpi di2 cascode_i2_2 gnd npn13G2 Nx=1
xbypass_si2_2 si2 gnd cap_cmim w=9.5u l=9.5u
xbypass_di2_2 di2 gnd cap_cmim w=9.5u l=9.5u
xinput_i2_3 cascode_i2_3 base_i gnd gnd npn13G2 Nx=1
xsignal_i2_3 outi si2 cascode_i2_3 gnd npn13G2 Nx=1
xdump_i2_3 dmpi di2 cascode_i2_3 gnd npn13G2 Nx=1
xbypass_si2_3 si2 gnd cap_cmim w=9.5u l=9.5u
xbypass_di2_3 di2 gnd cap_cmim w=9.5u l=9.5u

* I slice 3, eight Nx=1 units at the vb_vga reference density
xpullup_si3 vdd si3 gnd rppd w=1u l=13.35u b=0   $ 3.5 kohm, 0.35 V at 100 uA
xpullup_di3 vdd di3 gnd rppd w=1u l=13.35u b=0
xinput_i3_0 cascode_i3_0 base_i gnd gnd npn13G2 Nx=1
xsignal_i3_0 outi si3 cascode_i3_0 gnd npn13G2 Nx=1
xdump_i3_0 dmpi di3 cascode_i3_0 gnd npn13G2 Nx=1
xbypass_si3_0 si3 gnd cap_cmim w=9.5u l=9.5u
xbypass_di3_0 di3 gnd cap_cmim w=9.5u l=9.5u
xinput_i3_1 cascode_i3_1 base_i gnd gnd npn13G2 Nx=1
xsignal_i3_1 outi si3 cascode_i3_1 gnd npn13G2 Nx=1
xdump_i3_1 dmpi di3 cascode_i3_1 gnd npn13G2 Nx=1
xbypass_si3_1 si3 gnd cap_cmim w=9.5u l=9.5u
xbypass_di3_1 di3 gnd cap_cmim w=9.5u l=9.5u
xinput_i3_2 cascode_i3_2 base_i gnd gnd npn13G2 Nx=1
xsignal_i3_2 outi si3 cascode_i3_2 gnd npn13G2 Nx=1
xdump_i3_2 dmpi di3 cascode_i3_2 gnd npn13G2 Nx=1
xbypass_si3_2 si3 gnd cap_cmim w=9.5u l=9.5u
xbypass_di3_2 di3 gnd cap_cmim w=9.5u l=9.5u
xinput_i3_3 cascode_i3_3 base_i gnd gnd npn13G2 Nx=1
xsignal_i3_3 outi si3 cascode_i3_3 gnd npn13G2 Nx=1
xdump_i3_3 dmpi di3 cascode_i3_3 gnd npn13G2 Nx=1
xbypass_si3_3 si3 gnd cap_cmim w=9.5u l=9.5u
xbypass_di3_3 di3 gnd cap_cmim w=9.5u l=9.5u
xinput_i3_4 cascode_i3_4 base_i gnd gnd npn13G2 Nx=1
xsignal_i3_4 outi si3 cascode_i3_4 gnd npn13G2 Nx=1
xdump_i3_4 dmpi di3 cascode_i3_4 gnd npn13G2 Nx=1
xbypass_si3_4 si3 gnd cap_cmim w=9.5u l=9.5u
xbypass_di3_4 di3 gnd cap_cmim w=9.5u l=9.5u
xinput_i3_5 cascode_i3_5 base_i gnd gnd npn13G2 Nx=1
xsignal_i3_5 outi si3 cascode_i3_5 gnd npn13G2 Nx=1
xdump_i3_5 dmpi di3 cascode_i3_5 gnd npn13G2 Nx=1
xbypass_si3_5 si3 gnd cap_cmim w=9.5u l=9.5u
xbypass_di3_5 di3 gnd cap_cmim w=9.5u l=9.5u
xinput_i3_6 cascode_i3_6 base_i gnd gnd npn13G2 Nx=1
xsignal_i3_6 outi si3 cascode_i3_6 gnd npn13G2 Nx=1
xdump_i3_6 dmpi di3 cascode_i3_6 gnd npn13G2 Nx=1
xbypass_si3_6 si3 gnd cap_cmim w=9.5u l=9.5u
xbypass_di3_6 di3 gnd cap_cmim w=9.5u l=9.5u
xinput_i3_7 cascode_i3_7 base_i gnd gnd npn13G2 Nx=1
xsignal_i3_7 outi si3 cascode_i3_7 gnd npn13G2 Nx=1
xdump_i3_7 dmpi di3 cascode_i3_7 gnd npn13G2 Nx=1
xbypass_si3_7 si3 gnd cap_cmim w=9.5u l=9.5u
xbypass_di3_7 di3 gnd cap_cmim w=9.5u l=9.5u

* I slice 4, sixteen Nx=1 units at the vb_vga reference density
xpullup_si4 vdd si4 gnd rppd w=1u l=13.35u b=0   $ 3.5 kohm, 0.35 V at 100 uA
xpullup_di4 vdd di4 gnd rppd w=1u l=13.35u b=0
xinput_i4_0 cascode_i4_0 base_i gnd gnd npn13G2 Nx=1
xsignal_i4_0 outi si4 cascode_i4_0 gnd npn13G2 Nx=1
xdump_i4_0 dmpi di4 cascode_i4_0 gnd npn13G2 Nx=1
xbypass_si4_0 si4 gnd cap_cmim w=9.5u l=9.5u
xbypass_di4_0 di4 gnd cap_cmim w=9.5u l=9.5u
xinput_i4_1 cascode_i4_1 base_i gnd gnd npn13G2 Nx=1
xsignal_i4_1 outi si4 cascode_i4_1 gnd npn13G2 Nx=1
xdump_i4_1 dmpi di4 cascode_i4_1 gnd npn13G2 Nx=1
xbypass_si4_1 si4 gnd cap_cmim w=9.5u l=9.5u
xbypass_di4_1 di4 gnd cap_cmim w=9.5u l=9.5u
xinput_i4_2 cascode_i4_2 base_i gnd gnd npn13G2 Nx=1
xsignal_i4_2 outi si4 cascode_i4_2 gnd npn13G2 Nx=1
xdump_i4_2 dmpi di4 cascode_i4_2 gnd npn13G2 Nx=1
xbypass_si4_2 si4 gnd cap_cmim w=9.5u l=9.5u
xbypass_di4_2 di4 gnd cap_cmim w=9.5u l=9.5u
xinput_i4_3 cascode_i4_3 base_i gnd gnd npn13G2 Nx=1
xsignal_i4_3 outi si4 cascode_i4_3 gnd npn13G2 Nx=1
xdump_i4_3 dmpi di4 cascode_i4_3 gnd npn13G2 Nx=1
xbypass_si4_3 si4 gnd cap_cmim w=9.5u l=9.5u
xbypass_di4_3 di4 gnd cap_cmim w=9.5u l=9.5u
xinput_i4_4 cascode_i4_4 base_i gnd gnd npn13G2 Nx=1
xsignal_i4_4 outi si4 cascode_i4_4 gnd npn13G2 Nx=1
xdump_i4_4 dmpi di4 cascode_i4_4 gnd npn13G2 Nx=1
xbypass_si4_4 si4 gnd cap_cmim w=9.5u l=9.5u
xbypass_di4_4 di4 gnd cap_cmim w=9.5u l=9.5u
xinput_i4_5 cascode_i4_5 base_i gnd gnd npn13G2 Nx=1
xsignal_i4_5 outi si4 cascode_i4_5 gnd npn13G2 Nx=1
xdump_i4_5 dmpi di4 cascode_i4_5 gnd npn13G2 Nx=1
xbypass_si4_5 si4 gnd cap_cmim w=9.5u l=9.5u
xbypass_di4_5 di4 gnd cap_cmim w=9.5u l=9.5u
xinput_i4_6 cascode_i4_6 base_i gnd gnd npn13G2 Nx=1
xsignal_i4_6 outi si4 cascode_i4_6 gnd npn13G2 Nx=1
xdump_i4_6 dmpi di4 cascode_i4_6 gnd npn13G2 Nx=1
xbypass_si4_6 si4 gnd cap_cmim w=9.5u l=9.5u
xbypass_di4_6 di4 gnd cap_cmim w=9.5u l=9.5u
xinput_i4_7 cascode_i4_7 base_i gnd gnd npn13G2 Nx=1
xsignal_i4_7 outi si4 cascode_i4_7 gnd npn13G2 Nx=1
xdump_i4_7 dmpi di4 cascode_i4_7 gnd npn13G2 Nx=1
xbypass_si4_7 si4 gnd cap_cmim w=9.5u l=9.5u
xbypass_di4_7 di4 gnd cap_cmim w=9.5u l=9.5u
xinput_i4_8 cascode_i4_8 base_i gnd gnd npn13G2 Nx=1
xsignal_i4_8 outi si4 cascode_i4_8 gnd npn13G2 Nx=1
xdump_i4_8 dmpi di4 cascode_i4_8 gnd npn13G2 Nx=1
xbypass_si4_8 si4 gnd cap_cmim w=9.5u l=9.5u
xbypass_di4_8 di4 gnd cap_cmim w=9.5u l=9.5u
xinput_i4_9 cascode_i4_9 base_i gnd gnd npn13G2 Nx=1
xsignal_i4_9 outi si4 cascode_i4_9 gnd npn13G2 Nx=1
xdump_i4_9 dmpi di4 cascode_i4_9 gnd npn13G2 Nx=1
xbypass_si4_9 si4 gnd cap_cmim w=9.5u l=9.5u
xbypass_di4_9 di4 gnd cap_cmim w=9.5u l=9.5u
xinput_i4_10 cascode_i4_10 base_i gnd gnd npn13G2 Nx=1
xsignal_i4_10 outi si4 cascode_i4_10 gnd npn13G2 Nx=1
xdump_i4_10 dmpi di4 cascode_i4_10 gnd npn13G2 Nx=1
xbypass_si4_10 si4 gnd cap_cmim w=9.5u l=9.5u
xbypass_di4_10 di4 gnd cap_cmim w=9.5u l=9.5u
xinput_i4_11 cascode_i4_11 base_i gnd gnd npn13G2 Nx=1
xsignal_i4_11 outi si4 cascode_i4_11 gnd npn13G2 Nx=1
xdump_i4_11 dmpi di4 cascode_i4_11 gnd npn13G2 Nx=1
xbypass_si4_11 si4 gnd cap_cmim w=9.5u l=9.5u
xbypass_di4_11 di4 gnd cap_cmim w=9.5u l=9.5u
xinput_i4_12 cascode_i4_12 base_i gnd gnd npn13G2 Nx=1
xsignal_i4_12 outi si4 cascode_i4_12 gnd npn13G2 Nx=1
xdump_i4_12 dmpi di4 cascode_i4_12 gnd npn13G2 Nx=1
xbypass_si4_12 si4 gnd cap_cmim w=9.5u l=9.5u
xbypass_di4_12 di4 gnd cap_cmim w=9.5u l=9.5u
xinput_i4_13 cascode_i4_13 base_i gnd gnd npn13G2 Nx=1
xsignal_i4_13 outi si4 cascode_i4_13 gnd npn13G2 Nx=1
xdump_i4_13 dmpi di4 cascode_i4_13 gnd npn13G2 Nx=1
xbypass_si4_13 si4 gnd cap_cmim w=9.5u l=9.5u
xbypass_di4_13 di4 gnd cap_cmim w=9.5u l=9.5u
xinput_i4_14 cascode_i4_14 base_i gnd gnd npn13G2 Nx=1
xsignal_i4_14 outi si4 cascode_i4_14 gnd npn13G2 Nx=1
xdump_i4_14 dmpi di4 cascode_i4_14 gnd npn13G2 Nx=1
xbypass_si4_14 si4 gnd cap_cmim w=9.5u l=9.5u
xbypass_di4_14 di4 gnd cap_cmim w=9.5u l=9.5u
xinput_i4_15 cascode_i4_15 base_i gnd gnd npn13G2 Nx=1
xsignal_i4_15 outi si4 cascode_i4_15 gnd npn13G2 Nx=1
xdump_i4_15 dmpi di4 cascode_i4_15 gnd npn13G2 Nx=1
xbypass_si4_15 si4 gnd cap_cmim w=9.5u l=9.5u
xbypass_di4_15 di4 gnd cap_cmim w=9.5u l=9.5u

* Q input coupling and bias
xcouple_q inq base_q cap_cmim w=14u l=14u   $ 300 fF, taps the buffer tank down onto the bases
xbias_q vb base_q gnd rppd w=2u l=1.8u b=0   $ 270 ohm, holds the base-current drop near 1.5 mV

* Q slice 0, one Nx=1 unit at the vb_vga reference density
xpullup_sq0 vdd sq0 gnd rppd w=1u l=13.35u b=0   $ 3.5 kohm, 0.35 V at 100 uA
xpullup_dq0 vdd dq0 gnd rppd w=1u l=13.35u b=0
xinput_q0_0 cascode_q0_0 base_q gnd gnd npn13G2 Nx=1
xsignal_q0_0 outq sq0 cascode_q0_0 gnd npn13G2 Nx=1
xdump_q0_0 dmpq dq0 cascode_q0_0 gnd npn13G2 Nx=1
xbypass_sq0_0 sq0 gnd cap_cmim w=9.5u l=9.5u
xbypass_dq0_0 dq0 gnd cap_cmim w=9.5u l=9.5u

* Q slice 1, two Nx=1 units at the vb_vga reference density
xpullup_sq1 vdd sq1 gnd rppd w=1u l=13.35u b=0   $ 3.5 kohm, 0.35 V at 100 uA
xpullup_dq1 vdd dq1 gnd rppd w=1u l=13.35u b=0
xinput_q1_0 cascode_q1_0 base_q gnd gnd npn13G2 Nx=1
xsignal_q1_0 outq sq1 cascode_q1_0 gnd npn13G2 Nx=1
xdump_q1_0 dmpq dq1 cascode_q1_0 gnd npn13G2 Nx=1
xbypass_sq1_0 sq1 gnd cap_cmim w=9.5u l=9.5u
xbypass_dq1_0 dq1 gnd cap_cmim w=9.5u l=9.5u
xinput_q1_1 cascode_q1_1 base_q gnd gnd npn13G2 Nx=1
xsignal_q1_1 outq sq1 cascode_q1_1 gnd npn13G2 Nx=1
xdump_q1_1 dmpq dq1 cascode_q1_1 gnd npn13G2 Nx=1
xbypass_sq1_1 sq1 gnd cap_cmim w=9.5u l=9.5u
xbypass_dq1_1 dq1 gnd cap_cmim w=9.5u l=9.5u

* Q slice 2, four Nx=1 units at the vb_vga reference density
xpullup_sq2 vdd sq2 gnd rppd w=1u l=13.35u b=0   $ 3.5 kohm, 0.35 V at 100 uA
xpullup_dq2 vdd dq2 gnd rppd w=1u l=13.35u b=0
xinput_q2_0 cascode_q2_0 base_q gnd gnd npn13G2 Nx=1
xsignal_q2_0 outq sq2 cascode_q2_0 gnd npn13G2 Nx=1
xdump_q2_0 dmpq dq2 cascode_q2_0 gnd npn13G2 Nx=1
xbypass_sq2_0 sq2 gnd cap_cmim w=9.5u l=9.5u
xbypass_dq2_0 dq2 gnd cap_cmim w=9.5u l=9.5u
xinput_q2_1 cascode_q2_1 base_q gnd gnd npn13G2 Nx=1
xsignal_q2_1 outq sq2 cascode_q2_1 gnd npn13G2 Nx=1
xdump_q2_1 dmpq dq2 cascode_q2_1 gnd npn13G2 Nx=1
xbypass_sq2_1 sq2 gnd cap_cmim w=9.5u l=9.5u
xbypass_dq2_1 dq2 gnd cap_cmim w=9.5u l=9.5u
xinput_q2_2 cascode_q2_2 base_q gnd gnd npn13G2 Nx=1
xsignal_q2_2 outq sq2 cascode_q2_2 gnd npn13G2 Nx=1
xdump_q2_2 dmpq dq2 cascode_q2_2 gnd npn13G2 Nx=1
xbypass_sq2_2 sq2 gnd cap_cmim w=9.5u l=9.5u
xbypass_dq2_2 dq2 gnd cap_cmim w=9.5u l=9.5u
xinput_q2_3 cascode_q2_3 base_q gnd gnd npn13G2 Nx=1
xsignal_q2_3 outq sq2 cascode_q2_3 gnd npn13G2 Nx=1
xdump_q2_3 dmpq dq2 cascode_q2_3 gnd npn13G2 Nx=1
xbypass_sq2_3 sq2 gnd cap_cmim w=9.5u l=9.5u
xbypass_dq2_3 dq2 gnd cap_cmim w=9.5u l=9.5u

* Q slice 3, eight Nx=1 units at the vb_vga reference density
xpullup_sq3 vdd sq3 gnd rppd w=1u l=13.35u b=0   $ 3.5 kohm, 0.35 V at 100 uA
xpullup_dq3 vdd dq3 gnd rppd w=1u l=13.35u b=0
xinput_q3_0 cascode_q3_0 base_q gnd gnd npn13G2 Nx=1
xsignal_q3_0 outq sq3 cascode_q3_0 gnd npn13G2 Nx=1
xdump_q3_0 dmpq dq3 cascode_q3_0 gnd npn13G2 Nx=1
xbypass_sq3_0 sq3 gnd cap_cmim w=9.5u l=9.5u
xbypass_dq3_0 dq3 gnd cap_cmim w=9.5u l=9.5u
xinput_q3_1 cascode_q3_1 base_q gnd gnd npn13G2 Nx=1
xsignal_q3_1 outq sq3 cascode_q3_1 gnd npn13G2 Nx=1
xdump_q3_1 dmpq dq3 cascode_q3_1 gnd npn13G2 Nx=1
xbypass_sq3_1 sq3 gnd cap_cmim w=9.5u l=9.5u
xbypass_dq3_1 dq3 gnd cap_cmim w=9.5u l=9.5u
xinput_q3_2 cascode_q3_2 base_q gnd gnd npn13G2 Nx=1
xsignal_q3_2 outq sq3 cascode_q3_2 gnd npn13G2 Nx=1
xdump_q3_2 dmpq dq3 cascode_q3_2 gnd npn13G2 Nx=1
xbypass_sq3_2 sq3 gnd cap_cmim w=9.5u l=9.5u
xbypass_dq3_2 dq3 gnd cap_cmim w=9.5u l=9.5u
xinput_q3_3 cascode_q3_3 base_q gnd gnd npn13G2 Nx=1
xsignal_q3_3 outq sq3 cascode_q3_3 gnd npn13G2 Nx=1
xdump_q3_3 dmpq dq3 cascode_q3_3 gnd npn13G2 Nx=1
xbypass_sq3_3 sq3 gnd cap_cmim w=9.5u l=9.5u
xbypass_dq3_3 dq3 gnd cap_cmim w=9.5u l=9.5u
xinput_q3_4 cascode_q3_4 base_q gnd gnd npn13G2 Nx=1
xsignal_q3_4 outq sq3 cascode_q3_4 gnd npn13G2 Nx=1
xdump_q3_4 dmpq dq3 cascode_q3_4 gnd npn13G2 Nx=1
xbypass_sq3_4 sq3 gnd cap_cmim w=9.5u l=9.5u
xbypass_dq3_4 dq3 gnd cap_cmim w=9.5u l=9.5u
xinput_q3_5 cascode_q3_5 base_q gnd gnd npn13G2 Nx=1
xsignal_q3_5 outq sq3 cascode_q3_5 gnd npn13G2 Nx=1
xdump_q3_5 dmpq dq3 cascode_q3_5 gnd npn13G2 Nx=1
xbypass_sq3_5 sq3 gnd cap_cmim w=9.5u l=9.5u
xbypass_dq3_5 dq3 gnd cap_cmim w=9.5u l=9.5u
xinput_q3_6 cascode_q3_6 base_q gnd gnd npn13G2 Nx=1
xsignal_q3_6 outq sq3 cascode_q3_6 gnd npn13G2 Nx=1
xdump_q3_6 dmpq dq3 cascode_q3_6 gnd npn13G2 Nx=1
xbypass_sq3_6 sq3 gnd cap_cmim w=9.5u l=9.5u
xbypass_dq3_6 dq3 gnd cap_cmim w=9.5u l=9.5u
xinput_q3_7 cascode_q3_7 base_q gnd gnd npn13G2 Nx=1
xsignal_q3_7 outq sq3 cascode_q3_7 gnd npn13G2 Nx=1
xdump_q3_7 dmpq dq3 cascode_q3_7 gnd npn13G2 Nx=1
xbypass_sq3_7 sq3 gnd cap_cmim w=9.5u l=9.5u
xbypass_dq3_7 dq3 gnd cap_cmim w=9.5u l=9.5u

* Q slice 4, sixteen Nx=1 units at the vb_vga reference density
xpullup_sq4 vdd sq4 gnd rppd w=1u l=13.35u b=0   $ 3.5 kohm, 0.35 V at 100 uA
xpullup_dq4 vdd dq4 gnd rppd w=1u l=13.35u b=0
xinput_q4_0 cascode_q4_0 base_q gnd gnd npn13G2 Nx=1
xsignal_q4_0 outq sq4 cascode_q4_0 gnd npn13G2 Nx=1
xdump_q4_0 dmpq dq4 cascode_q4_0 gnd npn13G2 Nx=1
xbypass_sq4_0 sq4 gnd cap_cmim w=9.5u l=9.5u
xbypass_dq4_0 dq4 gnd cap_cmim w=9.5u l=9.5u
xinput_q4_1 cascode_q4_1 base_q gnd gnd npn13G2 Nx=1
xsignal_q4_1 outq sq4 cascode_q4_1 gnd npn13G2 Nx=1
xdump_q4_1 dmpq dq4 cascode_q4_1 gnd npn13G2 Nx=1
xbypass_sq4_1 sq4 gnd cap_cmim w=9.5u l=9.5u
xbypass_dq4_1 dq4 gnd cap_cmim w=9.5u l=9.5u
xinput_q4_2 cascode_q4_2 base_q gnd gnd npn13G2 Nx=1
xsignal_q4_2 outq sq4 cascode_q4_2 gnd npn13G2 Nx=1
xdump_q4_2 dmpq dq4 cascode_q4_2 gnd npn13G2 Nx=1
xbypass_sq4_2 sq4 gnd cap_cmim w=9.5u l=9.5u
xbypass_dq4_2 dq4 gnd cap_cmim w=9.5u l=9.5u
xinput_q4_3 cascode_q4_3 base_q gnd gnd npn13G2 Nx=1
xsignal_q4_3 outq sq4 cascode_q4_3 gnd npn13G2 Nx=1
xdump_q4_3 dmpq dq4 cascode_q4_3 gnd npn13G2 Nx=1
xbypass_sq4_3 sq4 gnd cap_cmim w=9.5u l=9.5u
xbypass_dq4_3 dq4 gnd cap_cmim w=9.5u l=9.5u
xinput_q4_4 cascode_q4_4 base_q gnd gnd npn13G2 Nx=1
xsignal_q4_4 outq sq4 cascode_q4_4 gnd npn13G2 Nx=1
xdump_q4_4 dmpq dq4 cascode_q4_4 gnd npn13G2 Nx=1
xbypass_sq4_4 sq4 gnd cap_cmim w=9.5u l=9.5u
xbypass_dq4_4 dq4 gnd cap_cmim w=9.5u l=9.5u
xinput_q4_5 cascode_q4_5 base_q gnd gnd npn13G2 Nx=1
xsignal_q4_5 outq sq4 cascode_q4_5 gnd npn13G2 Nx=1
xdump_q4_5 dmpq dq4 cascode_q4_5 gnd npn13G2 Nx=1
xbypass_sq4_5 sq4 gnd cap_cmim w=9.5u l=9.5u
xbypass_dq4_5 dq4 gnd cap_cmim w=9.5u l=9.5u
xinput_q4_6 cascode_q4_6 base_q gnd gnd npn13G2 Nx=1
xsignal_q4_6 outq sq4 cascode_q4_6 gnd npn13G2 Nx=1
xdump_q4_6 dmpq dq4 cascode_q4_6 gnd npn13G2 Nx=1
xbypass_sq4_6 sq4 gnd cap_cmim w=9.5u l=9.5u
xbypass_dq4_6 dq4 gnd cap_cmim w=9.5u l=9.5u
xinput_q4_7 cascode_q4_7 base_q gnd gnd npn13G2 Nx=1
xsignal_q4_7 outq sq4 cascode_q4_7 gnd npn13G2 Nx=1
xdump_q4_7 dmpq dq4 cascode_q4_7 gnd npn13G2 Nx=1
xbypass_sq4_7 sq4 gnd cap_cmim w=9.5u l=9.5u
xbypass_dq4_7 dq4 gnd cap_cmim w=9.5u l=9.5u
xinput_q4_8 cascode_q4_8 base_q gnd gnd npn13G2 Nx=1
xsignal_q4_8 outq sq4 cascode_q4_8 gnd npn13G2 Nx=1
xdump_q4_8 dmpq dq4 cascode_q4_8 gnd npn13G2 Nx=1
xbypass_sq4_8 sq4 gnd cap_cmim w=9.5u l=9.5u
xbypass_dq4_8 dq4 gnd cap_cmim w=9.5u l=9.5u
xinput_q4_9 cascode_q4_9 base_q gnd gnd npn13G2 Nx=1
xsignal_q4_9 outq sq4 cascode_q4_9 gnd npn13G2 Nx=1
xdump_q4_9 dmpq dq4 cascode_q4_9 gnd npn13G2 Nx=1
xbypass_sq4_9 sq4 gnd cap_cmim w=9.5u l=9.5u
xbypass_dq4_9 dq4 gnd cap_cmim w=9.5u l=9.5u
xinput_q4_10 cascode_q4_10 base_q gnd gnd npn13G2 Nx=1
xsignal_q4_10 outq sq4 cascode_q4_10 gnd npn13G2 Nx=1
xdump_q4_10 dmpq dq4 cascode_q4_10 gnd npn13G2 Nx=1
xbypass_sq4_10 sq4 gnd cap_cmim w=9.5u l=9.5u
xbypass_dq4_10 dq4 gnd cap_cmim w=9.5u l=9.5u
xinput_q4_11 cascode_q4_11 base_q gnd gnd npn13G2 Nx=1
xsignal_q4_11 outq sq4 cascode_q4_11 gnd npn13G2 Nx=1
xdump_q4_11 dmpq dq4 cascode_q4_11 gnd npn13G2 Nx=1
xbypass_sq4_11 sq4 gnd cap_cmim w=9.5u l=9.5u
xbypass_dq4_11 dq4 gnd cap_cmim w=9.5u l=9.5u
xinput_q4_12 cascode_q4_12 base_q gnd gnd npn13G2 Nx=1
xsignal_q4_12 outq sq4 cascode_q4_12 gnd npn13G2 Nx=1
xdump_q4_12 dmpq dq4 cascode_q4_12 gnd npn13G2 Nx=1
xbypass_sq4_12 sq4 gnd cap_cmim w=9.5u l=9.5u
xbypass_dq4_12 dq4 gnd cap_cmim w=9.5u l=9.5u
xinput_q4_13 cascode_q4_13 base_q gnd gnd npn13G2 Nx=1
xsignal_q4_13 outq sq4 cascode_q4_13 gnd npn13G2 Nx=1
xdump_q4_13 dmpq dq4 cascode_q4_13 gnd npn13G2 Nx=1
xbypass_sq4_13 sq4 gnd cap_cmim w=9.5u l=9.5u
xbypass_dq4_13 dq4 gnd cap_cmim w=9.5u l=9.5u
xinput_q4_14 cascode_q4_14 base_q gnd gnd npn13G2 Nx=1
xsignal_q4_14 outq sq4 cascode_q4_14 gnd npn13G2 Nx=1
xdump_q4_14 dmpq dq4 cascode_q4_14 gnd npn13G2 Nx=1
xbypass_sq4_14 sq4 gnd cap_cmim w=9.5u l=9.5u
xbypass_dq4_14 dq4 gnd cap_cmim w=9.5u l=9.5u
xinput_q4_15 cascode_q4_15 base_q gnd gnd npn13G2 Nx=1
xsignal_q4_15 outq sq4 cascode_q4_15 gnd npn13G2 Nx=1
xdump_q4_15 dmpq dq4 cascode_q4_15 gnd npn13G2 Nx=1
xbypass_sq4_15 sq4 gnd cap_cmim w=9.5u l=9.5u
xbypass_dq4_15 dq4 gnd cap_cmim w=9.5u l=9.5u
.ends vga_pair
