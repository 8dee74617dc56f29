# ring

The ring is three current-starved inverters. In each stage the starve pfets and nfets sit at the rails and a switching pair between them drives the stage's node. Each side's starve devices are two groups on the same inner node: 11 fast units on istarve_p or istarve_n, which copy the v2i's fast diodes one to one and carry the input's current, and 10 static units on istatic_p or istatic_n, which copy the filtered static diodes and carry the offset and trim current. The units are long (pfet L 1, nfet L 0.7), because the starve devices' flicker noise sets the ring's close-in phase noise. Each node carries a 4-bit binary bank of cap_mim_m3_1 units (1, 2, 4 and 8 units, each its own capacitor) and an equal tap inverter that drives p1, p2 or p3. A band bit at 1 closes its group's switches and adds its capacitors, so band 0 is the fastest band and band 15 the slowest.

A band bit at 0 opens the switches and turns on the group's follower, a minimum pfet from the node to the group's bottom plates. The plates then follow the node over the top of every cycle, so they never float. An off plate used to find its level through the switch's junction after every start of the ring, and the frequency crept at fixed vctrl for microseconds (see the failure note on holding the off bank plates). With the follower the frequency at fixed vctrl holds from the first cycles on: the blocks bench prints the change from 50 ns to 2 us after the start (ring_creep_band0_pct and ring_creep_band15_pct).

Asserting pd parks the nodes: n1 and n3 are pulled low and n2 high. The park devices are on every node, with the unused ones held off, so the three stages see the same load. The ring is meant to go down together with the v2i, whose pd releases the starve lines.

| Port | Direction | Description |
|---|---|---|
| band0 to band3 | in | bank code, band3 is the MSB; 1 adds capacitance |
| istarve_p | in | gate of the v2i's fast pfet diode |
| istarve_n | in | gate of the v2i's fast nfet diode |
| istatic_p | in | filtered gate of the v2i's static pfet diode |
| istatic_n | in | filtered gate of the v2i's static nfet diode |
| pd | in | 1 stops the ring and parks its nodes |
| p1 | out | tap of stage 1, to the divider |
| p2 | out | tap of stage 2, to the output buffer |
| p3 | out | tap of stage 3, to a dummy buffer |
| vdd, vss | supply | |

## Sizes

| Device | Size | Reason |
|---|---|---|
| starve pfet | 11 fast and 10 static x pfet_01v8_lvt W 3.5 L 1 | copies of the v2i's diode units; L 1 for flicker, and W held at 3.5 so that the inner node stays light (failure note on the wide starve units); lvt keeps headroom at ss and -40 C |
| starve nfet | 11 fast and 10 static x nfet_01v8 W 1.25 L 0.7 | copies of the v2i's diode units; L 0.7 for flicker, since L 0.9 lowered band 0 at ss |
| pull-up switch | pfet_01v8_lvt W 12 L 0.35 | its gate is much of the previous node's fixed load |
| pull-down switch | nfet_01v8_lvt W 10 L 0.15 | speed |
| bank unit | cap_mim_m3_1 2.9 x 2.9 um, about 19 fF | band 15 of the drawn ring at vdd/3 under 465 MHz at ff |
| bank switch | nfet_01v8 W 1 L 0.15 a unit | Ron x Cu near 10 ps |
| follower | pfet_01v8 W 0.42 L 0.15, one a group | its gate loads the node, so one a group, not one a unit |
| tap inverter | pfet W 1.5, nfet W 0.75, L 0.15 | drives an inverter of the next stage |

The switches trade the band ratio against the gain. A smaller switch gate widens the ratio of band 0 to band 15, which both ends of the range need, but at W 6 the switches limited band 0, its gain fell to 0.32 /V at ss and bands 0 and 1 stopped overlapping (see the failure note on the band ratio).

The taps are equal, but what they drive is not. p1 drives the divider's first cell, whose input is W 1.2 / 0.6, while p2 and p3 drive the output buffer and its dummy, W 1 / 0.5. The difference sits behind the tap inverters, so every ring node sees the same load, and only the edges at p1 are slightly slower. The ring benches load all three taps with the buffer's input.

## Layout

The ring is drawn by layout/ring.tcl (`make layout`, build/layout/ring.gds) with the kit's device generators in Magic, and signed off by signoff/ring.toml: DRC in the kit's KLayout deck and Magic's full rules, LVS in netgen and extraction with capacitance only. The cell is 69.8 x 52.7 um, 3676 um2 (the lvs check of signoff/ring.toml).

