# The drawn pump's switch gates carried 36 to 42 fF of wiring

**Seen.** The first drawn charge pump passed drc and lvs, but its bench `pump` of signoff/charge_pump.toml gave a static phase offset of -114.6, -148.3 and -90.2 ps at tt, ss and ff against the limit of 120 ps. The schematic gives +2.4 ps at tt in the same bench.

**Cause.** In the first floorplan every net that meets more than one row ran on metal2 tracks to a riser in the channel left of the rows. The four steering switch gates (g_up_b, g_up, g_dn, g_dn_b) each went from the pass gates to the channel and back, and the extraction gave them 36 to 42 fF, where the schematic has about 15 fF of gate. Runs of the extracted pump at tt with the capacitors of chosen nets deleted placed the shift on these nets. Without the switch gates' capacitance the offset was -1.8 ps. Without the detector drives' it was -20 ps. Without the steering nodes', or dump's and out's, it stayed near -77 ps. The n switch gates weigh most, because the n switches are W 1, L 0.15, and their own gate capacitance is small beside the wiring. Deleting the wiring of g_dn alone moved the offset from -79 to -11.5 ps, and deleting that of g_up alone moved it to -94 ps.

**Fix.** The pass gates were placed beside the steering pairs in both middle rows, at the same x. The n cascodes, the n steering pair and the p halves and clamps of the pass gates were turned over (gate contact above, source and drain below). Each switch gate and each detector drive now meets its pass gates across the gap between the two middle rows, on a short riser beside the pass gates, on tracks that are not next to another switch gate. The switch gates came to 10.6 to 12.2 fF and the drives to 15 to 20 fF, and the offset to -26.9, -55.6 and -5.5 ps at tt, ss and ff. The drive ports then still ran up to the top edge; once they ended at their riser beside the pass gates, the offset was -2.1, -10.7 and +6.2 ps at tt, ss and ff (signoff run of signoff/charge_pump.toml on 68bb864, extracted pump, the detector, bias cell and filter from their schematics).
