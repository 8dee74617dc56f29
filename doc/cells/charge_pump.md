# charge_pump

The pump is a cascoded current-steering pump. Each half has four 10 uA source units in three groups (one always on, one for icp0, two for icp1), a cascode for each group and a steering pair. The units run all the time, also while the pump is disabled, and the pair sends their current either to out or to a dump node, so no node between a source and its switch ever swings when the pump turns on or off. dump is held at out by a two-stage buffer, so the steering node sits at the same voltage whichever path it feeds. In lock both halves steer to out together for the detector's reset pulse (0.42 to 0.66 ns), and between pulses the up current flows into dump and the dn current out of it.

## Design

- Mirrors. The bias cell sinks its reference current from iref, which is the bottom of a low-voltage cascode stack of two p units. The unit gates are taken from iref, below the cascode. One more p unit feeds the n mirror, built the same way. The cascode gates come from long diodes at 2.5 uA. Each unit group has its own cascode, sized for the same current density as the mirror input's cascode, so the units sit at the mirror input's source-drain voltage at every code. A single cascode for all four units carried twice that density at code 11 and pushed the units to the edge of saturation (failure note on the pump's top code).
- Code. A unit is on when its gate is steered to the mirror gate and off when it is pulled to the rail. Only icp0 and icp1 do this, and the first unit of each half is wired on.
- Enable. cp_en reaches the pump through the four steering switch gates alone. Each gate has its own driver, whose first gate takes cp_en, so while cp_en is low g_up and g_dn sit low and g_up_b and g_dn_b high, the dump state, whatever the drives do. The units, cascodes, bias and dump buffer therefore stay at their operating point while the pump is disabled, and enabling it moves none of them. The output is isolated by the two open switches, whose far sides sit at dump, which the buffer holds at out, so the off leakage is small. While disabled the pump still draws its current (20 uA at code 01), which runs from the up units through dump into the dn units.
- Start-up. vbpc is sunk through the n mirror, which is fed through a cascode on vbpc, so the bias loop can rest at zero current. A long nfet diode from vbpc to ground pulls it out of that state and is off at the working point.
- Steering pairs. The p pair is pfet_01v8_lvt, whose low threshold keeps it conducting with its gate near mid-rail. Both switches of a pair are on while their gates cross, so the steering node never floats.
- Switch drivers. Each switch gate is driven by two static gates placed beside its steering pair: a NAND with cp_en for g_up and g_dn, a NOR with cp_off for g_up_b and g_dn_b, then an inverter. The detector's drives are full swing and unskewed, and each one reaches only the first gate of its driver. The route from the detector therefore moves that gate's input edge alone, and the switch gates' edges come from the inverters beside them, whose load is the drawn gate and its short wire. The last inverters make the overlap. In the p half they pull down hard and pull up weakly, in the n half the reverse, so a switch turns on fast and off slowly. There is no latch, so every edge is an inverter delay and no regenerating pair decides when a switch turns (failure note on the drivers that read the detector's narrow drives).
- Dump buffer. An nfet_01v8_lvt pair with a pfet_01v8_lvt load feeds a pfet_01v8_lvt common-source stage with a 10 uA sink, compensated by a 1 pF Miller capacitor with 15 kOhm in series. The up and dn units differ by a few percent, and between pulses that difference flows into dump. A single-stage follower turned it into millivolts between dump and out, each worth about 2 ps of lock offset, while two stages keep it to microvolts. A 0.5 pF capacitor on dump holds it during pulses.

## Ports

| Port | Direction | Description |
|---|---|---|
| up, up_b | in | p steering drives (up_b low sends the up current to out) |
| dn, dn_b | in | n steering drives (dn high sends the dn current to out) |
| icp0, icp1 | in | 10, 20, 30, 40 uA for icp1 icp0 = 00, 01, 10, 11 |
| cp_en | in | 0 parks all four switch gates in the dump state and tri-states out, while the units keep running |
| iref | inout | the bias cell sinks 20 uA times vdd/1.8 from this node |
| out | out | to vctrl |
| vdd, vss | supply | |

## Sizes

