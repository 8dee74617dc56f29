# The drawn pump's switch gates carried 36 to 42 fF of wiring

**Seen.** The first drawn charge pump passed drc and lvs, but its bench `pump` of signoff/charge_pump.toml gave a static phase offset of -114.6, -148.3 and -90.2 ps at tt, ss and ff against the limit of 120 ps. The schematic gives +2.4 ps at tt in the same bench.

**Cause.** In the first floorplan every net that meets more than one row ran on metal2 tracks to a riser in the channel left of the rows. The four steering switch gates (g_up_b, g_up, g_dn, g_dn_b) each went from the pass gates to the channel and back, and the extraction gave them 36 to 42 fF, where the schematic has about 15 fF of gate. Runs of the extracted pump at tt with the capacitors of chosen nets deleted placed the shift on these nets. Without the switch gates' capacitance the offset was -1.8 ps. Without the detector drives' it was -20 ps. Without the steering nodes', or dump's and out's, it stayed near -77 ps. The n switch gates weigh most, because the n switches are W 1, L 0.15, and their own gate capacitance is small beside the wiring. Deleting the wiring of g_dn alone moved the offset from -79 to -11.5 ps, and deleting that of g_up alone moved it to -94 ps.

**Fix.** The pass gates were placed beside the steering pairs in both middle rows, at the same x. The n cascodes, the n steering pair and the p halves and clamps of the pass gates were turned over (gate contact above, source and drain below). Each switch gate and each detector drive now meets its pass gates across the gap between the two middle rows, on a short riser beside the pass gates, on tracks that are not next to another switch gate. The switch gates came to 10.6 to 12.2 fF and the drives to 15 to 20 fF, and the offset to -26.9, -55.6 and -5.5 ps at tt, ss and ff. The drive ports then still ran up to the top edge; once they ended at their riser beside the pass gates, the offset was -2.1, -10.7 and +6.2 ps at tt, ss and ff (signoff run of signoff/charge_pump.toml on 68bb864, extracted pump, the detector, bias cell and filter from their schematics).

**Local drivers, withdrawn.** That figure rests on the drive ports ending inside the cell, and any route from the detector adds to them. A driver for each half in place of the pass gates and clamps, with the four drive ports on metal3 at the top edge (f9a62db, failure note on the drivers that read the detector's narrow drives), gave -35.5, +28.0 and -58.6 ps at tt, ss and ff with 4 fF of route on each drive, worst of vdd/3, vdd/2 and 2vdd/3 (`signoff run signoff/charge_pump.toml`, SIGNOFF PASS). With 0, 4 and 16 fF on each drive it read -20.6, -19.6 and -17.9 ps at vdd/2 at tt, but -6.5, +1.6 and +21.8 ps at ss. Its 12 mismatch samples missed the specification at tt and ss (3 sigma -164.9 ps at tt and +191.2 ps at ss, sigma 44 and 61 ps, `signoff sim signoff/assure_lock.toml pump` on dffb32c), where the pump with pass gates gives -92.1 ps at ss. The pump therefore keeps its pass gates, and the independence from the drive wiring stays open (signoff/pending).

**Full-swing drives and static drivers.** In 3b24a88 the detector's four output inverters are alike and unskewed, and each switch gate has a two-stage static driver beside its steering pair: a NAND with cp_en (g_up, g_dn) or a NOR with cp_off (g_up_b, g_dn_b), then an inverter that makes the overlap, pulling down hard in the p half and up hard in the n half. The drive ports are on metal3 at the top edge. All figures are from the extracted pump with the detector, bias cell and filter from their schematics.

- The offset, worst of vdd/3, vdd/2 and 2vdd/3 with 4 fF of route on each drive, is -6.1, -8.4 and +8.5 ps at tt, ss and ff (`signoff run signoff/charge_pump.toml` on 3b24a88, SIGNOFF PASS).
- With 0, 4 and 16 fF on each drive the offset at vdd/2 is -1.3, -2.0 and -4.5 ps at tt, -2.0, -4.0 and -7.2 ps at ss and -1.9, -1.5 and -1.0 ps at ff (uncommitted copies of the pump testbench through `signoff sim`). The latch drivers gave -20.6, -19.6 and -17.9 ps at tt and -6.5, +1.6 and +21.8 ps at ss.
- The 12 mismatch samples give a mean of 4.2, -3.2 and 7.1 ps and a sigma of 16.9, 21.9 and 12.1 ps, so 3 sigma spans -46.5 to 54.9, -69.0 to 62.7 and -29.1 to 43.3 ps at tt, ss and ff (`signoff sim signoff/assure_lock.toml pump --corner C` on 3b24a88, each corner alone).

**Seen on the first cut.** With half the present first-stage widths (uncommitted, the same commands) and weak devices of W 1.68, L 0.35 (p) and W 0.84, L 0.3 (n) the same rows passed, with a 3 sigma span of -44.6 to 45.7 ps at ss, but the transfer slope at lock was 70.1, 49.2 and 108.4 uA at tt, ss and ff, 3.0 to 4.4 times the pump current of 20.0, 16.3 and 24.5 uA that the blocks bench gives on 5584212. At zero phase error at tt the dump switch gates moved only to 0.47 V (p half) and 1.33 V (n half), so neither dump switch turned off in lock and the share of current that reached out grew with the pulse width.

**Cause.** Each driver node carried 17 to 18 fF of drawn wire and each drive 15 to 16.5 fF, against the few fF of the schematic, which gave 23.4 uA at tt for the same cut. The first stage took 120 to 140 ps, and the weak edges did not finish inside the 250 ps reset pulse.

**Fix.** The first-stage widths were doubled, the weak devices widened to W 3, L 0.3 (p) and W 1.5, L 0.3 (n), and the detector's inverters to pfet W 3.36, nfet W 1.68. The slope is now 28.9, 22.3 and 38.2 uA at tt, ss and ff (cp_transfer on the extracted pump of 3b24a88 through the development simulator, at the zero at vdd/2), against 28.1, 24.1 and 31.3 uA with the pass gates. The cost is power: detector and pump draw 212.0 uW at tt against their 200 uW, and the enable kick into a held out has grown from 11.8 to 14.8 fC at tt.
