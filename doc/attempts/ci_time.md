# CI time

The target is at most 200 minutes of CPU for `.ci/run` on a clean clone, so that CI on a machine of two cores ends within its 120 minutes, and at most 30 minutes of wall time on eight. The clean-clone run on 82c2c80 took 371 minutes of CPU and 57 minutes of wall time. The best total so far is 287 minutes and 43.5 minutes (run on 216e122), so the target is not met. What each bench takes is in the note on CPU and wall time of CI.

## Attempt 1: the solver, runs that stop, and figures that no row judges

Commit 1f5b3e4. The transient decks with transistors and the two large DC and AC decks run on KLU. The ring tuning deck pauses where its 14th rise is due and stops once it is in. The ten transistor cycles and their pump-held-off window end 10.75 periods after the pump's start. One locked spur run gives both the spur and the detector and pump's power, which two identical runs gave before. The ring's creep and the pump's charge balance over the window moved to `make block-extras`.

| Bench alone at tt, `signoff sim` (CPU s, wall min) | d4268eb | 1f5b3e4 |
|---|---|---|
| blocks | 6834, 25.6 | 3183, 13.7 |
| loop | 2375, 19.0 | 1732, 12.3 |

What each cut bought at tt: KLU took a ring tuning run from 7.4 to 6.8 s and a pump lock run from 342 to 296 s beside other runs. The pause took the 176 table points and 51 trim points from 1784 and 614 s to 1026 and 258 s together with KLU. The creep (941 s) and the charge balance (538 s) left, and the second spur run (190 s). The loop bench's two 475 ns runs went from 644 and 617 s to 464 and 458 s. No row's figure moved by more than 0.16 % (trim_step).

## Attempt 2: the divider, and the configurations side by side

Commit 216e122. The divider count deck pauses where its last measured fdiv edge is due, which with KLU took a count run at N = 31 from 21.4 s (inside the blocks run before) to 9.6 s (alone), with the same counts and power. `.ci/run` starts the three configurations at once, so the drawn cells' sign-off runs while assure_lock's long benches run.

The clean-clone `.ci/run` on 216e122 (empty HOME, 8 cores) passed with 17258 s (287 minutes) of CPU and 2611 s of wall time. A second clean-clone run of the same code (0cecfb7, documents only changed) took 18268 s (304 minutes) and 2743 s, and a third (723a7c6, the decks' pause loop rewritten with the same points) 19744 s (329 minutes) and 2745 s.

## Attempt 3: fewer ring table points

The two tracking points (0.45 and 0.55 vdd) at the corner's own temperature are 32 of the table's 176 points, about 180 s of CPU a corner. Without them each band is fitted on three points at every temperature, and kv comes from a parabola through the window's three points. The model was rerun on the ring and block runs of the CI run on 216e122, with and without those points (a replay of that run's folders, no new simulation):

| Figure (model) | tt full | tt without | ss full | ss without | ff full | ff without |
|---|---|---|---|---|---|---|
| bandwidth_min (MHz) | 1.0049 | 1.0049 | 0.8541 | 0.8499 | 1.1651 | 1.1651 |
| bandwidth_max (MHz) | 1.9681 | 1.9681 | 1.9950 | 1.9950 | 2.0012 | 1.9854 |
| peaking (dB) | 2.099 | 2.099 | 1.881 | 1.888 | 2.396 | 2.396 |
| cold start (us) | 14.03 | 13.91 | 14.56 | 14.56 | 14.47 | 14.47 |
| relock (us) | 2.500 | 2.531 | 2.656 | 2.656 | 2.250 | 2.250 |

Relock at tt moves by one reference cycle, 1.25 %, over the 1 % that a table cut may move these figures, and bandwidth_max at ff by 0.79 %. The points stay in the table.

## Weighed and left

- The pump's lock deck at a larger time step. A 2x faster run with device bypass moved the offset of a sample from -6.5 to -1.3 ps, and the deck's 20 ps step is set by the failure note on the pump bench's time step.
- The pump-held-off window of the ten cycles, which is 27 % of the loop bench. It gives the model the ring's own phase, without which the ten cycles disagreed by 21.8 to 156 % (attempts record on model agreement).
- The ISF runs at tt and ff (about 740 s a corner), which no specification row at those corners needs except the stretch row oscillator_fom. A stretch row keeps its corners.
- The mismatch samples of the pump (12 lock runs, 2122 s with the pump configuration's three corners) are the locked rows' own.
- The divider bench beside the blocks bench's divider count (about 150 s a corner, and again for its fault). Its row is the project's own, which lets the divider fault run minutes instead of the blocks bench at every corner.

What remains to reach 200 minutes is about 5300 s, of which no single part of the runs above is large enough without moving a row's bench or samples.