- Units: pfet W 16, L 2 and nfet W 8, L 2. The area keeps the up and dn mismatch near 1.8 % (sigma).
- Group cascodes L 0.5 on both sides, W 2 for the always-on unit, W 2 for the icp0 unit and W 4 for the two icp1 units, so each carries 10 uA per 2 um of width at every code. The p mirror input's cascode is W 4 at 20 uA and the n one W 2 at 10 uA. The drains of all three sit on the steering node, and their charge is part of the detector's balance (detector note).
- Steering pairs: pfet_01v8_lvt W 2, L 0.35 and nfet_01v8 W 1, L 0.15. They are small because the charge held at the steering nodes, times the voltage between dump and out, is what reaches the loop at each change of path.
- Cascode bias diodes W 0.42, L 4, which leave about 0.3 V across the units.
- Buffer: pair W 16, L 2 (offset 0.4 mV, and 2.1 mV sigma over 16 mismatch samples at tt), load W 2, L 4 at high overdrive so that its mismatch counts little, tail 2.5 uA, second stage W 8, L 1 at 10 uA. Its loop crosses unity at 3.4 to 5 MHz with at least 70 degrees of margin at every corner and crossing over vdd/3 to 2vdd/3.
- Driver first gates, L 0.15: NAND pfets W 3 and series nfets W 3, NOR nfets W 1.5 and series pfets W 6 (drawn as two units of W 3). The NAND's single pull-up matches the NOR's single pull-down and the two series stacks match each other, so both halves see the same first-stage delay on their on and off edges, and the two gates switch at the same input level. Each output carries about 20 fF of drawn wire besides the last inverter, so these widths are twice those of a first cut that was fast enough on the schematic alone.
- Last inverters of the p half: nfet W 2.52, L 0.15 and pfet W 3, L 0.3. Of the n half: pfet W 4, L 0.15 and nfet W 1.5, L 0.3. The weak device's slow edge sets how long both switches share the current, so its threshold spread turns into charge, and it is drawn at twice the minimum length for area. It must also finish its swing well inside the shortest reset pulse. With a weak pfet W 1.68, L 0.35 and a weak nfet W 0.84, L 0.3, and half the first-stage widths, neither dump switch turned off in lock, and the transfer slope at lock rose to 3.0 to 4.4 times the pump current (figures below). The strong device turns its switch on well inside the weak edge.
- 5 fF and 2 fF wire load estimates on out and dump.

## Drawing

The layout script draws four rows of single-finger devices, bottom to top N1 (n sources, bias diodes, the buffer's input pair), N2 (n cascodes and steering pair, the n halves of the drivers, n code logic), P2 (the same for p) and P1 (p sources, bias, the buffer's load and output stage), with the two MIM capacitors to the right of the middle rows and the buffer's resistor to the left. Tracks run on metal2 above and below each row. A net on more than one row rises on metal3 in a channel left of the rows, except the drives and driver nodes, which rise in a space before each half's drivers and go on to the top edge. Every port is labelled on metal3 at the top edge.

The risers in the channel, from the rows outwards:

- vss, out, vdd, dump and a second vss riser, so that out and dump each run between two supply lines over their whole length. The shield riser meets only the tap straps of the n rows.
- buf_o, buf_d and iref, then the bias lines (vbn, vbnc, vbpc) and the unit source nodes.
- A vdd shield riser, which meets the tap straps of the p rows.
- The code logic (gn_b, gn_c, gp_b, gp_c, b_on, c_on, bit0_off, bit1_off), cp_off, icp0, icp1 and cp_en, furthest out.

On the tracks, out and dump (side by side where both have one) lie between a vss and a vdd track in every row region. Below N1 they sit on the far side of the gate tracks, so that no gate column of the sources crosses them. No enable, drive, driver or code net runs beside a bias line (vbn, vbnc, vbpc, iref), and a supply track lies between them where the order cannot change. dump reaches the hold capacitor and the resistor along its own track above N1, under a metal4 strap of the same net. The script stops on a track order that breaks these rules. Before this floorplan cp_en ran beside out and icp1 beside dump, and the pump kicked the loop at every enable (failure note on the enable kick of the drawn pump).

Extracted coupling from out and dump to the digital ports (fF), from `make pump-figures CORNER=tt` on c2889bb, the netlist of `make extracted`. The coupling does not depend on the corner.

| Net | cp_en | icp0 | icp1 | up | up_b | dn | dn_b |
|---|---|---|---|---|---|---|---|
| out | 0.092 | 0.067 | 0.061 | 0 | 0.008 | 0 | 0 |
| dump | 0.102 | 0.074 | 0.072 | 0.057 | 0.081 | 0.057 | 0.057 |

The same extraction before the new floorplan (345f12c) gave 7.92 fF from cp_en to out and 8.25 fF from icp1 to dump. The drawing is 123.0 x 105.1 um (12924 um2, the area figure of `signoff run signoff/charge_pump.toml` on c2889bb), against 121.6 x 96.6 um before. The shield tracks add the height.

## Measured figures

### Kicks on the drawn pump

