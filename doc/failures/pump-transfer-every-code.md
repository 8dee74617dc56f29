# The pump's transfer is 38 to 54 % steeper than its current at every code

The pump transfer testbench now runs at codes 00, 01, 10 and 11. In `make model-params` on 36cca31 (blocks bench at tt, extracted pump, schematic detector) the slope of the charge per cycle at its zero, over the code's own current, came out as follows:

| Code | vdd/3 | vdd/2 | 2vdd/3 |
|---|---|---|---|
| 00 | 1.54 | 1.47 | 1.44 |
| 01 | 1.48 | 1.44 | 1.40 |
| 10 | 1.45 | 1.42 | 1.39 |
| 11 | 1.45 | 1.41 | 1.38 |

The target is within 5 % of 1 at every corner, code and voltage, so every point misses it by a factor of about eight. Development runs of the same functions on 449c7ef gave 1.35 to 1.48 at ss and 1.10 to 1.88 at ff (model note, Detector and pump charge). The excess does not vanish at any code, and it is largest at the lowest current.

## Cause

The code 01 transfer was already known to be steep near zero error (design review, RV25): each half's current at the end of the detector's reset pulse is well above its DC value, so the charge steps by about 1.5 to 2 fC within 200 ps of zero. The other codes show the same step in proportion to their current, which points at the short reset (237 ps at tt in the same run) rather than at anything in one unit group.

## Fix

The detector's reset now runs from one delay stage and is about twice as long (527, 654 and 416 ps at tt, ss and ff, detector note). In the clean-clone CI run on 39b0185 the ratios are 0.987 to 1.096 at tt, 0.998 to 1.076 at ss and 1.029 to 1.126 at ff over every code and control voltage, and code 01 at vdd/2 is within 4 % at every corner. What stays outside 5 %, most at code 00 and 2vdd/3 at ff, is a step within about 60 ps of zero error that a longer reset does not remove (failure note on what the delayed reset leaves open), and it stands in signoff/pending as pump_transfer_slope. The blocks bench prints the ratios (pump_slope_ratio_codeC_lo, _mid, _hi and pump_slope_ratio_worst_pct) at every corner. The plant takes each code's own table, so acquisition at code 11 runs on a measured transfer.
