# The loop's gain over temperature at the corner crossings

Run H of the corner crossings note closed the loop model at the four crossings on the split oscillator with the 55 pF C1. It missed peaking at ss_passives_low (3.11 dB) and ff_hot_low (2.59 dB), bandwidth_min at ss_passives_low (0.770 MHz) and bandwidth_max at ff_passives_high (2.211 MHz).

Cause. The loop's bandwidth goes as Icp R kv / (2 pi), with kv = Kvco / f. The bias cell sets the pump current as vdd/3 over a res_high_po resistor, and the filter resistor is of the same kind, so Icp R does not move with the resistors. What moves is kv. `tools/loop_spread.py` on run H's fitted plants (model, every N, calibration temperature and tracking threshold at the codes reached) splits kv / f by operating temperature:

| Point | kv / f at -40 C (/V) | at 27 C (/V) | at 125 C (/V) | bandwidth (MHz) | peaking (dB) |
|---|---|---|---|---|---|
| ss_cold | 0.856 to 1.147 | 0.719 to 1.040 | 0.497 to 0.875 | 0.858 to 1.968 | 1.99 |
| ff_hot_low | 0.970 to 1.197 | 0.811 to 1.055 | 0.557 to 0.840 | 0.966 to 1.984 | 2.59 |
| ss_passives_low | 0.841 to 1.132 | 0.665 to 0.976 | 0.398 to 0.742 | 0.770 to 1.977 | 3.11 |
| ff_passives_high | 0.989 to 1.222 | 0.922 to 1.142 | 0.801 to 1.036 | 1.443 to 2.211 | 1.39 |

At 1.71 V kv falls by about half from -40 to 125 C, and at 125 C it falls again by a quarter from the lower to the upper tracking threshold, which we read as the V-to-I's current nearing its clamp (the clamp begins about 0.05 V above range_hi); that was not traced to a device. The sign-off corners take one temperature each and the blocks bench's rows there span all three temperatures, but there the low supply comes only with the high resistors and capacitors (ss). With low passives at 1.71 V and 125 C the low kv meets a low R C1, so the damping is lowest there. At 1.89 V kv falls by only a fifth with temperature, and high resistors and capacitors with fast, cold transistors give the highest kv.

A question put to the model. With the pump current scaled by (T / 300.15 K) ** 0.7 and C1 1.4 times larger (`tools/loop_spread.py --exponent 0.7 --c1-scale 1.4`, run H's plants), the bandwidth spans 1.001 to 1.818, 1.090 to 1.705 and 0.841 to 1.658 MHz at ss_cold, ff_hot_low and ss_passives_low, with 2.09 dB of peaking at most, but 1.474 to 2.279 MHz at ff_passives_high, where kv falls least with temperature. A pump current that rises with temperature therefore does not close the spread alone, because kv's temperature coefficient depends on the supply. Taking the supply out of the pump current as well (`--exponent 0.6 --c1-scale 1.3 --supply-free`: (T / 300.15 K) ** 0.6 and 1.8 V / vdd in place of the bias cell's vdd/3 over a resistor, C1 1.3 times larger) puts all seven points inside the rows in the model: the bandwidth spans 0.871 MHz at ss_passives_low to 2.112 MHz at ff_passives_high, with 2.19 dB of peaking at most (run H's plants at the crossings, and the plants of the clean-clone CI run on f37b24f at tt, ss and ff, which give 1.144 to 1.786, 1.034 to 1.917 and 1.249 to 1.671 MHz). Relock, cold start and the ramps were not run on either question, and no such pump reference is drawn.

Fix. Not built. The spread is in the oscillator's gain, as the review's RV17 found it: kv's fall with temperature at the low supply and its compression above mid-rail when hot. A fix needs a V-to-I whose gain over its total current holds over temperature and the window, or a ring whose frequency follows its current more closely, and then a filter re-centred on the narrower spread; or, as the model question above suggests, a pump reference that rises with temperature and not with the supply, which the model's plant would then have to carry at each temperature (it takes one pump current a corner today). The three misses stand on signoff/pending.