The figures below are from the extracted pump of c2889bb, whose drawing is that of the present commit (557a4e0 changes comments only and extracts to the same netlist). The enable kick into the filter, the code-switch kick, the ripple and the spur come from `make pump-figures CORNER=C`. The enable kick into a held out and the transfer come from testbench cp_transfer on the extracted pump through the development simulator (`pump_transfer` of the blocks bench on `simulator(corner, folder, extracted ring, extracted pump)`, an uncommitted script), and the offset from `signoff run signoff/charge_pump.toml` (SIGNOFF PASS, the layout fault caught by lvs).

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Enable kick into the filter (fC) | -0.081 | 0.017 | -0.032 | under 1 |
| Enable kick into a held out, vdd/3, vdd/2 and 2vdd/3 (fC) | -0.04, -0.04, -0.04 | -0.01, -0.01, -0.01 | -0.06, -0.06, -0.06 | |
| Code-switch kick into a held out, worst of 11 to 00, 01 and 10 over vdd/3 to 2vdd/3 (fC) | -0.284 | -0.287 | -0.313 | under 1 |
| Static phase offset at vdd/3, vdd/2 and 2vdd/3 (ps) | 2.4, 8.6, 10.9 | 1.1, 6.8, 4.4 | 3.9, 7.6, 14.9 | +-120 |
| Transfer zero at vdd/2 (ps) | 8.2 | 6.0 | 10.1 | |
| Transfer slope at lock, vdd/2 (uA) | 30.2 | 23.5 | 38.4 | |
| 32 MHz ripple on vctrl in lock (uV) | 2.69 | 4.32 | 2.07 | |
| Reference spur (dBc) | -91.5 | -88.3 | -91.5 | |

The code-switch kick is largest when the code falls to 00 at vdd/3. It is taken into a held out, which bounds the charge that reaches the filter. The drawing before the new floorplan gave 14.8, 14.5 and 14.9 fC for the enable kick into a held out (table below), and -0.95 fC for the worst code-switch kick at tt (345f12c, the same testbench). The ripple was about 10 uV and the spur about -80 dBc on the same bench before (86afea3, below). With out and dump shielded but the bias lines not yet (364645b) the ripple at tt was still 9.43 uV, so most of it came from the drives and driver nodes beside vbn and vbpc.

The offset at every point has moved by +4 to +11 ps against the drawing of 3b24a88, and the transfer slope by +1.3, +1.2 and +0.2 uA. The offset moved with the shields of the bias lines, not with those of out and dump (364645b gives -6.8, -2.6 and 4.9 ps at tt). Where dn, pre_dn and g_dn ran beside vbn and vbpc they now run beside supply tracks, so each gained 1.7 to 2.3 fF to the supplies and lost 1.0 to 1.7 fF to vbn and vbpc. The pump testbench at tt on the present extraction (`simulator` of the development benches, uncommitted copies of the netlist) gives -5.9, -1.6 and 5.3 ps with the first fix's capacitances on the drive and driver nodes put back, and 0.3, 0.9 and 0.4 ps with only their capacitance to the supplies put back. The n half's driver nodes therefore move the offset by a few ps per fF. Out's and dump's added capacitance to the supplies, and the coupling between dump and buf_o that the new route removed, move it by under 0.05 ps. The slope has not been traced. The mismatch rows of the table below are from the drawing before. On this drawing, with the detector's delayed reset, the clean-clone `.ci/run` on 39b0185 gives -55.3 to 80.9, -83.0 to 110.4 and -33.8 to 68.5 ps (mean and 3 sigma of 12 samples, worst of the three lock points).

### Each half against pulse width, drawn

Each half was driven alone through two inverters sized as the detector's last ones (pfet W 3.36, nfet W 1.68, L 0.15) and 4 fF of route, with the other half's drives idle in the dump state and cp_en high. One pulse comes each reference cycle of 31.25 ns, the first width is repeated so that every read pulse follows another, and the charge is read into out held at vdd/3, vdd/2 and 2vdd/3 (testbench cp_width, run logs of `python3 -m benches.pump_width --workers 2` on 5374f41, whose printout stopped at the dn half and was mended in e371ec5, the extracted pump of 345f12c with its bias cell, development headers, each corner at its own temperature). The width is taken where the half's two drives cross, as the detector's reset pulse is. dQ/dw is taken between neighbouring widths (about 50 ps to 1.5 ns, thirteen widths) and given over the up half's current at the end of a 40 ns pulse at the same voltage. Peak and 5 % width are the worst of the three voltages, the other columns their range. The old reset is that of 345f12c (237, 306 and 183 ps at tt, ss and ff) and the new one that of 1d6aa5c (528, 655 and 416 ps).

