* Gibrot bias generator
.subckt bias iref vdd gnd vb_buf vb_vga vb_int ntail

* The stage currents follow I27 (a T/T27 - (a - 1)) with a = 1.75, steeper
* than PTAT, so that the 80 GHz gain holds hot. The core diode takes a flat
* feed from iref and gives up the current of xslope, which runs from the
* core's top to a level made of forty Widlar currents in a resistor. The two
* meet at 27 C, so the slope current is zero there and the 27 C currents do not
* follow the sheet resistance. Only the slope current's denominator does.
*
* The kit draws the area of every npn13G2 instance with 10% sigma whatever its
* Nx, so every ratio below that matters is built from separate Nx=1 units or
* set by degeneration, and the resistors that set it are 4 um wide to keep
* their width error small.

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
* feed does not move with vdd.
xcore_sink sink_drain iref gnd gnd sg13_hv_nmos w=40u l=1u   $ half the reference, 50 uA
xsink_cascode core_mirror iref sink_drain gnd sg13_lv_nmos w=16u l=0.5u   $ low VT, drain of the sink at 0.41 V

* PMOS feed mirror
* Each source sits on 0.2 V of degeneration, so the feed ratio is set by the
* resistors rather than by the PMOS thresholds.
xcore_diode core_mirror core_mirror core_top vdd sg13_hv_pmos w=80u l=2u ng=2
xcore_diode_deg vdd core_top gnd rppd w=4u l=61.6u   $ 4 kohm, 0.2 V at 50 uA
xcore_source core_in core_mirror feed_top vdd sg13_hv_pmos w=80u l=2u ng=2   $ core feed, the 27 C core current
xcore_source_deg vdd feed_top gnd rppd w=4u l=61.6u
xwidlar_feed widlar_base core_mirror wfeed_top vdd sg13_hv_pmos w=80u l=2u ng=2   $ Widlar diode feed
xwidlar_feed_deg vdd wfeed_top gnd rppd w=4u l=61.6u

* core diode and its copy, four units each
* 8 VT of emitter degeneration divides the core-to-copy area error by nine.
xcore_q0 core_in core_in core_emit gnd npn13G2 Nx=1   $ 13 uA each at 27 C
xcore_q1 core_in core_in core_emit gnd npn13G2 Nx=1
xcore_q2 core_in core_in core_emit gnd npn13G2 Nx=1
xcore_q3 core_in core_in core_emit gnd npn13G2 Nx=1
xcore_deg core_emit gnd gnd rppd w=4u l=60.4u   $ 3.9 kohm, 0.21 V (8 VT) at 27 C
xcore_copy0 sum core_in copy_emit gnd npn13G2 Nx=1
xcore_copy1 sum core_in copy_emit gnd npn13G2 Nx=1
xcore_copy2 sum core_in copy_emit gnd npn13G2 Nx=1
xcore_copy3 sum core_in copy_emit gnd npn13G2 Nx=1
xcopy_deg copy_emit gnd gnd rppd w=4u l=60.4u   $ same as the core's

* Widlar cell, 8 diode units against 32 output units
* DeltaVBE is about 100 mV at 27 C, so the 4% area error of the two unit
* groups moves the Widlar current by about 1%, where a single 1:8 pair at
* 77 mV moved it by about 5%.
xwidlar_diode0 widlar_base widlar_base gnd gnd npn13G2 Nx=1   $ 6.6 uA each
xwidlar_diode1 widlar_base widlar_base gnd gnd npn13G2 Nx=1
xwidlar_diode2 widlar_base widlar_base gnd gnd npn13G2 Nx=1
xwidlar_diode3 widlar_base widlar_base gnd gnd npn13G2 Nx=1
xwidlar_diode4 widlar_base widlar_base gnd gnd npn13G2 Nx=1
xwidlar_diode5 widlar_base widlar_base gnd gnd npn13G2 Nx=1
xwidlar_diode6 widlar_base widlar_base gnd gnd npn13G2 Nx=1
xwidlar_diode7 widlar_base widlar_base gnd gnd npn13G2 Nx=1
xwidlar0 widlar_col widlar_base widlar_emit gnd npn13G2 Nx=1   $ 0.14 uA each
xwidlar1 widlar_col widlar_base widlar_emit gnd npn13G2 Nx=1
xwidlar2 widlar_col widlar_base widlar_emit gnd npn13G2 Nx=1
xwidlar3 widlar_col widlar_base widlar_emit gnd npn13G2 Nx=1
xwidlar4 widlar_col widlar_base widlar_emit gnd npn13G2 Nx=1
xwidlar5 widlar_col widlar_base widlar_emit gnd npn13G2 Nx=1
xwidlar6 widlar_col widlar_base widlar_emit gnd npn13G2 Nx=1
xwidlar7 widlar_col widlar_base widlar_emit gnd npn13G2 Nx=1
xwidlar8 widlar_col widlar_base widlar_emit gnd npn13G2 Nx=1
xwidlar9 widlar_col widlar_base widlar_emit gnd npn13G2 Nx=1
xwidlar10 widlar_col widlar_base widlar_emit gnd npn13G2 Nx=1
xwidlar11 widlar_col widlar_base widlar_emit gnd npn13G2 Nx=1
xwidlar12 widlar_col widlar_base widlar_emit gnd npn13G2 Nx=1
xwidlar13 widlar_col widlar_base widlar_emit gnd npn13G2 Nx=1
xwidlar14 widlar_col widlar_base widlar_emit gnd npn13G2 Nx=1
xwidlar15 widlar_col widlar_base widlar_emit gnd npn13G2 Nx=1
xwidlar16 widlar_col widlar_base widlar_emit gnd npn13G2 Nx=1
xwidlar17 widlar_col widlar_base widlar_emit gnd npn13G2 Nx=1
xwidlar18 widlar_col widlar_base widlar_emit gnd npn13G2 Nx=1
xwidlar19 widlar_col widlar_base widlar_emit gnd npn13G2 Nx=1
xwidlar20 widlar_col widlar_base widlar_emit gnd npn13G2 Nx=1
xwidlar21 widlar_col widlar_base widlar_emit gnd npn13G2 Nx=1
xwidlar22 widlar_col widlar_base widlar_emit gnd npn13G2 Nx=1
xwidlar23 widlar_col widlar_base widlar_emit gnd npn13G2 Nx=1
xwidlar24 widlar_col widlar_base widlar_emit gnd npn13G2 Nx=1
xwidlar25 widlar_col widlar_base widlar_emit gnd npn13G2 Nx=1
xwidlar26 widlar_col widlar_base widlar_emit gnd npn13G2 Nx=1
xwidlar27 widlar_col widlar_base widlar_emit gnd npn13G2 Nx=1
xwidlar28 widlar_col widlar_base widlar_emit gnd npn13G2 Nx=1
xwidlar29 widlar_col widlar_base widlar_emit gnd npn13G2 Nx=1
xwidlar30 widlar_col widlar_base widlar_emit gnd npn13G2 Nx=1
xwidlar31 widlar_col widlar_base widlar_emit gnd npn13G2 Nx=1
xwidlar_res widlar_emit gnd gnd rppd w=4u l=350.4u   $ 22 kohm, about 4.5 uA at 27 C

