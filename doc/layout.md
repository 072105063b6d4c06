# Layout of the drawn core

The VGA pair and the interpolator are the drawn core. Each is placed and wired by a short Magic Tcl script in layout/, from the kit's npn13G2 cell and Magic's cap_cmim and rppd generators, and `make layout` writes build/layout/CELL.gds. The coils and transformers stay outside the core as the lumped models of the top level, so every RF port of a drawn block is a short stub on the block edge where a coil lead lands.

## Floor plan of vga_pair

The block holds two VGAs, mirrored about its vertical centre line. The I VGA sits on the left and the Q VGA on the right, so outi leaves on the left edge and outq on the right edge, each towards its own VGA transformer. The inputs ini and inq enter on the bottom edge from the buffers, and the twenty steering bases enter on the top edge from the bit drivers. The dump collectors dmpi and dmpq leave on the top edge, where the top level ties them to vdd.

Each VGA is one array of 32 unit sites in 4 rows of 8: the 31 units of its five slices and one dummy unit. A unit is a column of three npn13G2 Nx=1 devices (input at the bottom, then signal and dump) under its two bypass caps, and its site is 10.9 um wide and 22.8 um tall, set by the caps. Slices are spread over the array in common centroid about its centre: slice 4 takes every other site in a checkerboard, and the other slices take pairs of sites that mirror each other through the centre, down to slice 0 and the dummy on the two central sites. In alternate columns the signal and dump devices exchange places, so the signal and dump devices of every slice with two or more units share one centroid. Slice 0 has one unit, and its pair cannot be common-centroid with Nx=1 devices. Its pair is fully switched (0.35 V apart), so their mismatch moves no weight. A column of dummy devices, shorted to gnd, closes each row end.

### Steering-base bypass

Each steering base needs a low impedance at 80 GHz, because an off pair passes the cascode-node signal to outi through its base. The schematic had 600 fF on each base of each unit (20 um by 20 um of MIM, 124 caps and 50,700 um2 for the pair). Placed beside the array these caps would reach their bases through 50 to 90 um of wire, about 50 to 90 pH, which resonates with 600 fF near 25 GHz and turns the bypass into 25 to 45 ohm of inductance at 80 GHz. Interleaved in the array they would stretch outi to about 170 um.

The bypass is therefore stacked over the array. MIM lies between Metal5 and TopMetal1, above the devices and their Metal1 to Metal4 wiring, so each unit carries its two caps directly over itself. The base reaches its cap's Metal5 plate through a via stack on a Metal5 tab beside the cap, because Via4 must stay 0.81 um clear of the MIM. The other plate joins a TopMetal1 ground sheet that covers the array and drops to the input emitters' ground at every row end. A cap of 9.5 um by 9.5 um holds about 137 fF and needs a 10.9 um by 11.4 um site with its Metal5 enclosure and spacing, so two caps set the unit site. The stub of about 5 to 10 pH and the cap stay capacitive below their resonance at 140 to 190 GHz, so the cap acts as about 160 fF at 80 GHz.

Less bypass leaks more. On the schematic at tt the VGA block bench moves from 10.6 to about 18 degrees of phase spread over codes 1 to 31, and full-code gain falls by about 0.4 dB. Calibration keeps the measured vector of every code, so the spread itself costs no state error. What matters is its drift over temperature and supply with the codes unchanged, and the shifter rows at the corners were rerun on the smaller caps before the floor plan was fixed (see the design notes). The MIM of the pair falls to about 11,200 um2, and an element to about 20,800 um2, so four elements need about 83,000 um2 against the kit's recommended 174,800 um2 for a whole chip (MIM.gR).

The base pull-ups (3.5 kohm rppd, one per steering base) sit in a row along the top edge, where the bit-driver lines arrive. The largest steering base (slice 4) carries 16 units, about 2.35 pF with the devices, so it settles with an 8.2 ns time constant, about 38 ns to 1%.

### Output and input nets

In each row the signal collectors join on a wide Metal3 and Metal4 line, and the four rows join on a TopMetal2 spine along the array's outer edge, fed at its middle, where outi leaves the block towards the VGA transformer beside it. The spine is thick and wide, about 0.5 pH per um. The collector current is spread along the rows and the spine, so the inductance seen from the feed is about a third of each line's, and the two halves of the spine share it. The dump collectors are joined the same way on the array's other edge. The input bases join on a Metal4 grid fed from the coupling cap at the bottom edge, and each unit's cascode node stays inside its unit. The cascode nodes and the input base nets carry their schematic names as labels, so that the benches can probe them in the extracted netlist.

The VGA output tank is the VGA transformer's primary against the collector capacitance at outi, and the outi wire is part of that tank. Magic extracts capacitance only, so the wire's inductance is modelled at the top level as a coil between the block's outi port and the primary, and the primary is retuned around it. Every RF net and stub of each block is listed below with its drawn length and the inductance it implies.

## Floor plan of interp

The interpolator holds two Gilbert halves, I above and Q below, mirrored about the block's horizontal centre line. In each half the four quad devices form one row (a+, b+, b-, a-), so the a side (a+ and a-) and the b side (b+ and b-) share one centroid, and the pair devices form the row next to it, each under the two quad devices whose emitters it feeds. All twelve devices are npn13G2 Nx=2. outp and outn run between the halves on Metal3 and leave on the right edge towards the output transformer. The pair bases enter on the left edge from the VGA transformers' secondaries (ip and in above, qp and qn below), and the centre tap vb is decoupled by its 1.9 pF cap at the left edge, where the secondaries' centre taps land. Each quad base has two 190 fF bypass caps, one stacked over each of its two devices, because one 380 fF cap over one end would reach the far device through about 25 pH and turn inductive at 80 GHz. The pull-ups sit on the far edges.

The outp and outn wires add their inductance in series with the output transformer's primary, which is modelled at the top level in the same way.

## RF nets and their inductance

The table is filled from the drawn layouts. Wire inductance is taken as about 1 pH per um for narrow Metal1 to Metal4 lines and 0.5 pH per um for wide TopMetal2.

| block | net | drawn length (um) | metal | estimated inductance (pH) | where it is accounted |
|---|---|---|---|---|---|
