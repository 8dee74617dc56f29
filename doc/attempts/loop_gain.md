# Loop gain with the pump's transfer

With the model on the drawn pump's own transfer (design review RV24), the loop's small-signal gain is the slope of the pump's charge per cycle against phase error at the lock point, not its DC current. On the extracted pump that slope is 28.1, 24.1 and 31.3 uA at vdd/2 at tt, ss and ff, where the default code's current is 20.0, 16.3 and 24.5 uA, so the loop's bandwidth is about 1.4 times what the model gave before. The slope is steepest within about 60 ps of zero error and returns to the pump's current beyond a few hundred picoseconds. With it the blocks bench gives 1.25 to 2.85 MHz over the codes reached and 2.06 dB of peaking at most, and bandwidth_max is missed at every corner (`signoff sim signoff/assure_lock.toml blocks` on 5584212, extracted ring and pump, three corners).

| Figure (blocks bench on 5584212) | tt | ss | ff |
|---|---|---|---|
| bandwidth at the codes reached (MHz) | 1.39 to 2.76 | 1.25 to 2.85 | 1.45 to 2.57 |
| peaking (dB) | 1.69 | 1.47 | 2.06 |
| relock (us) | | 2.78 | |

## Attempt 1: the filter re-centred on the new gain

The filter values of each corner's plant (params.toml of the run above) were scaled and put back into the model: reached_dynamics at the codes reached for bandwidth and peaking, and the model rows (the RTL around the plant, benches/logic.py model_rows) for relock and cold start at ss, where relock is tightest. No circuit was changed and no transistor run was made for these points.

| R, C1, C2 scale | bandwidth, tt / ss / ff (MHz) | peaking, tt / ss / ff (dB) | relock at ss (us) |
|---|---|---|---|
| 1, 1, 1 | 1.39-2.76 / 1.25-2.85 / 1.45-2.57 | 1.69 / 1.47 / 2.06 | 2.78 |
| 0.75, 1.0, 1 | 1.10-2.10 / 0.97-2.25 / 1.19-1.96 | 2.44 / 2.12 / 2.95 | 2.50 |
| 0.70, 1.2, 1 | 1.01-1.93 / 0.89-2.09 / 1.09-1.80 | 2.30 / 1.99 / 2.78 | 2.72 |
| 0.75, 1.2, 1 | 1.06-2.07 / 0.94-2.24 / 1.14-1.92 | 2.10 / 1.82 / 2.55 | 2.91 |
| 0.70, 1.5, 1 | 0.96-1.90 / 0.86-2.07 / 1.04-1.75 | 1.91 / 1.65 / 2.33 | 3.28 |
| 0.70, 1.6, 1 | 0.95-1.89 / 0.85-2.07 / 1.02-1.73 | 1.81 / 1.56 / 2.21 | 3.44 |
| 0.72, 1.7, 1 | 0.97-1.94 / 0.86-2.13 / 1.03-1.77 | 1.65 / 1.42 / 2.03 | 3.63 |
| 0.72, 1.3, 0.74 | 1.00-1.94 / 0.88-2.11 / 1.08-1.80 | 1.98 / 1.71 / 2.42 | not run |

A lower R brings the bandwidth under 2.2 MHz but raises the peaking at ff, a larger C1 brings the peaking back but slows relock at ss past 3 us, and a smaller C2 buys little. The one point that meets bandwidth and peaking at every corner (R 0.72, C1 1.3, C2 0.74) does so by 0.08 dB and 0.09 MHz and was not run for relock, where C1 1.2 and 1.5 give 2.72 and 3.28 us. No filter was changed. The bandwidth spread over the codes reached (2.3 to 1 with the transfer) comes mostly from the oscillator's gain, and the V-to-I's clamp (RV21) is one of its causes.

## Attempt 2: the detector's reset pulse and output stage

