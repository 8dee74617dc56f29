# The drawn pump kicked out at every enable

**Seen.** The extracted pump with its switch drivers put 14.8, 14.5 and 14.9 fC into a held out when it was enabled at tt, ss and ff (transfer testbench on 3b24a88), and 10.06, 9.54 and 10.43 fC into the filter (testbench cp_kick, `make pump-figures CORNER=C` on 86afea3). Its schematic gives 0.04 fC. The switch gates do not move at enable, because the drives idle low, so the charge had to come through the wiring.

**Cause.** Every net that meets more than one row rises on metal3 in the channel left of the rows, 0.3 um from its neighbours over most of the cell's height. The channel ran vss, vdd, iref, out, cp_en, icp0, icp1, dump, buf_o from the rows outwards, so out lay beside cp_en and dump beside icp1. The extraction gave 7.92 fF from cp_en to out and 8.25 fF from icp1 to dump, and 7.92 fF times vdd is 14.3, 13.5 and 15.0 fC at the three corners, which is the kick into a held out. The icp1 coupling put the same kind of charge on dump at every code switch. With the channel reordered alone (uncommitted, `make extracted`), dump still had 0.27 to 0.48 fF to cp_en, icp1 and the code logic, and its metal4 strap to the hold capacitor ran across the gate columns of row N2 and the drivers' risers.

**First fix.** The channel now runs vss, out, vdd, dump and a second vss riser from the rows outwards, and the code logic and cp_en rise furthest out. Wherever out and dump have metal2 tracks they lie side by side between a vss and a vdd track, and below row N1 they moved to the far side of the gate tracks, so that no gate column crosses them. dump reaches the hold capacitor and the compensation resistor along its own track above row N1, under a metal4 strap of its own. The coupling from out and dump to every digital port fell below 0.11 fF, but the kick into the filter was still 0.84 fC at tt (364645b).

**Cause of the rest.** cp_en ran beside vbpc below row P2 (6.3 fF) and cp_off beside vbn above row N2 (6.4 fF), so every enable moved the cascode bias and the n mirror's gate. The drives and the driver nodes lay beside vbn and vbpc in the same way (1.0 to 1.4 fF).

**Second fix.** No switching net runs beside vbn, vbnc, vbpc or iref on any row's tracks. Supply tracks lie between them where a new order alone did not separate them, and the code logic's risers lie beyond a vdd riser in the channel. The layout script stops on a drawing that breaks either rule.

**Result.** Extracted pump of c2889bb, `make pump-figures CORNER=C` (the code-switch kick is testbench cp_code_kick, which gave -0.95 fC at tt on the drawing of 345f12c):

| Figure | tt | ss | ff |
|---|---|---|---|
| Enable kick into the filter (fC) | -0.081 | 0.017 | -0.032 |
| Worst code-switch kick into a held out (fC) | -0.284 | -0.287 | -0.313 |
| Largest coupling from out or dump to a digital port (fF) | 0.102 | 0.102 | 0.102 |

The enable kick into a held out (transfer testbench) is now -0.04, -0.01 and -0.06 fC. The 32 MHz ripple on vctrl in lock fell from 10.15 to 2.69 uV at tt, most of it with the second fix (9.43 uV after the first). The drawing grew from 11743 to 12924 um2 with the shield tracks and risers, and `signoff run signoff/charge_pump.toml` passes with it.
