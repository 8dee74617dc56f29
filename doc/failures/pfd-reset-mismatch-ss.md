# A reset long enough for the pump spread the lock offset past 120 ps at ss

**Seen.** The first detector with a delayed reset (1d43d36) cleared its flops through a NAND, one L 0.3 inverter loaded by three more gates, and a NOR with en_b. On the extracted pump its reset was 684, 837 and 541 ps at tt, ss and ff (pfd_timing through detector()), and the transfer's slope at lock at vdd/2 and code 01 came to 1.01 times the pump current at ss and 1.04 to 1.09 at tt and ff, against 1.37 to 1.56 before. The locked offset stayed inside its limit (worst 18.8 ps at ss, 2vdd/3, `signoff run signoff/charge_pump.toml`, SIGNOFF PASS), but the 12 mismatch samples spread to -69.7 to 103.6 ps at tt and -96.4 to 136.5 ps at ss, against the specification's 120 ps (`signoff sim signoff/assure_lock.toml pump --corner C`, sigma 28.9 and 38.8 ps, where the reset of 237 and 306 ps gave 16.9 and 21.9 ps).

**Cause.** While both halves are on, the difference between their currents flows for the whole reset, and the loop settles where the error pays it back, so the up and dn mismatch reaches the offset in proportion to the reset. The sigma at ss grew by about 3 ps for every 100 ps of reset, more than the 1.8 % current mismatch of the units alone would give (about 1.8 ps), so more than the DC mismatch is at work. That part has not been traced. The systematic offset at 2vdd/3 moved from 0.2 to 18.8 ps at ss as well.

**Tried.** The inverter with one gate load (719 ps at ss) gave -113.7 to 160.8 ps at ss, with one sample whose lock had not settled.

**Fix.** The inverter drives the NOR alone. The reset is 528, 655 and 416 ps, still beyond the width from which the up half's dQ/dw is within 5 % of its current at tt and ff and at every code but the lowest at ss (pump width sweep). The mismatch rows read -73.2 to 81.8, -97.1 to 111.0 and -55.0 to 63.1 ps at tt, ss and ff (1d6aa5c). The phase window keeps the eight loaded inverters.