The excess lies within a few hundred picoseconds of zero error, so we took it for the later half's pulse, which is only the reset pulse long, not switching the pump fully on the drawn pump's slower switch gates. The detector is a schematic cell, so its reset and its last inverters can change without a redraw. Each variant ran the transfer deck at vdd/2 alone (a copy of cp_transfer without the vdd/3 and 2vdd/3 instances) on the extracted pump of 433def3, with the detector's schematic edited in the run's netlist, and the reset was read from pfd_timing on the same pump. These are development runs on the headers of `make dev`; no variant was committed. The slope is taken as the model takes it, at the zero of the transfer.

| Detector | reset, tt / ss / ff (ps) | slope, tt / ss / ff (uA) |
|---|---|---|
| as drawn (clear gate L 0.18) | 225 / 286 / 175 | 28.2 / 24.1 / 31.5 |
| clear gate L 0.25 | 261 / 342 / 199 | 25.5 / 21.8 / 28.3 |
| clear gate L 0.35 | 307 / 408 / not run | 24.1 / 20.5 / not run |
| clear gate L 0.5 | 380 / not run / not run | 23.0 / not run / not run |
| last inverters twice as wide | not run | 33.6 / 28.4 / 41.4 |
| last inverters half as wide (the 0.42 um devices kept) | not run | 37.6 at tt |
| weak devices of the last inverters doubled | not run | 29.6 at tt |
| pump current (bias cell) | | 20.0 / 16.3 / 24.5 |

A longer reset lowers the slope, but slowly. Even 380 ps at tt, above the plan's 250 ps plus 40 %, leaves 23.0 uA, 15 % over the current, and the clear gate at L 0.25 already takes the reset at ss to 342 ps. At the bench's figures that gate would bring bandwidth_max to about 2.5, 2.6 and 2.3 MHz at tt, ss and ff, still over 2.2 MHz. Stronger or weaker last inverters both make the excess larger, so the present sizes sit near its least value. No detector change was kept.

## The pump's excess gain

The transfer deck at tt on the pump's schematic (development runs on 5584212 and on 433def3) gives a slope of 24.9, 26.0 and 26.5 uA at vdd/3, vdd/2 and 2vdd/3 and no enable kick, against 27.7, 28.1 and 30.1 uA and 11.8 fC on the extraction. Copies of the extracted pump with the dump capacitor at 2 pF in place of 0.5 pF, or with 100 pF more on dump, gave 27.1 to 30.1 uA and 11.5 to 11.8 fC, so the dump node is not the cause.

The charge less the pump current times the error shows its shape. On the extraction at vdd/2 and tt it runs from -1.9 fC at errors below -500 ps to +1.6 fC above +200 ps, and most of the step lies within 200 ps of zero. On the schematic the same step is about 0.6 fC and lies within 60 ps of zero. A pulse longer than the other half's thus carries an extra charge of its own sign, which builds up over the first 200 ps or so by which it outlasts the other.

The switch gates show where it comes from. A copy of the transfer deck at tt on the extracted pump (vdd/2 alone, errors of 0, +150 and -150 ps in turn, 2 ps steps, development run on 4ef6017) wrote the gates out. At zero error g_up, which must rise to turn the p dump switch off, peaks at 0.90 V, and g_dn_b, which must fall to turn the n dump switch off, reaches only 1.30 V, 0.53 V above dn_k. Both are the weak edges of the detector's skewed last inverters, reaching the drawn gates through the pass gates, and the reset pulse ends before they are half done. Near zero error each half's pulse is therefore a runt, with its dump switch still partly on, and its charge grows with its width much faster than the pump current does. At +150 ps g_up goes on to 1.44 V and the up pulse carries 1.05 fC more than 150 ps of the pump current, while at -150 ps the dn pulse carries 0.70 fC more. A longer reset deepens every runt alike, which is why it lowers the excess only slowly. A fast clear gate followed by two inverters, so that the reset no longer depends on how close the two edges come, gave the same slope as a slow clear gate with the same reset (24.1 uA at 325 ps at tt).

