* I/Q buffer stage
.include models/coils.sp

.subckt buffer in out vdd vb gnd lload=33p

* Keep the bias resistor near 270 ohm. The bias block's replica makes up for
* the drop across this value only, so a change here must go there too.

* input coupling and bias
xcouple in base cap_cmim w=23u l=23u   $ 0.8 pF, under 3 ohm at 80 GHz
xbias vb base gnd rppd w=2u l=1.8u b=0   $ 270 ohm, about 1.3 mV of base-current drop
cw_base base gnd 3f

* gain device
xamp out base gnd gnd npn13G2 Nx=6   $ 4.5 mA at the vb_buf reference density, sized for noise at slow_hot

* load coil and local supply
xload supply out coil l={lload}   $ 33 pH default tunes out the VGA input at 80 GHz
xdiode vdd vdd supply gnd npn13G2 Nx=12   $ same density as the gain device, VCE 0.7 to 1.2 V over the corners
xdecouple supply gnd cap_cmim w=36u l=36u   $ 2 pF, about 1 ohm at 80 GHz
cw_out out gnd 4f
.ends buffer