| Corner, code | up current (uA) | up peak | up within 5 % from (ps) | up at the old reset | up at the new reset | dn peak | dn transient over from (ps) | dn at the old reset | dn at the new reset | dn at 1.35 ns |
|---|---|---|---|---|---|---|---|---|---|---|
| tt, 00 | 10.1 | 3.2 | 401 | 1.22 to 1.37 | 0.99 to 1.00 | 2.3 | 401 | 1.15 to 1.29 | 1.08 to 1.10 | 1.09 to 1.10 |
| tt, 01 | 20.1 | 3.1 | 300 | 1.24 to 1.33 | 1.01 | 2.1 | 249 | 1.12 to 1.18 | 1.05 to 1.06 | 1.06 |
| tt, 10 | 30.1 | 3.0 | 501 | 1.23 to 1.31 | 1.01 | 1.9 | 249 | 1.12 to 1.16 | 1.04 | 1.05 |
| tt, 11 | 40.1 | 2.8 | 300 | 1.24 to 1.28 | 1.02 | 1.9 | 249 | 1.10 to 1.15 | 1.03 | 1.04 to 1.05 |
| ss, 00 | 8.2 | 2.5 | 702 | 1.19 to 1.24 | 0.99 to 1.06 | 2.2 | 298 | 1.21 to 1.23 | 1.07 to 1.08 | 1.08 |
| ss, 01 | 16.3 | 2.6 | 400 | 1.19 to 1.22 | 1.00 to 1.02 | 2.5 | 298 | 1.14 to 1.18 | 1.04 to 1.05 | 1.04 to 1.05 |
| ss, 10 | 24.5 | 2.6 | 501 | 1.18 to 1.24 | 1.01 | 2.6 | 298 | 1.12 to 1.15 | 1.03 | 1.03 to 1.04 |
| ss, 11 | 32.6 | 2.6 | 400 | 1.20 to 1.23 | 1.01 to 1.02 | 2.6 | 298 | 1.10 to 1.13 | 1.02 to 1.03 | 1.02 to 1.04 |
| ff, 00 | 12.3 | 2.3 | 250 | 1.08 to 1.40 | 0.99 to 1.00 | 2.6 | 301 | 1.25 to 1.46 | 1.09 to 1.11 | 1.09 |
| ff, 01 | 24.6 | 2.3 | 250 | 1.19 to 1.41 | 1.00 to 1.01 | 2.6 | 301 | 1.21 to 1.31 | 1.06 | 1.07 |
| ff, 10 | 36.9 | 2.4 | 301 | 1.22 to 1.38 | 1.02 | 2.6 | 301 | 1.18 to 1.27 | 1.04 | 1.06 |
| ff, 11 | 49.1 | 2.4 | 250 | 1.24 to 1.35 | 1.01 | 2.6 | 301 | 1.17 to 1.25 | 1.04 | 1.05 to 1.06 |

A half carries almost nothing until its drives have been apart for about 100 ps, because the switch drivers beside the steering pairs take 100 to 150 ps to move the switch gates and a narrower pulse does not make them swing fully. Its charge then catches up with the current within the next 100 to 200 ps, so dQ/dw peaks at 2 to 3 times the current near 150 to 200 ps. The up half is within 5 % of its current from 250 to 300 ps at ff, 300 to 500 ps at tt and 400 to 700 ps at ss, where the slowest is code 00 at 2vdd/3. The detector's reset is set from this (detector note).

The dn half's turn-on transient is over by 250 to 400 ps as well, but its dQ/dw stays 2 to 10 % above the current out to 1.5 ns, most at the lowest code. While a dn pulse lasts, the parked up half sends its whole current into dump and nothing takes it out. dump rose from 0.89 to 1.41 V over the 40 ns pulse at tt and code 01, while in the up half's runs it fell by 0.13 V and came back, since the buffer can raise its pull-up current but has only its fixed sink to pull down. We take the dn half's excess for this testbench's, because in lock both halves leave dump together. It has not been measured with the up half on as well.

At ss the narrowest pulse (a 70 ps source pulse) never makes the drives cross, and the sweep starts from the next width there.

### Switch drivers, drawn

The figures below are from the extracted pump of 3b24a88, with the detector, bias cell and filter from their schematics and 4 fF of route on each drive unless a row says otherwise. The offset rows come from `signoff run signoff/charge_pump.toml` (SIGNOFF PASS) and the mismatch rows from `signoff sim signoff/assure_lock.toml pump --corner C`, 12 fixed-seed samples, each corner run alone. The wiring row is the pump testbench with its four route capacitors removed or set to 16 fF, in uncommitted copies run through `signoff sim` at one corner. The transfer slope is taken from testbench cp_transfer on the extracted pump (`simulator(corner, folder, extracted pump)` of the development benches, then `sim.run`), at the zero of the charge at vdd/2, as the loop model's transfer takes it.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Static phase offset at vdd/3, vdd/2 and 2vdd/3 (ps) | -6.1, -2.0, 5.9 | -8.4, -4.0, 0.2 | -3.5, -1.5, 8.5 | +-120 |
| With mismatch, mean (ps) | 4.2 | -3.2 | 7.1 | |
| With mismatch, sigma (ps) | 16.9 | 21.9 | 12.1 | |
| With mismatch, mean - 3 sigma to mean + 3 sigma (ps) | -46.5 to 54.9 | -69.0 to 62.7 | -29.1 to 43.3 | +-120 |
| Offset at vdd/2 with 0, 4 and 16 fF on each drive (ps) | -1.3, -2.0, -4.5 | -2.0, -4.0, -7.2 | -1.9, -1.5, -1.0 | |
| Transfer slope at lock, vdd/2 (uA) | 28.9 | 22.3 | 38.2 | |
| Enable kick into a held out, vdd/2 (fC) | 14.8 | 14.5 | 14.9 | |
| Power of detector and pump (uW) | 212.0 | 177.9 | 254.6 | 200 at tt |