The same deck with the errors in a shuffled order shows that a cycle also carries about 2.5 % of the charge of the cycle before it. Taken out, the shuffled points give a slope of about 27 uA within 60 ps of zero at tt, so the excess is a property of each cycle and not of the rising order of the table.

The runts come from gates that the detector's weak edges drive through the pump's pass gates and wiring. Note that the detector's last inverters made twice as strong, which speeds every edge, raised the slope to 33.6 uA, so edge speed alone does not set it.

The pump's switch drivers of 3b24a88 (design review RV22) drive the switch gates from static gates beside them. The same copy of the deck on that extracted pump (development run at tt) shows both dump-switch gates completing their swing at zero error (g_up to 1.76 V, g_dn_b to -0.04 V), yet the slope at lock stays at 28.9, 22.3 and 38.2 uA at tt, ss and ff (failure note on the drawn pump's switch gates). Its zero-error cycle shows the net current swinging by about 15 uA either way while both halves are on, with the dn half's charge leading the up half's by up to 1.2 fC in mid-pulse and the two meeting again by the end of the reset. Runt pulses are thus one cause of the excess but not the only one, and what remains has not been traced.

## Attempt 3: a reset that outlasts each half's turn-on

Each half of the drawn pump was first measured alone against the width of its drive pulse (width sweep in the charge_pump note). A half carries almost nothing for the first 100 ps or so, while its switch drivers move the switch gates, and then catches up, so its dQ/dw peaks at 2 to 3 times its current near 150 to 200 ps. At the old reset (237, 306 and 183 ps at tt, ss and ff) the up half's dQ/dw was still 1.08 to 1.41 times its current, and it is within 5 % from 250 to 300 ps at ff, 300 to 500 ps at tt and 400 to 700 ps at ss. This is the unsettled current that attempt 2 suspected. A reset beyond those widths reads each half in its flat part.

The detector's clear now runs through a NAND, one inverter of the drivers' own device types at L 0.3 and a NOR with en_b, and the phase window is built from the same inverter (detector note). Resets of 0.42 to 1.08 ns were tried on copies of the detector's netlist with the transfer testbench at vdd/2 and code 01 (a copy with a 20 ps maximum time step, extracted pump, development headers; the committed 200 ps step moves the slope by several percent). The same circuit read in a deck with one control voltage and in one with three differs by up to 3 % (1.08 and 1.05 at ff for 1d6aa5c), which is the resolution of these figures.

| Reset, tt / ss / ff (ps) | slope over current, tt / ss / ff |
|---|---|
| 237 / 306 / 183 (345f12c) | 1.39 / 1.36 / 1.54 |
| 528 / 655 / 416 (1d6aa5c) | 0.99 / 0.98 / 1.05 |
| 582 / not run / 460 | 1.02 / not run / 1.08 |
| 684 / 837 / 541 (1d43d36) | 1.08 / 1.01 / 1.04 |
| 831 / not run / 649 | 1.08 (200 ps step) / not run / 1.11 |
| 1077 / not run / 836 | 1.07 (200 ps step) / not run / 1.09 |

The excess falls from 36 to 54 % to a few percent, which is what the reset can buy. What stays at ff is a step of a few tenths of a femtocoulomb within about 60 ps of zero error, which does not shrink with a longer reset, so it is a second effect, where both halves turn on within one switch edge of each other. It has not been traced. A longer reset also spread the lock offset with mismatch past 120 ps at ss (failure note on the long reset at the slow corner), so the reset was kept at 0.42 to 0.66 ns, the shortest that reads each half's flat part at tt and ff.

The slope at every corner and code on 1d6aa5c is in the detector note. Neither the blocks bench nor the loop model has been rerun on it, and bandwidth_max is therefore not shown met. At 1.1 times the current the committed typical plant gives 1.10 to 2.17 MHz (design review, RV25).

