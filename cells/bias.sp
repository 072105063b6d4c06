* Gibrot bias generator
.subckt bias iref vdd gnd vb_buf vb_vga vb_int ntail

* reference input
* The drain resistor drops the reference VDS to about the bit-driver tail
* voltage, so the twelve sinks copy 100 uA despite channel-length modulation.
xref_drop iref ref_drain gnd rppd w=1u l=17u   $ 4.4 kohm, VDS near 0.35 V
xref_diode ref_drain iref gnd gnd sg13_hv_nmos w=80u l=1u   $ same as the bit-driver sink

* tail gate filter
xtail_filter iref ntail gnd rppd w=1u l=39u   $ 10 kohm, keeps switching kicks off iref
xtail_decap ntail gnd cap_cmim w=20u l=20u   $ 0.6 pF

* core feed
xcore_sink core_mirror iref gnd gnd sg13_hv_nmos w=40u l=1u   $ half the reference, 50 uA
xcore_diode core_mirror core_mirror vdd vdd sg13_hv_pmos w=80u l=2u ng=2   $ long channel for unequal VSD
xcore_source core_in core_mirror vdd vdd sg13_hv_pmos w=80u l=2u ng=2

* PTAT core
* The shunt takes VBE/R from the 50 uA feed and the Widlar pair adds DeltaVBE/R,
* so the sum rises with absolute temperature. The two resistor currents are
* balanced at 27 C, so the sheet-resistance spread cancels there.
xcore_diode_q core_in core_in gnd gnd npn13G2 Nx=1   $ about 17 uA at 27 C
xcore_shunt core_in gnd gnd rppd w=1u l=76u   $ 19.6 kohm, sets the temperature slope
xcore_copy sum core_in gnd gnd npn13G2 Nx=1
xwidlar_a sum core_in widlar_emit_a gnd npn13G2 Nx=10   $ largest area for the widest DeltaVBE
xwidlar_res_a widlar_emit_a gnd gnd rppd w=1u l=7.6u   $ 2 kohm, about 25 uA at 27 C
xwidlar_b sum core_in widlar_emit_b gnd npn13G2 Nx=10
xwidlar_res_b widlar_emit_b gnd gnd rppd w=1u l=7.6u
xsum_diode sum sum vdd vdd sg13_hv_pmos w=80u l=2u ng=2   $ unit of the output mirror

* buffer replica
* Each replica base sits behind a resistor that makes up for the base current
* the stages draw from the output node and for the drop in their 270 ohm feeds.
xbuf_source vb_buf sum vdd vdd sg13_hv_pmos w=844u l=2u ng=21   $ 0.75 mA
xbuf_replica vb_buf buf_base gnd gnd npn13G2 Nx=1   $ contract device
xbuf_comp vb_buf buf_base gnd rppd w=1u l=7.5u   $ 2 kohm, two Nx=6 stages
xbuf_decap vb_buf gnd cap_cmim w=30u l=30u   $ 1.35 pF

* VGA replica
xvga_source vb_vga sum vdd vdd sg13_hv_pmos w=340u l=2u ng=9   $ 0.29 mA
xvga_replica vb_vga vga_base gnd gnd npn13G2 Nx=2   $ contract density, halves the load share
xvga_comp vb_vga vga_base gnd rppd w=1u l=28.5u   $ 7.4 kohm, 62 Nx=1 units
xvga_decap vb_vga gnd cap_cmim w=30u l=30u

* interpolator replica
xint_source vb_int sum vdd vdd sg13_hv_pmos w=1144u l=2u ng=29   $ 1.0 mA
xint_replica vb_int int_base gnd gnd npn13G2 Nx=1   $ contract device
xint_comp vb_int int_base gnd rppd w=1u l=1.5u   $ 0.45 kohm, four Nx=2 sides
xint_decap vb_int gnd cap_cmim w=30u l=30u
.ends bias