The mismatch rows take the worst of the three lock points in each sample, which is 2vdd/3 in most. With the pass gates the CI run on b3496db gave -72.1 to 62.1, -92.1 to 48.3 and -60.7 to 63.4 ps (design review, RV22), so the drivers do not widen the spread, and the wiring row moves by 3.2, 5.1 and 0.9 ps at tt, ss and ff over 0 to 16 fF. The slope is 1.4 times the code 01 current at tt and 1.6 times at ff (20.0 and 24.5 uA in the blocks bench on 5584212), near the 28.1, 24.1 and 31.3 uA of the pump with pass gates in the same runs, so the loop's excess gain (design review RV24) is still open. The power has risen from the 176.9 uW that the pump with pass gates gave on its schematic at tt (a177a85), mostly because every driver node and detector drive carries 15 to 20 fF of drawn wire and switches once a cycle. The detector and pump therefore miss their 200 uW at tt. The drawing is 121.6 x 96.6 um (11743 um2, the area figure of the same sign-off run), against 96.8 x 83.6 um (8090 um2) for the pump with pass gates at 4ef6017. The longer middle rows push the two capacitors to the right, and the drivers' tracks and wider devices add height.

A first cut (uncommitted, the same commands) had half the first-stage widths, a weak pfet W 1.68, L 0.35 and a weak nfet W 0.84, L 0.3, and the detector's last inverters at pfet W 2.52, nfet W 1.26. It passed the same rows (offset 3.8, -3.4 and 6.3 ps, mismatch -24.6 to 32.5, -44.6 to 45.7 and -13.1 to 31.2 ps), but at zero phase error at tt the dump switch gate of the p half rose only to 0.47 V and that of the n half fell only to 1.33 V, so neither dump switch turned off in lock. Its transfer slope was 70.1, 49.2 and 108.4 uA at tt, ss and ff. The same cut on its schematic gave 23.4 uA at tt, because the drawn wire on the driver nodes was missing there.

### The present pump, drawn and schematic

The pump's own figures at each corner on its extracted layout beside its schematic. The extracted columns come from `make pump-figures CORNER=C` on c2889bb, and the schematic columns from `make pump-figures CORNER=C PUMP=schematic` on 86afea3, whose cells and testbenches are those of c2889bb (development headers, each corner at its own temperature, the extracted ring in both). Currents are at vdd/2 from a bench sink of 20 uA times vdd/1.8, the mismatch is the worst over vdd/3 to 2vdd/3, the leakage is at 125 C at every corner, and the spur takes the extracted ring's gain at 992 MHz and trim 64 (632.8, 569.8 and 821.4 MHz/V at tt, ss and ff, band 2, 0 and 4).

| Figure | tt extracted | tt schematic | ss extracted | ss schematic | ff extracted | ff schematic |
|---|---|---|---|---|---|---|
| up at codes 00, 01, 10, 11 (uA) | 10.00, 19.99, 29.99, 39.98 | 10.01, 20.01, 29.99, 39.99 | 9.50, 18.99, 28.47, 37.92 | 9.50, 19.00, 28.47, 37.93 | 10.50, 20.99, 31.49, 41.99 | 10.51, 21.02, 31.50, 42.01 |
| dn at codes 00, 01, 10, 11 (uA) | 10.00, 20.00, 30.00, 40.00 | 10.01, 20.02, 30.05, 40.06 | 9.50, 19.00, 28.49, 37.98 | 9.51, 19.01, 28.53, 38.03 | 10.50, 21.01, 31.51, 42.01 | 10.52, 21.03, 31.58, 42.10 |
| up and dn mismatch, codes 00, 01, 10, 11 (%) | 0.16, 0.22, 0.31, 0.42 | 0.16, 0.23, 0.47, 0.57 | 0.43, 0.62, 0.91, 1.35 | 0.45, 0.66, 1.11, 1.62 | 0.11, 0.12, 0.13, 0.15 | 0.12, 0.12, 0.35, 0.32 |
| off leakage at 125 C (nA) | 0.0098 | 0.0098 | 0.0099 | 0.0098 | 0.0098 | 0.0097 |
| enable kick, vctrl step (mV) | -0.0205 | -0.0072 | -0.0072 | -0.0036 | -0.0243 | -0.0050 |
| enable kick, charge into the filter (fC) | -0.081 | 0.041 | 0.017 | 0.010 | -0.032 | 0.044 |
| 32 MHz ripple on vctrl in lock (uV) | 2.69 | 3.66 | 4.32 | 5.20 | 2.07 | 4.78 |
| reference spur (dBc) | -91.5 | -88.8 | -88.3 | -86.7 | -91.5 | -84.2 |