The three stages sit in a row. Each stage has, from the bottom, its static starve nfets above the vss rail, an inner vss rail, the fast starve nfets, the two-finger pull-down and pull-up, the fast starve pfets, an inner vdd rail and the static starve pfets under the vdd rail. Each group is one generator device of 11 or 10 fingers, and istarve_p, istatic_p, istarve_n and istatic_n each cross the three stages on one metal1 line. Side by side the two pfet groups of a stage would need about 27 um at L 1, against a stage pitch of 21.6 um, so they are stacked. Its 15-unit bank sits in four rows above the vdd rail. Each unit's switch sits under the free end of its own plate, and one unit of each group also holds the group's follower. Each node runs on a metal3 spine from its tap inverter up to its bank, and on its own metal4 track to the next stage's gates. The three tracks are equally long, 4 um apart, with vss shields between them, so the three nodes couple alike (node to node 1.2 to 1.3 fF). The tap inverters and park devices sit under the vss rail along the bottom edge, where p1, p2 and p3 leave on metal3.

![Ring layout](../plots/ring_layout.png)

The drawn ring runs well below its schematic, and below the schematic with the estimated wire loads that it carried before the drawing. In the extracted netlist each node has about 23 fF of wiring to other nets (9 fF of it to vss) against the 8 fF that was estimated, and each bottom plate 1.4 to 2.1 fF a unit against 0.6 fF. Because the follower ties an off plate to its node, the plate's wiring loads band 0 in full. The coupling of each node to its own plates (about 22 fF) only adds to the bank when it is switched in. The sizes above were therefore set on the extracted ring. The README gives the ratio of extracted to schematic frequency at every corner.

## Figures

From the clean-clone `.ci/run` on e7416ba (blocks bench, every corner; `signoff sim signoff/assure_lock.toml blocks` on a3c167a printed the same), the extracted ring driven by the V-to-I with its second input and the bias cell on their schematics, trim code 64, f measured at p1 over 10 cycles, each tap loaded by an inverter of pfet W 1 and nfet W 0.5 plus 2 fF. Each corner was run at -40, 27 and 125 C, and kv at the corner's own temperature uses the tracking thresholds 0.45 and 0.55 vdd.

| Figure | tt, 27 C | ss, 125 C | ff, -40 C |
|---|---|---|---|
| band 0 at mid-rail, own and slowest temperature (MHz) | 1282, 1280 | 1020, 972 | 1618, 1609 |
| band 15 at mid-rail, own and fastest temperature (MHz) | 281, 292 | 208, 208 | 390, 412 |
| lowest frequency, band 15 at vdd/3, worst temperature (MHz) | 218.2 | 159.4 | 300.3 |
| highest frequency, band 0 at 2vdd/3, worst temperature (MHz) | 1449 | 1151 | 1804 |
| kv at mid-rail over bands 0 to 15 (/V) | 0.68 to 0.88 | 0.58 to 0.83 | 0.73 to 0.89 |
| adjacent band overlap, smallest (% of the narrower span) | 57.8 | 50.2 | 63.4 |
| largest single trim step at 0.45 and 0.55 vdd (%) | 0.48 | 0.39 | 0.54 |
| drift at fixed codes over -40 to 125 C (+- %) | 4.2 | 6.1 | 4.5 |
| creep at fixed vctrl from 50 ns to 2 us, band 0 and band 15 (%, make block-extras on e03446f, the V-to-I before its second input; not rerun) | -0.017, -0.023 | 0.041, -0.006 | -0.032, -0.030 |
| clamped maximum, band 0, trim 127, vctrl at vdd, fastest temperature (MHz) | 1798 | 1358 | 2295 |
| ring and V-to-I power at 992 MHz, band nearest (mW) | 3.29 | 2.73 | 4.51 |

The gain is highest on the slow bands, where the ring is fully starved, and lowest on band 0, where the switches limit part of each transition. range_high keeps 16.0 % of margin at ss (1151 MHz). The bandwidth rows hold at every corner and every resting lock point with the 12.7 kOhm and 55 pF filter (README).

## Open items

- Band 15 at mid-rail reaches 414 MHz at ff at the worst temperature, under the architecture's budget of 465 MHz and under 512 MHz, so the search for N = 16 always has a band on either side of its target.
- The clamped maximum at ff sets the divider's test frequency (see the divider note).
- The extraction has no wire resistance (parasitics = "c").
