* Gibrot bias generator
.subckt bias iref vdd gnd vb_buf vb_vga vb_int ntail

* The stage currents follow I27 (a T/T27 - (a - 1)) with a = 1.75, steeper
* than PTAT, so that the 80 GHz gain holds hot. The core diode takes a flat
* feed from iref and gives up the current of xslope, which runs from its VBE to
* a level made of a Widlar current less a flat sink. That current is zero at
* 27 C, so xslope sets a alone and the 27 C currents do not move with it. Only
* the denominator of the slope current follows the sheet resistance, and the
* Widlar cell's log term puts the point where it drops out near 0 C.
* xslope: a = 2 at l=18u, 1.75 at l=24.2u, 1.5 at l=32.5u.

* reference input
* The drain resistor drops the reference VDS to about the bit-driver tail
* voltage, so the twelve sinks copy 100 uA despite channel-length modulation.
xref_drop iref ref_drain gnd rppd w=1u l=17u   $ 4.4 kohm, VDS near 0.35 V
xref_diode ref_drain iref gnd gnd sg13_hv_nmos w=80u l=1u   $ same as the bit-driver sink

* tail gate filter
xtail_filter iref ntail gnd rppd w=1u l=39u   $ 10 kohm, keeps switching kicks off iref
xtail_decap ntail gnd cap_cmim w=20u l=20u   $ 0.6 pF

* flat feeds from iref
* The cascode holds the feed sink's drain near the reference's 0.35 V, so the
* feed does not move with vdd: at -40 C the sum current is half the feed, and
* any feed error comes out doubled.
xcore_sink sink_drain iref gnd gnd sg13_hv_nmos w=40u l=1u   $ half the reference, 50 uA
xsink_cascode core_mirror iref sink_drain gnd sg13_lv_nmos w=16u l=0.5u   $ low VT, drain of the sink at 0.41 V
xcore_diode core_mirror core_mirror vdd vdd sg13_hv_pmos w=80u l=2u ng=2   $ long channel for unequal VSD
xcore_source core_in core_mirror vdd vdd sg13_hv_pmos w=80u l=2u ng=2   $ core feed, the 27 C sum current
xwidlar_feed widlar_base core_mirror vdd vdd sg13_hv_pmos w=80u l=2u ng=2   $ Widlar diode feed
xoffset_sink level iref gnd gnd sg13_hv_nmos w=58u l=1u   $ about 75 uA flat out of level, zeroes the slope current at 27 C

* core diode and its copy
xcore_q core_in core_in gnd gnd npn13G2 Nx=1   $ about 53 uA at 27 C, following the law over temperature
xcore_copy sum core_in gnd gnd npn13G2 Nx=1   $ same device, copies the core current to the output mirror

* Widlar cell, flat feed, so its current is DeltaVBE/R with a weak log term
xwidlar_diode widlar_base widlar_base gnd gnd npn13G2 Nx=1
xwidlar widlar_col widlar_base widlar_emit gnd npn13G2 Nx=8   $ 8:1 area for a wide DeltaVBE
xwidlar_res widlar_emit gnd gnd rppd w=1u l=15.3u   $ 3.96 kohm, about 20 uA at 27 C
xptat_diode widlar_col widlar_col vdd vdd sg13_hv_pmos w=32u l=2u   $ Widlar current into the PMOS mirror
xptat_source level widlar_col vdd vdd sg13_hv_pmos w=320u l=2u ng=8   $ ten times the Widlar current into level

* level and slope resistors
xlevel_res level gnd gnd rppd w=1u l=23.6u   $ 6.09 kohm, level at VBE at 27 C; its ratio to the Widlar resistor sets Vptat
xslope core_in level gnd rppd w=1u l=24.2u   $ 6.25 kohm, sets a = 1.75

* output mirror
xsum_diode sum sum vdd vdd sg13_hv_pmos w=61u l=2u ng=2   $ unit of the output mirror, sized for the 27 C stage currents

* buffer replica
* Each replica base sits behind a resistor that makes up for the base current
* the stages draw from the output node and for the drop in their 270 ohm feeds.
xbuf_source vb_buf sum vdd vdd sg13_hv_pmos w=856u l=2u ng=21   $ 0.76 mA at 27 C, 1.5% over the 4.5 mA ratio: the cascoded buffer falls short of the law most at the ss corners
xbuf_replica vb_buf buf_base gnd gnd npn13G2 Nx=1   $ contract device
xbuf_comp vb_buf buf_base gnd rppd w=1u l=7.5u   $ 2 kohm, two Nx=6 stages
xbuf_decap vb_buf gnd cap_cmim w=30u l=30u   $ 1.35 pF

* VGA replica
xvga_source vb_vga sum vdd vdd sg13_hv_pmos w=340u l=2u ng=9   $ 0.29 mA at 27 C
xvga_replica vb_vga vga_base gnd gnd npn13G2 Nx=2   $ contract density, halves the load share
xvga_comp vb_vga vga_base gnd rppd w=1u l=28.5u   $ 7.4 kohm, 62 Nx=1 units
xvga_decap vb_vga gnd cap_cmim w=30u l=30u

* interpolator replica
xint_source vb_int sum vdd vdd sg13_hv_pmos w=1144u l=2u ng=29   $ 1.0 mA at 27 C
xint_replica vb_int int_base gnd gnd npn13G2 Nx=1   $ contract device
xint_comp vb_int int_base gnd rppd w=1u l=1.5u   $ 0.45 kohm, four Nx=2 sides
xint_decap vb_int gnd cap_cmim w=30u l=30u
.ends bias
