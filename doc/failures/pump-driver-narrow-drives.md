# Pump switch drivers that read the detector's narrow drives

**Seen.** The first local drivers buffered each drive onto its own switch gate, two gates each, with cp_en folded into the first. In copies of the pump testbench (schematic pump with estimated wiring, lock at vdd/2, tt, not committed) the offset was -14.3, -24.8 and +7.8 ps with 0, 4 and 16 fF on each drive, and at 16 fF the dump switch gates g_up and g_dn_b never crossed mid-rail. Latches set and reset by short pulses on the detector's fast edges (the fall of up_b and of up, the rise of dn and of dn_b) failed in the same copies in two ways. With a slow pulse generator the set pulse outlasted the up pulse and the latch stayed set, and with a fast one the reset pulse on the fall of up reached only 1.1 V at 16 fF and never reset it.

**Cause.** The detector skews its last inverters so that the pump's pairs overlap when driven directly. up and dn_b therefore lead with their weak edge, and under load they become narrow pulses that do not reach the rail (up peaked at 1.57 V with 16 fF). A digital driver that reads them either misses them or turns their load into timing, and their fast trailing edges start from a level that depends on the load as well.

**Fix.** Each half is timed by its wide drive alone (up_b, dn), whose fast edge starts the pulse and whose slow edge ends it, and the two switch gates of a half form a cross-coupled pair. up and dn_b end on dummy gates.

**Seen on the drawn pump.** At half the present driver widths the extracted pump gave +63.2 ps at tt with cycles 80 ps apart (`signoff sim signoff/charge_pump.toml pump --corner tt` on an uncommitted layout with the present floorplan), because the driver nodes carry 18 to 26 fF of wiring in place of the 2 to 5 fF that the schematic estimate assumed, and the up latch did not finish within a pulse. The widths were doubled, and neighbouring risers, which coupled up to 12 fF between driver nodes, were set at twice the channel's pitch.

**Withdrawn.** The pump with these drivers (f9a62db) missed the mismatch rows. Its 12 samples spread with a sigma of 44 ps at tt and 61 ps at ss, against 23 ps at ss with the pass gates, and 3 sigma reached -164.9 ps at tt and +191.2 ps at ss against 120 ps (`signoff sim signoff/assure_lock.toml pump` on dffb32c, extracted pump, 4 fF of route). Each half's timing now runs through a gated input gate and a regenerating pair of L 0.15 devices, whose thresholds set when the latch flips, while the pass gates only passed the detector's edges. The offset also moved by 37 to 40 ps over the lock window at each corner, against 12 to 16 ps with the pass gates at tt and ss. Drivers that restore the independence from the wiring need full-swing drives from the detector (no skewed last stage) and the overlap made inside the pump, with devices sized for timing match. That is open.
