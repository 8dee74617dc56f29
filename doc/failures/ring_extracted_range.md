# Drawn ring below 992 MHz at ss when sized on the estimated loads

The ring was first sized on its schematic with the estimated wire loads (8 fF a node, 0.6 fF a plate unit, 20 starve units, W 10 and W 8 switches, 2.6 um bank units), where band 0 at 2vdd/3 reached 1163 MHz at ss. The first clean drawing of that ring, extracted with capacitance only, reached 923 MHz at ss and 125 C in the oscillator bench, under the 992 MHz of ring_range_high. Band 15 at vdd/3 at ff fell less, from 392 to 348 MHz.

Cause. The extraction put about 22 fF of wiring on each node to other nets and 1.3 to 2.0 fF on each plate unit, two to three times the estimate. Most of a node's wiring is its metal3 spine past the rails and its metal4 track with shields to vss. An off group's plate follows its node, so the plate's wiring loads band 0 in full, while band 15 carries it behind the switches.

Fix. The ring was sized again on the extracted netlist, with the layout and schematic changed together and LVS clean at every step. More starve units alone raise band 15 nearly as fast as band 0 (26 units gave 1106 MHz at ss but 528 MHz for band 15 at mid-rail at ff, above 512 MHz), so the bank units grew to 2.9 um, which slows band 15 by about 16 % and band 0 by about 3 %, and the switches to W 12 and W 10 for the gain. With 28 starve units the drawn ring reaches 1120 MHz at ss (ring.toml, oscillator bench) and band 15 at vdd/3 stays at 400 MHz at ff.
