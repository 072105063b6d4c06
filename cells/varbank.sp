* Quadrature trim varactor bank
.subckt varbank rf b0 b1 b2 gnd

* A bit at vddd inverts the channel under its gate and adds capacitance on rf.
* Source and drain sit on rf at 0 V, so the gate must see an AC ground. Each
* gate therefore gets a bypass capacitor of more than ten times its inverted
* capacitance, fed from its bit through a high-value rppd.

* bit 0, one unit
xvar0 rf gate0 rf gnd sg13_lv_nmos w=0.62u l=0.32u ng=1   $ 0.32 um gate for a Cmax/Cmin near 3.5
xfeed0 b0 gate0 gnd rppd w=0.5u l=18u b=0   $ 9.6 kohm
xbypass0 gate0 gnd cap_cmim w=5u l=5u   $ 38 fF

* bit 1, two units
xvar1 rf gate1 rf gnd sg13_lv_nmos w=1.24u l=0.32u ng=2
xfeed1 b1 gate1 gnd rppd w=0.5u l=18u b=0
xbypass1 gate1 gnd cap_cmim w=7.1u l=7.1u   $ 76 fF

* bit 2, four units
xvar2 rf gate2 rf gnd sg13_lv_nmos w=2.48u l=0.32u ng=4
xfeed2 b2 gate2 gnd rppd w=0.5u l=18u b=0
xbypass2 gate2 gnd cap_cmim w=10u l=10u   $ 150 fF

cw_rf rf gnd 1f
.ends varbank