The currents, their match and the leakage are those of the drawing before the new floorplan, to the last digit. That drawing (86afea3) gave an enable kick of 2.65, 2.68 and 2.52 mV (10.06, 9.54 and 10.43 fC into the filter), 10.15, 11.07 and 9.92 uV of ripple and a spur of -80.0, -80.1 and -77.9 dBc at tt, ss and ff. The extracted ripple now lies below the schematic's. The code-switch kick (table above) has no schematic figure, because testbench cp_code_kick on the schematic pump had not finished at tt after 37 minutes of CPU, where the extracted pump takes under 3 minutes. The loop bench's model takes the kick that the transfer testbench gives into a held out, and the plant the charge of this testbench, which reaches the filter. The spur here takes the gain at the lock point of 992 MHz, where the blocks bench takes it at mid-rail.

### History: the pump with pass gates, drawn and schematic

The pump's own figures at each corner on its extracted layout beside its schematic, from `make pump-figures CORNER=C` and `make pump-figures CORNER=C PUMP=schematic` in a clean clone of 85c5d3f, whose pump had pass gates and clamps in place of the switch drivers (development headers, each corner at its own temperature, the extracted ring in both). Currents are at vdd/2 from a bench sink of 20 uA times vdd/1.8, the mismatch is the worst over vdd/3 to 2vdd/3, the leakage is at 125 C at every corner, and the spur takes the extracted ring's gain at 992 MHz and trim 64 (632.8, 569.8 and 821.4 MHz/V at tt, ss and ff, band 2, 0 and 4).

| Figure | tt extracted | tt schematic | ss extracted | ss schematic | ff extracted | ff schematic |
|---|---|---|---|---|---|---|
| up at codes 00, 01, 10, 11 (uA) | 10.00, 19.99, 29.99, 39.98 | 10.01, 20.01, 29.99, 39.99 | 9.50, 18.99, 28.47, 37.92 | 9.50, 19.00, 28.47, 37.93 | 10.50, 20.99, 31.49, 41.99 | 10.51, 21.02, 31.50, 42.01 |
| dn at codes 00, 01, 10, 11 (uA) | 10.00, 20.00, 30.00, 40.00 | 10.01, 20.02, 30.05, 40.06 | 9.50, 19.00, 28.49, 37.98 | 9.51, 19.01, 28.53, 38.03 | 10.50, 21.01, 31.51, 42.01 | 10.52, 21.03, 31.58, 42.10 |
| up and dn mismatch, codes 00, 01, 10, 11 (%) | 0.16, 0.22, 0.31, 0.42 | 0.16, 0.23, 0.47, 0.57 | 0.43, 0.62, 0.91, 1.35 | 0.45, 0.66, 1.11, 1.62 | 0.11, 0.12, 0.13, 0.15 | 0.12, 0.12, 0.35, 0.32 |
| off leakage at 125 C (nA) | 0.0098 | 0.0098 | 0.0099 | 0.0098 | 0.0098 | 0.0097 |
| enable kick, vctrl step (mV) | 2.11 | -0.0075 | 2.11 | -0.0035 | 2.04 | -0.0066 |
| enable kick, charge into the filter (fC) | 7.93 | 0.072 | 7.58 | 0.010 | 8.35 | 0.052 |
| 32 MHz ripple on vctrl in lock (uV) | 5.64 | 3.88 | 5.81 | 4.44 | 4.35 | 2.02 |
| reference spur (dBc) | -85.1 | -88.3 | -85.7 | -88.1 | -85.1 | -91.7 |

The drawing adds the enable kick. On the schematic it is a few microvolts, and on the extraction about 2 mV. The loop bench's model takes the 11.8 and 11.5 fC that the transfer testbench gives into a held out at tt and ss, and the plant the 7.6 to 8.4 fC of this testbench, which reach the filter. Its cause has not been traced, and a larger dump capacitor does not remove it (attempts record on the loop gain). The spur here takes the gain at the lock point of 992 MHz, where the blocks bench takes it at mid-rail, so the extracted spur at ss reads 1 dB above the sign-off's -86.8 dBc.

