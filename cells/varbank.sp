* Varactor bank
.subckt varbank rf b0 b1 b2 gnd

* Gate feeds
* Feed each gate through 10 kohm and hold it at RF ground with its own cap.
* The RF current then returns through the cap, not through the logic driver.
xfeed0 b0 gate0 gnd rppd w=0.5u l=20u   $ 10 kohm, isolates the driver
xfeed1 b1 gate1 gnd rppd w=0.5u l=20u   $ 10 kohm, isolates the driver
xfeed2 b2 gate2 gnd rppd w=0.5u l=20u   $ 10 kohm, isolates the driver

* Gate bypass caps
xbypass0 gate0 gnd cap_cmim w=6.93u l=6.93u   $ 74 fF, ten times the bit 0 varactor
xbypass1 gate1 gnd cap_cmim w=9.8u l=9.8u   $ 146 fF, twice bit 0
xbypass2 gate2 gnd cap_cmim w=13.86u l=13.86u   $ 291 fF, four times bit 0

* Binary-weighted varactors
* Source and drain sit on rf at 0 V. A bit at vddd inverts the channel, a bit at
* 0 V leaves it depleted. The 0.2 um length trades tuning ratio against
* channel loss.
xvaractor0 rf gate0 rf gnd sg13_lv_nmos w=2.25u l=0.2u ng=2   $ weight 1, about 3.7 fF step, half again the first width to take up the I to Q skew of mismatch
xvaractor1 rf gate1 rf gnd sg13_lv_nmos w=4.5u l=0.2u ng=4   $ weight 2
xvaractor2 rf gate2 rf gnd sg13_lv_nmos w=9u l=0.2u ng=8   $ weight 4

.ends varbank
