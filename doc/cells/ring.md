# ring

The ring is three current-starved inverters. In each stage a starve pfet and a starve nfet sit at the rails and the switching pair between them drives the stage output. The starve devices are 18 units of the same geometry as the v2i's output diodes, which are three units each, so every stage carries 6 times the current of an output diode. Each stage output carries a 4-bit binary bank of cap_mim_m3_1 units (1, 2, 4 and 8 units), each switched to vss by an nfet driven by its band bit, and an equal tap inverter that drives p1, p2 or p3. A band bit at 1 adds its capacitors, so band 0 is the fastest band and band 15 the slowest.

Asserting pd parks the nodes: n1 and n3 are pulled low and n2 high. The park devices are on every node, with the unused ones held off, so the three stages see the same load. The park devices overpower one stage's starve current, but the ring is meant to go down together with the v2i, whose pd releases the starve lines. In testbench ring_pd (schematic, band 3, trim 64, vctrl at vdd/2, one pd line to both cells) the last edge at p1 came 1.1 ns after pd rose at tt, 2.1 ns at ss and 0.8 ns at ff, and the nodes then sat at n1 = 0, n2 = vdd and n3 = 0. The supply current of both cells in pd was 22.7 uA at tt, of which 20 uA is the bias cell's own branch through the iref diode.

| Port | Direction | Description |
|---|---|---|
| band0 to band3 | in | bank code, band3 is the MSB; 1 adds capacitance |
| istarve_p | in | gate of the v2i pfet output diode |
| istarve_n | in | gate of the v2i nfet output diode |
| pd | in | 1 stops the ring and parks its nodes |
| p1 | out | tap of stage 1, to the divider |
| p2 | out | tap of stage 2, to the output buffer |
| p3 | out | tap of stage 3, to a dummy load equal to the others |
| vdd, vss | supply | |

## Sizes

| Device | Size | Reason |
|---|---|---|
| starve pfet | 18 x pfet_01v8_lvt W 3.5 L 0.35 | 6 times the v2i pfet diode of 3 units; lvt keeps headroom at ss and -40 C |
| starve nfet | 18 x nfet_01v8 W 1.25 L 0.3 | 6 times the v2i nfet diode of 3 units; twice minimum length for flicker |
| pull-up switch | pfet_01v8_lvt W 16 L 0.35 | turns on early in the slow input edge, so the starve current sets the delay |
| pull-down switch | nfet_01v8_lvt W 8 L 0.15 | speed |
| bank unit | cap_mim_m3_1 2.6 x 2.6 um, about 15 fF | band ratio, see below |
| bank switch | nfet_01v8 W 1 L 0.15 a unit, scaled with its caps | Ron x Cu near 10 ps |
| tap inverter | pfet W 1.5, nfet W 0.75, L 0.15 | drives an inverter of the next stage |
| wire load | 4 fF on each ring node | estimate |

A fit of the tt mid-rail frequencies to f ~ (1 + x b)^-a gives x = 0.23 and a = 1.01, so the unit is about 0.23 of the stage's own load rather than the 0.18 of the architecture budget. The larger unit is deliberate. At fixed codes and bench current, band 0 at ss runs at 0.82 of its tt frequency, and band 15 at ff reaches 1.47 of its tt frequency (at 125 C). Meeting both ends then needs a band-0 to band-15 ratio of at least 4.0 at tt. We have 4.5, which leaves 7.7 % at the ss end and 4.7 % at the ff end. The cost is a first band step (band 0 to 1) of 22.5 % at tt instead of 18 %. The steps fall below 18 % from band 2 to 3 and reach 5.4 % at band 14 to 15.

Power-down uses its own small inverter for pd_b. The bank bottom plates of a switched-off unit float and follow the output. They sit between about -0.3 V and vdd, which the junction leakage of the off switch tolerates.

## Figures

From the schematic, testbench ring_tune driven by benches/oscillator.py (v2i and ring together, iref from a bench sink of 20 uA times vdd/1.8, each tap loaded by an inverter of pfet W 1 and nfet W 0.5 plus 2 fF, trim code 64, f measured at p1 over 10 cycles after start-up). Each corner was run at -40, 27 and 125 C, and kv at the corner's own temperature uses the tracking thresholds 0.45 and 0.55 vdd.