* Widlar current into the level
xptat_diode widlar_col widlar_col ptat_top vdd sg13_hv_pmos w=8u l=2u
xptat_deg vdd ptat_top gnd rppd w=4u l=308u   $ 20 kohm, 0.09 V at 4.5 uA
xptat_source level widlar_col ptat_src vdd sg13_hv_pmos w=320u l=2u ng=8   $ forty times the Widlar current
xptat_source_deg vdd ptat_src gnd rppd w=160u l=308u   $ 500 ohm

* level and slope resistors
* The level resistor's ratio to the Widlar resistor puts the level on the
* core's top at 27 C, and xslope sets a.
xlevel_res level gnd gnd rppd w=4u l=81.3u   $ 5.3 kohm, 0.94 V at 27 C
xslope core_in level gnd rppd w=4u l=38.8u   $ 2.5 kohm, sets a = 1.75 with the level and core resistors

* output mirror
* A wide, short diode keeps the sum node high enough that the copy's
* base-collector junction stays under 0.2 V forward at slow_hot.
xsum_diode sum sum vdd vdd sg13_hv_pmos w=122u l=1u ng=4   $ unit of the output mirror, 53 uA at 27 C

* buffer replica, two units
* Each replica base sits behind a resistor that makes up for the base current
* the stages draw from the output node and for the drop in their 270 ohm feeds.
xbuf_source vb_buf sum vdd vdd sg13_hv_pmos w=3465u l=1u ng=115   $ 1.55 mA at 27 C, two units at the stage density, 1% over the law at tt against the ss corners
xbuf_replica0 vb_buf buf_base gnd gnd npn13G2 Nx=1
xbuf_replica1 vb_buf buf_base gnd gnd npn13G2 Nx=1
xbuf_comp vb_buf buf_base gnd rppd w=1u l=3.75u   $ 1 kohm, two stages of six units on two units
xbuf_decap vb_buf gnd cap_cmim w=30u l=30u   $ 1.35 pF

* VGA replica, six units
xvga_source vb_vga sum vdd vdd sg13_hv_pmos w=1970u l=1u ng=66   $ 0.88 mA at 27 C, six units at the 145 uA unit density
xvga_replica0 vb_vga vga_base gnd gnd npn13G2 Nx=1
xvga_replica1 vb_vga vga_base gnd gnd npn13G2 Nx=1
xvga_replica2 vb_vga vga_base gnd gnd npn13G2 Nx=1
xvga_replica3 vb_vga vga_base gnd gnd npn13G2 Nx=1
xvga_replica4 vb_vga vga_base gnd gnd npn13G2 Nx=1
xvga_replica5 vb_vga vga_base gnd gnd npn13G2 Nx=1
xvga_comp vb_vga vga_base gnd rppd w=1u l=9.5u   $ 2.5 kohm, 62 units on six
xvga_decap vb_vga gnd cap_cmim w=30u l=30u

* interpolator replica
* One unit only, because each costs 1 mA and the typical power must stay
* under 57 mW.
xint_source vb_int sum vdd vdd sg13_hv_pmos w=2329u l=1u ng=77   $ 1.0 mA at 27 C, 2% over the law at tt against the ss corners
xint_replica vb_int int_base gnd gnd npn13G2 Nx=1   $ contract device
xint_comp vb_int int_base gnd rppd w=1u l=1.5u   $ 0.45 kohm, four Nx=2 sides
xint_decap vb_int gnd cap_cmim w=30u l=30u
.ends bias