### History

The figures below come from the schematic at commit a177a85 and from circuits before it, with each corner at its own temperature (tt 27 C, ss 125 C, ff -40 C) unless a row says otherwise. The locked offset bench then locked at vdd/2 alone, with no route on the drives.

Pump alone, testbench cp_dc (iref from a bench sink of 20 uA times vdd/1.8), run as `python3 -m benches.dev benches/decks/cp_dc.spice --corner C -D 'IREF=iref iref 0 {20u*vdd/1.8}'`. The leakage row is at 125 C in every column (`--temp 125` at tt and ff).

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| up, dn at code 01, vdd/2 (uA) | 20.01, 20.02 | 19.00, 19.01 | 21.02, 21.03 | |
| up and dn mismatch over vdd/3 to 2vdd/3, code 01 (%) | 0.23 | 0.66 | 0.12 | 5 |
| up and dn mismatch over vdd/3 to 2vdd/3, worst code (%) | 0.57 (11) | 1.62 (11) | 0.35 (10) | 5 |
| up at codes 00 to 11 (uA) | 10.0, 20.0, 30.0, 40.0 | 9.5, 19.0, 28.5, 37.9 | 10.5, 21.0, 31.5, 42.0 | |
| dn at codes 00 to 11 (uA) | 10.0, 20.0, 30.1, 40.1 | 9.5, 19.0, 28.5, 38.0 | 10.5, 21.0, 31.6, 42.1 | |
| Off leakage at 125 C (nA) | 0.010 | 0.010 | 0.010 | 1 |

The code currents are at vdd/2. The leakage is the larger of two cases, drives idle and dn held on, which read the same because the drives no longer reach the switches while cp_en is low.

The mismatch at every code was also taken at the corner crossings, both from the bench sink and with the bias cell feeding iref (its netlist as the blocks bench places it, BIAS_FOR_PUMP). The crossing points use the transistor corner's header with the passive corner's resistor and capacitor models and the point's supply and temperature, made by crossing_header() of the corner crossings bench, with cp_dc on the schematics of commit a177a85. Worst up and dn mismatch over vdd/3 to 2vdd/3 (%):

| Point (transistors, passives, vdd, temperature) | iref | code 00 | code 01 | code 10 | code 11 |
|---|---|---|---|---|---|
| tt, tt, 1.8 V, 27 C | sink | 0.16 | 0.23 | 0.47 | 0.57 |
| ss, ss, 1.71 V, 125 C | sink | 0.45 | 0.66 | 1.11 | 1.62 |
| ff, ff, 1.89 V, -40 C | sink | 0.12 | 0.12 | 0.35 | 0.32 |
| ss, ss, 1.71 V, -40 C | sink | 0.12 | 0.17 | 0.52 | 0.63 |
| ff, ff, 1.71 V, 125 C | sink | 0.41 | 1.03 | 1.26 | 1.33 |
| tt, tt, 1.8 V, 27 C | bias cell | 0.16 | 0.23 | 0.47 | 0.57 |
| ss, ss, 1.71 V, 125 C | bias cell | 0.34 | 0.46 | 0.77 | 1.01 |
| ff, ff, 1.89 V, -40 C | bias cell | 0.12 | 0.14 | 0.37 | 0.38 |
| ss, ss, 1.71 V, -40 C | bias cell | 0.11 | 0.14 | 0.46 | 0.51 |
| ff, ff, 1.71 V, 125 C | bias cell | 0.46 | 0.91 | 1.14 | 1.23 |
| ss, ff, 1.71 V, 125 C | bias cell | 0.59 | 0.96 | 1.69 | 2.76 |
| ff, ss, 1.89 V, -40 C | bias cell | 0.13 | 0.13 | 0.37 | 0.32 |

