# The delayed reset leaves the slope 4 to 10 % high at ff and the path skew over 10 ps

**Seen.** With the reset at 528, 655 and 416 ps (1d6aa5c) the transfer's slope at lock is within 5 % of the pump current at every vdd/2 point at tt and ss, but 1.04 to 1.10 times the current at ff over every code and control voltage (uncommitted copy of cp_transfer with a 20 ps step, extracted pump, detector note). The charge-based path skew of pfd_timing reads 11.0, 4.4 and 14.3 ps at tt, ss and ff against the plan's 10 ps, with up delivering more.

**Cause.** Neither comes from the part of each half's current that the reset waits out. The slope's excess is a step of a few tenths of a femtocoulomb within about 60 ps of zero error, and at ff it stayed at 1.04 to 1.11 for resets of 0.46 to 0.84 ns. The skew is the net charge at zero error, which moved from 4.9 ps at ff with the old reset to 9.8 ps at 541 ps and 14.3 ps at 416 ps, so it depends on where the reset ends and not on the detector's paths, which did not change. Both point at charge that the pump moves while both halves are on together and turn within one switch edge of each other. The width sweep, with one half at a time, does not show it.

**Open.** No change to the detector removed either, and no copy of the pump was tried. The lock offset, which carries the same charge, is at worst 12.7, 16.1 and 8.4 ps at tt, ss and ff and the mismatch rows pass, so the skew budget is missed without a row of the specification being missed.

**On the pump with shielded risers.** With the pump's redrawn risers, the same detector reads a path skew of 5.5, 3.4 and 7.7 ps at tt, ss and ff in the blocks bench of the clean-clone `.ci/run` on 39b0185, inside the plan's 10 ps. The drive and driver nodes moved from beside the bias lines to beside supply tracks there, which moved the lock offset by a few ps per fF (pump note), so the charge at zero error moves with the drawing as much as with the reset. The slope's excess at ff is still there (1.03 to 1.13 times the current over every code and control voltage in the same run), and it stands in signoff/pending as pump_transfer_slope.
