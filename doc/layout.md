# Layout of the drawn core

The VGA pair and the interpolator are the drawn core. Each is placed and wired by a short Magic Tcl script in layout/, from the kit's npn13G2 cell and Magic's cap_cmim and rppd generators, and `make layout` writes build/layout/CELL.gds. The coils and transformers stay outside the core as the lumped models of the top level, so every RF port of a drawn block is a short stub on the block edge where a coil lead lands.

## Floor plan of vga_pair

The block holds two VGAs, mirrored about its vertical centre line. The I VGA sits on the left and the Q VGA on the right, so outi leaves on the left edge and outq on the right edge, each towards its own VGA transformer. The inputs ini and inq enter on the bottom edge from the buffers, and the twenty steering bases enter on the top edge from the bit drivers. The dump collectors dmpi and dmpq leave on the top edge, where the top level ties them to vdd.

Each VGA is one array of 32 unit sites in 4 rows of 8: the 31 units of its five slices and one dummy unit. A unit is a column of three npn13G2 Nx=1 devices (input at the bottom, then signal and dump) under its two bypass caps, and its site is 10.9 um wide and 22.8 um tall, set by the caps. Slices are spread over the array in common centroid about its centre: slice 4 takes every other site in a checkerboard, and the other slices take pairs of sites that mirror each other through the centre, down to slice 0 and the dummy on the two central sites. In alternate columns the signal and dump devices exchange places, so the signal and dump devices of every slice with two or more units share one centroid. Slice 0 has one unit, and its pair cannot be common-centroid with Nx=1 devices. Its pair is fully switched (0.35 V apart), so their mismatch moves no weight. A column of dummy devices, shorted to gnd, closes each row end.

### Steering-base bypass

Each steering base needs a low impedance at 80 GHz, because an off pair passes the cascode-node signal to outi through its base. The schematic had 600 fF on each base of each unit (20 um by 20 um of MIM, 124 caps and 50,700 um2 for the pair). Placed beside the array these caps would reach their bases through 50 to 90 um of wire, about 50 to 90 pH, which resonates with 600 fF near 25 GHz and turns the bypass into 25 to 45 ohm of inductance at 80 GHz. Interleaved in the array they would stretch outi to about 170 um.

The bypass is therefore stacked over the array. MIM lies between Metal5 and TopMetal1, above the devices and their Metal1 to Metal4 wiring, so each unit carries its two caps directly over itself. The base climbs beside its cap, in the gap between rows, through a via stack with nine cuts a level to the cap's TopMetal1 plate, because one Via1 to Via4 cut is about 9 ohm against the cap's 14 ohm at 80 GHz. The Metal5 plates of all caps join one ground sheet over the array, which drops to the input emitters' ground line of every row between the columns and at both row ends. A cap of 9.5 um by 9.5 um holds about 137 fF and needs a 10.9 um by 11.4 um site with its Metal5 enclosure and spacing, so two caps set the unit site. The stub of about 5 to 10 pH and the cap stay capacitive below their resonance at 140 to 190 GHz, so the cap acts as about 160 fF at 80 GHz.

Less bypass leaks more. On the schematic at tt the VGA block bench moves from 10.6 to about 18 degrees of phase spread over codes 1 to 31, and full-code gain falls by about 0.4 dB. Calibration keeps the measured vector of every code, so the spread itself costs no state error. What matters is its drift over temperature and supply with the codes unchanged, and the shifter rows at the corners were rerun on the smaller caps before the floor plan was fixed (see the design notes). The MIM of the pair falls to about 11,200 um2, and an element to about 20,800 um2, so four elements need about 83,000 um2 against the kit's recommended 174,800 um2 for a whole chip (MIM.gR).

The base pull-ups (3.5 kohm rppd, one per steering base) sit in a row along the top edge, where the bit-driver lines arrive. The largest steering base (slice 4) carries 16 units, about 2.35 pF with the devices, so it settles with an 8.2 ns time constant, about 38 ns to 1%.

### Output and input nets

In each row the signal collectors join on a 0.5 um Metal3 line, and the four rows join on a TopMetal2 spine over the outer dummy column, fed at its middle, where outi leaves the block towards the VGA transformer beside it. The spine is thick and wide, about 0.5 pH per um. The collector current is spread along the rows and the spine, so the inductance seen from the feed is about a third of each line's, and the two halves of the spine share it. The dump collectors are joined the same way, 5.8 um from the outi lines, on a spine over the inner dummy column that leaves at the top edge. Even so, outi carries about 87 fF of wiring, most of it the fringe of the four row lines to the ground sheet and the substrate. A grounded Metal3 shield runs between each outi row line and its dump row line, and each dump node has a 1 pF cap beside its spine, tied to the ground sheet, because a dump node that swings through its wire to vdd feeds the input to outi past the steering pairs. The input bases join on a Metal4 grid fed from the coupling cap at the bottom edge, and each unit's cascode node stays inside its unit. The cascode nodes and the input base nets carry their schematic names as labels, so that the benches can probe them in the extracted netlist.