| Figure | tt, 27 C | ss, 125 C | ff, -40 C | Target |
|---|---|---|---|---|
| band 0 at mid-rail (MHz) | 1362 | 1120 | 1646 | about 1450 at tt, at least 1040 at ss |
| band 0 at mid-rail, slowest of -40, 27, 125 C (MHz) | 1319 | 1120 | 1593 | at least 1040 |
| band 15 at mid-rail (MHz) | 302 | 236 | 401 | about 400 at tt, at most 465 at ff |
| band 15 at mid-rail, fastest of -40, 27, 125 C (MHz) | 322 | 236 | 444 | at most 465 |
| lowest frequency, band 15 at vdd/3, worst temperature (MHz) | 270 | 201 | 368 | at most 512 |
| highest frequency, band 0 at 2vdd/3, worst temperature (MHz) | 1473 | 1236 | 1799 | at least 992 |
| kv at mid-rail over bands 0 to 15 (/V) | 0.493 to 0.617 | 0.388 to 0.519 | 0.598 to 0.695 | 0.4 to 0.6 |
| kv over vdd/2 +- vdd/12 at -40 C (/V) | 0.53 to 0.68 | 0.51 to 0.69 | 0.60 to 0.69 | |
| kv over vdd/2 +- vdd/12 at 27 C (/V) | 0.49 to 0.62 | 0.45 to 0.61 | 0.55 to 0.63 | |
| kv over vdd/2 +- vdd/12 at 125 C (/V) | 0.42 to 0.52 | 0.39 to 0.52 | 0.45 to 0.53 | |
| span over the window, all bands and temperatures (% of mid-rail) | 25 to 41 | 22 to 39 | 28 to 43 | about 30 |
| adjacent band overlap, smallest (% of the narrower span) | 34.3 | 14.7 | 51.8 | at least 10 |
| trim LSB at mid-rail, code 63 to 64 (%) | 0.32 (band 2), 0.34 (band 7) | 0.28 (band 1), 0.32 (band 5) | 0.34 (band 3), 0.35 (band 11) | about 0.4 |
| trim at code 0 and 127 against 64, mid-rail (%) | -22.3 / +18.7, -23.3 / +20.3 | -20.2 / +15.8, -22.5 / +18.6 | -22.9 / +20.3, -23.0 / +21.0 | about -25 / +25 |
| largest single trim step at 0.45 and 0.55 vdd (%) | 0.56 | 0.55 | 0.54 | under 0.6, specification 1 |
| drift at fixed codes over -40 to 125 C (+- %) | 8.8 | 11.6 | 8.1 | 12 |
| clamped maximum at -40, 27, 125 C (MHz) | 2035, 1925, 1784 | 1597, 1562, 1473 | 2461, 2308, 2175 | reported |
| ring and v2i power at trim 64, mid-rail, band nearest 992 MHz (mW) | 1.28 (band 2, 934 MHz) | 1.04 (band 1, 916 MHz) | 1.67 (band 3, 1009 MHz) | 2.5 at tt |

The kv row misses the architecture budget of 0.5 /V within 20 % at every corner, narrowly at tt (0.617 on band 15) and clearly at ss (0.388 on band 0) and ff (0.695 on band 15). See the open items below. The trim LSB was set below the budgeted 0.4 %, because the step from code 0 to 1 at the lower tracking threshold is 1.7 times the mid-code LSB and must stay under 0.6 %.

The table above was taken with the previous V-to-I (fully binary trim, single-unit output diodes). With the segmented trim, three-unit output diodes and the bias cell in place of the bench sink, the ring sweep of benches/oscillator.py gave the following at tt and at ss (schematic, trim 64 unless stated, the corner's own temperature only). The ff corner has not been rerun.

| Figure | tt, 27 C | ss, 125 C | Target |
|---|---|---|---|
| lowest frequency, band 15 at vdd/3 (MHz) | 237.7 | 180.5 | at most 512 |
| highest frequency, band 0 at 2vdd/3 (MHz) | 1505 | 1167 | at least 992 |
| adjacent band overlap, smallest (%) | 43.4 | 26.8 | at least 10 |
| kv at mid-rail over bands 0 to 15 (/V) | 0.541 to 0.631 | 0.461 to 0.578 | 0.4 to 0.6 |
| trim LSB at mid-rail, code 63 to 64 (%) | 0.39 (band 1), 0.42 (band 7) | 0.30 (band 0), 0.37 (band 4) | 0.3 to 0.35 |
| trim at code 0 and 127 against 64, mid-rail (%) | -27.1 / +22.1, -28.1 / +24.6 | -21.7 / +16.6, -25.4 / +21.1 | about -20 / +18 or wider |
| largest single trim step at 0.45 and 0.55 vdd (%) | 0.72 | 0.65 | under 0.6, specification 1 |
| clamped maximum (MHz) | 1922 | 1430 | reported |
| ring and v2i power, band nearest 992 MHz (mW) | 1.60 (band 1) | 1.24 (band 0) | 2.5 at tt |

The largest step is the step from code 0 to 1 at 0.45 vdd. The mid-code LSB came out above the 0.3 to 0.35 % aimed at, because the starve mirror no longer compresses the trim steps. A trim unit of W 0.9 L 8 would bring it back by about a fifth, and has not been run.

## Open items

- kv spread. The ring's frequency follows the starve current with an exponent below 1, about 0.7 on band 0 and 0.85 on band 15 at tt, and lower on every band when the devices are slow or hot. Together with a v2i gain that is higher when cold, kv spans 0.39 to 0.70 /V over the three corners at their own temperatures. Band 0 at ss and 125 C is the low end and band 15 at ff and -40 C the high end. Larger switches raise the exponent only at a lower band-0 frequency for the same current, so at a given band-0 frequency they cost power without gain. A compensation would need a v2i gain that rises with temperature and at the slow corner.
- The bench holds iref at 20 uA times vdd/1.8 at every corner. The bias cell holds vdd/3 across res_high_po, so against the bench sink its current will be about 17 % lower at ss and 125 C and about 20 % higher at ff and -40 C, from the resistor corner and temperature coefficient. That pulls kv towards the centre, but it moves band 0 at ss to about 1.04 GHz and band 15 at ff above 465 MHz. The band figures must be rerun with the bias cell in place.
- Band 0 at tt is 1.36 GHz and band 15 is 302 MHz, below the budgeted 1.45 GHz and 0.40 GHz, because the ff end leaves no room to move the bands up.
- The first band step (band 0 to 1) is 22.5 % at tt, above the budgeted 18 %, and the trim reaches only +16 to +21 % above mid-code, against about +25 %.
- The clamped maximum is 2.46 GHz at ff and -40 C, so the divider must count to 2.95 GHz there.
- The ring has not been drawn. The schematic carries 4 fF of wire load on each ring node and its junction areas.
