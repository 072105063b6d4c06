* I/Q buffer stage
.include models/coils.sp

.subckt buffer in out vdd vb gnd lload=25p

* Keep the bias resistor near 270 ohm. The bias block's replica makes up for
* the drop across this value only, so a change here must go there too.

* input coupling and bias
xcouple in base cap_cmim w=23u l=23u   $ 0.8 pF, under 3 ohm at 80 GHz
xbias vb base gnd rppd w=2u l=1.8u b=0   $ 270 ohm, about 1.3 mV of base-current drop
cw_base base gnd 3f

* gain device, six units
* The kit draws each npn13G2 instance's area with 10% sigma whatever its Nx,
* so six separate units carry about 4%. A single Nx=6 device set the I to Q
* skew that the trim must take up, through its current and its capacitance.
xamp0 fold base gnd gnd npn13G2 Nx=1   $ 0.76 mA each at the vb_buf reference density, six sized for noise at slow_hot
xamp1 fold base gnd gnd npn13G2 Nx=1
xamp2 fold base gnd gnd npn13G2 Nx=1
xamp3 fold base gnd gnd npn13G2 Nx=1
xamp4 fold base gnd gnd npn13G2 Nx=1
xamp5 fold base gnd gnd npn13G2 Nx=1
cw_fold fold gnd 2f

* cascode
* The common-base device holds the gain device's collector still, so the load
* tank no longer reaches the hybrid through the base-collector capacitance.
xcascode0 out cascode_base fold gnd npn13G2 Nx=1   $ six units, same density as the gain device
xcascode1 out cascode_base fold gnd npn13G2 Nx=1
xcascode2 out cascode_base fold gnd npn13G2 Nx=1
xcascode3 out cascode_base fold gnd npn13G2 Nx=1
xcascode4 out cascode_base fold gnd npn13G2 Nx=1
xcascode5 out cascode_base fold gnd npn13G2 Nx=1
xcascode_feed vdd cascode_base gnd rppd w=1u l=1u b=0   $ about 330 ohm, under 10 mV of base-current drop hot
xcascode_bypass cascode_base gnd cap_cmim w=26u l=26u   $ 1 pF, 2 ohm at 80 GHz

* load coil and local supply
* The coil returns to its own decoupled node, so that the tank current does not
* close a loop through the shared vdd line.
xload supply out coil l={lload}   $ 25 pH puts the tank at 77 to 85 GHz over the corners, a little high against the VGA node below the band
xsupply_feed vdd supply gnd rppd w=40u l=1.27u b=0   $ 10 ohm, 45 mV at 4.5 mA
xdecouple supply gnd cap_cmim w=36u l=36u   $ 2 pF, about 1 ohm at 80 GHz
cw_out out gnd 4f
.ends buffer