The VGA output tank is the VGA transformer's primary against the collector capacitance at outi, and the outi wire is part of that tank. Magic extracts capacitance only, so the wire's inductance is modelled at the top level as a coil between the block's outi port and the primary. The wiring capacitance and the wire together pulled the tank to about 60 GHz with the 30 pH primary, so the transformer was retuned on the extracted block by sweeping its primary and secondary at tt. An 8 pH primary and a 150 pH secondary gave 11.2, 11.7 and 10.9 dB at 76, 80 and 84 GHz into the interpolator pair, about 3.5 dB under the schematic's, and the design uses a 10 pH primary (12.5, 11.6 and 10.0 dB), which centres the tank lower so that the fast corner stays inside its band limit. Every RF net and stub of each block is listed below with its drawn length and the inductance it implies.

## Floor plan of interp

The interpolator holds two Gilbert halves, I above and Q below, mirrored about the block's horizontal centre line, in 54.1 um by 66.4 um. In each half the four quad devices form one row (a+, b+, b-, a-), so the a side (a+ and a-) and the b side (b+ and b-) share one centroid, and the pair devices form the row next to it, each under the two quad devices whose emitters it feeds. All twelve devices are npn13G2 Nx=2. The four Metal3 collector columns run between the halves to two TopMetal2 lines, outp and outn, 2 um apart, which leave on the right edge towards the output transformer. Columns a+ and b- tap outp and columns b+ and a- tap outn, so both selects see the same output path length.

The pair bases enter on the left edge at the pair rows. ip runs on Metal4 with in on Metal5 straight above it (and qp with qn below), and ip folds back beside itself so that both lines are 40 um long. The centre tap vb is decoupled by two 0.8 pF strips along the top and bottom edges, over the pull-ups, and reaches them from a pad on the left edge through a TopMetal2 spine. Each quad base has two 190 fF bypass caps, one stacked over each of its two devices, because one 380 fF cap over one end would reach the far device through about 25 pH and turn inductive at 80 GHz. Every RF path changes layer through via arrays, because one Via1 to Via4 cut is about 9 ohm. The 100 ohm damping rppd sits between the outn and outp collector columns, next to the ground strap at the block's centre, so that it loads the quad collectors before the output lines.

The outp and outn lines and the input lines add their inductance in series with the transformers, and they are modelled at the top level in the same way as outi. The output transformer was retuned around them to a 70 pH primary, and later to 40 pH, which centres the interpolator's tank on the band over the corners.

## RF nets and their inductance

The table is taken from the drawn layouts. Wire inductance is estimated at about 1 pH per um for narrow Metal1 to Metal4 lines and 0.5 pH per um for wide TopMetal2, and at a third of that where the current is collected evenly along a line. Lines that end on a block port are modelled as coils in the top level's netlist. The others stay inside the block, where capacitance-only extraction cannot see them, so they are listed with their estimates and are not in any simulated figure.

| block | net | drawn length (um) | metal | estimated inductance (pH) | where it is accounted |
|---|---|---|---|---|---|
| interp | outp and outn, quad collector to pin | 7 to 47 of TopMetal2 after 10.6 to 13.4 of Metal3 | Metal3 2 um, TopMetal2 2.6 um | 14 to 37 a device, 52 for the differential loop of any select | xwire_op and xwire_on, 26 pH each |
| interp | ip, in, qp, qn, pin to pair base | 40.1 each, matched within 0.1 | Metal4 and Metal5 1 um | 40 | xwire_ip, xwire_in, xwire_qp, xwire_qn, 40 pH each |
| interp | i_col_p, i_col_n, q_col_p, q_col_n | 6.2 shared and 6.7 to each quad emitter | Metal2 2 um | 13 a branch | not modelled |
| interp | quad-base stub to its cap (8) | 7 | Metal1 3.8 um, TopMetal1 | 5 to 7, resonant near 140 GHz with 190 fF | not modelled |
| interp | vb to its strips | 23 to each strip | TopMetal2 3 um | 6 at the pin | not modelled |
| interp | pair emitters to the ground sheet | 1 to 2 | via stacks | 1 to 2 | not modelled |
| vga_pair | outi and outq row lines (4 a side) | 88 each, fed at the outer end | Metal3 0.5 um | 29 each, 7 for the four in parallel | in xwire_outi and xwire_outq |
| vga_pair | outi and outq spine and pin stub | 72.6 fed at its middle, and 3.4 | TopMetal2 4 um | 3 and 1.7 | in xwire_outi and xwire_outq, 12 pH in all |
| vga_pair | dmpi and dmpq row lines and spine to the top pin | 4 rows of 88, spine 102 | Metal3 0.7 um, TopMetal2 4 um | 7 and 27 | xwire_dmpi and xwire_dmpq, 34 pH each |
| vga_pair | base_i and base_q, coupling cap to the row lines | 82 of trunk, 4 rows of 78 fed near the middle | Metal4 1 um, Metal3 0.8 um | 34 and 2 | not modelled |
| vga_pair | ini and inq stubs | 13 | TopMetal1 3 um | 6.5 | not modelled |
| vga_pair | cascode node in each unit | 1.9 of Metal1 and 9.3 of Metal2 | 0.4 um | 5 to the middle emitter, 11 to the upper | not modelled |
| vga_pair | steering-base stub to its cap, each unit | 11.9 (middle base), 8.5 (upper base) | Metal1 0.6 um, nine cuts a level | 12 and 8.5, resonant near 110 GHz with 137 fF | not modelled |
| vga_pair | cap to emitter ground return | up to 13 of Metal5 sheet and 5.5 of Metal2 | Metal5 sheet, Metal2 1.2 um | about 8 | not modelled |