The bias cell delivers the most current at ss with low resistors (21.7 uA at code 01, up 42.3 and dn 43.4 uA at 2vdd/3 and code 11), which is the case nearest the budget. With one cascode for all four units the same sink runs gave 5.68 % at ss and 125 C and 6.19 % at ss, 1.71 V and -40 C at code 11 (failure note on the pump's top code).

Charge balance with the detector, testbench cp_offset (zero phase error, out held through the loop filter at the given control voltage), run as `python3 -m benches.dev benches/decks/cp_offset.spice --corner C`. The figure is the lock offset that the net charge implies, with fdiv ahead of ref counted negative.

| Control voltage | tt | ss | ff |
|---|---|---|---|
| vdd/3 (ps) | -7.5 | -7.0 | -9.9 |
| vdd/2 (ps) | 2.9 | 1.3 | 0.1 |
| 2vdd/3 (ps) | 1.8 | -1.3 | 0.1 |

With one cascode for all units and the detector's dn pull-downs at W 0.84 the same testbench gave -9.1, 2.9 and 0.5 ps at tt, -6.4, 3.2 and 1.5 ps at ss and -13.3, 0.0 and -4.2 ps at ff.

The table above is the schematic pump's. On the drawn pump with its switch drivers, extracted, the same testbench gives the figures below (`make block-extras CORNER=C` on commit 7409200, which runs it on the extracted ring and pump; the blocks bench no longer runs it, because no row judges it). The last column gives the drawn pump with pass gates at tt, ss and ff (the same target on e03446f).

| Control voltage, extracted pump | tt | ss | ff | tt, ss, ff with pass gates |
|---|---|---|---|---|
| vdd/3 (ps) | -9.9 | -11.6 | -8.5 | -13.8, -27.6, -10.0 |
| vdd/2 (ps) | -2.5 | -2.4 | -5.4 | -3.1, -12.4, 2.9 |
| 2vdd/3 (ps) | 9.2 | 2.5 | 12.0 | 3.8, -12.7, 12.6 |

Turn-on, testbench cp_kick. cp_en and pfd_en rise together through bench inverters while ref and fdiv idle low, so the detector never fires. The pump is fed by the real bias cell and loaded by the loop filter, control_ref, both window comparators and the V-to-I, which drives a running ring with the divider and output buffers on its outputs, as in the loop. The step is the 5 ns average of vctrl 20 ns after the enable minus the one before it, and the charge is the running integral of the filter current, averaged over the same windows so the ring ripple cancels. Both are signed, positive raising vctrl, and the blocks bench prints them as cp_kick_mv and cp_kick_fc.

| Figure | tt | ss | ff |
|---|---|---|---|
| vctrl step (mV) | -0.0063 | -0.0028 | -0.0093 |
| Charge into the filter (fC) | -0.004 | -0.038 | -0.270 |

Before the units and cascodes were left running, the same testbench gave 4.14, 3.18 and 4.74 mV (10.8, 8.6 and 12.2 fC). What is left is of the order of the ring ripple on vctrl (about 0.2 mV peak to peak), and the charge leaving the pump itself is under 0.01 fC at every corner. These figures are from the circuit before the group cascodes and have not been rerun.

In lock, testbench pump (real bias cell, loop filter, a stand-in oscillator whose edge follows vc1, last 16 of 28 cycles, 20 ps maximum step). With 12 fixed-seed mismatch samples at each corner, as sign-off runs it (`signoff sim signoff/assure_lock.toml pump --corner C`, commit a177a85, schematic):

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Static phase offset, mean (ps) | 0.3 | -2.9 | 1.0 | |
| Static phase offset, sigma (ps) | 12.2 | 18.0 | 8.7 | |
| Mean - 3 sigma to mean + 3 sigma (ps) | -36.2 to 36.8 | -57.0 to 51.1 | -25.0 to 26.9 | +-120 |
| Power of detector and pump, mean of the samples (uW) | 176.9 | 145.1 | 217.0 | 200 at tt |

Before the group cascodes the tt run gave a mean of 2.0 ps and a sigma of 9.2 ps (-25.7 to 29.7 ps), and the first circuit a mean of 2.8 ps and a sigma of 6.7 ps. The spread has grown with each change in the pulse path (the pass gates in the switch drives, the detector's output inverters and the group cascodes) and has not been traced to a device.

Without mismatch, the same testbench at each corner (`python3 -m benches.dev benches/pump.spice --corner C`, commit a177a85):

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Static phase offset (ps) | 2.2 | 0.9 | 1.7 | 120 |
| Power of detector and pump (uW) | 176 | 145 | 216 | 200 at tt |

Before the group cascodes these were 2.6, 2.9 and 0.9 ps and 177, 146 and 217 uW.

Reference spur from the same locked loop (testbench spur, 32 MHz component of vctrl) with an assumed oscillator gain of 496 MHz/V (kv of 0.5 /V at 992 MHz), on the circuit before the group cascodes: -108.5 dBc at tt, -97.4 dBc at ss and -99.8 dBc at ff, against -32 dBc at ss. It has not been rerun on this circuit.

The split of the mismatch spread between pump and detector has not been rerun on this circuit.

With the real bias cell, iref sits at 0.59 V at tt, 0.64 V at ss, 0.58 V at ff, 0.41 V at ss and -40 C and 0.81 V at ff and 125 C. The ss, -40 C value is below the 0.5 V that the bias cell's note gives for its outputs, but its iref_cp output still matches its iref_v2i output within 0.1 % there.
