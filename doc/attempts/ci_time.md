# CI time

The target is at most 200 minutes of CPU for `.ci/run` on a clean clone, so that CI on a machine of two cores ends within its 120 minutes, and at most 30 minutes of wall time on eight. The clean-clone run on 82c2c80 took 371 minutes of CPU and 57 minutes of wall time. Attempts 1 to 3 were made in an earlier session on another machine; their commits (1f5b3e4, 216e122, 0cecfb7, 723a7c6, named below as they were then) did not land, and their code is in commit bd71c66. Attempt 4 and the runs named with it were made on this machine. The best total on eight cores is 220 minutes and 33.8 minutes (the clean-clone run on bd71c66), so the target is not met there. On two cores the clean-clone run on 215d55d took 251 minutes of CPU and 127.8 minutes of wall time, over the 120 minutes that CI is given there, so CI does not yet land on a machine of two cores. What each bench takes is in the note on CPU and wall time of CI.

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

What remained to reach 200 minutes after attempt 3 was about 5300 s on the machine of those runs, of which no single part was large enough without moving a row's bench or samples.

## Attempt 4: no two runs on one core, and the reference noise deck

Commit 5efd3d5, on this machine (8 cores, one thread a core). Two findings led to it.

- A run's CPU grows with the runs beside it. Copies of one pump deck (a mismatch sample at tt) took 53.8 s of CPU alone, 55.0 s two at once, 58 s four at once, 57 s eight at once and 84 s sixteen at once on eight cores. In the clean-clone run on bd71c66 the pool held eight of the project's runs while signoff started its own deck runs beside them (the pump and trim samples, the drawn pump's corners), up to sixteen ngspice runs at once, and the drawn pump's three lock runs took 220 s each against 55 s alone. The pool (assure_lock/spice.py) now admits a run only while its held slots and the ngspice runs that signoff starts itself together leave a core free; the project's own runs carry a mark in their environment, so that every other ngspice run on the machine counts as foreign.
- The reference noise deck swept the driver's input over the whole supply in 1 mV steps and then 2 mV either side of the switching point in 2 uV steps, 3952 points. With the detector's input stage on its output, every point needs gmin stepping, which at ff and -40 C takes about 0.13 s: the run took 519 s of CPU at ff and was the last run of the blocks bench. Three sweeps (10 mV, 100 uV, 2 uV, each over a little more than two steps of the one before) close in on the same point in about 640 points. The trip, the bias, both slopes and every value of the noise file came out the same to the last digit at tt and ff; the run took 11 s instead of 59 s at tt and 107 s instead of 519 s at ff, alone.

| Clean-clone `.ci/run`, 8 cores | bd71c66 (before) | 5efd3d5 (after) |
|---|---|---|
| CPU, user plus system (s) | 13253 (220 min) | 14401 (240 min) |
| wall (s) | 2028 | 2073 |
| most ngspice runs at once | 16 | 9 |
| the drawn pump's three lock runs, elapsed (s) | 661 | 230 |
| the pump's 12 mismatch samples, elapsed (s) | 1375 | 923 |
| blocks, tt / ss / ff (s) | 1974 / 1844 / 2416 | 2052 / 2024 / 2217 |
| loop, tt / ss / ff (s) | 1473 / 1407 / 1341 | 1697 / 1590 / 1986 |

Every figure of every bench came out the same in the two runs; only the CPU differs. Yet the total rose by 1148 s, because the machine ran slower under load in the second run: eight copies of the pump sample at once, each 57 s of CPU before the first run, took 64 to 72 s just after the second. The loop's runs, which are the same in both, took 12 to 46 % more. The cuts themselves are plain at the level of the runs: the reference noise run at ff fell by 412 s and the runs that signoff makes itself by about 880 s of elapsed time, and no run shares a core any more. On eight cores the target is still missed. The run on two cores is in the last section.

Weighed in attempt 4 and left:

- A pool smaller than the cores. Four runs at once on eight cores cost about 8 % less CPU a run than eight, but the wall time would grow by more than that, and it is already over 30 minutes.
- Fewer cycles in the pump's lock deck (28 cycles, the last 16 measured) or a lock start nearer the lock point: about 300 s of CPU, but it moves the offset, and the deck is the locked rows' own.
- Sharing the loop bench's own pump lock run (60 to 77 s a corner) with signoff's pump bench at the same corner: the two are separate processes that start at once, and the loop bench would have to read signoff's run folders.

## On two cores

The clean-clone run on 215d55d (the code of 5efd3d5 with the benches' time-outs raised; `taskset -c 0,1`, so nproc gives 2, with an empty HOME) signed off all three configurations, and the figures of assure_lock's sign-off table came out as recorded from the runs on bd71c66 and 5efd3d5 (range, bandwidth, peaking, relock, cold start, jitter, spur, power, model agreement, static phase error, its mismatch spread and the trim step, compared at the digits recorded). It took 15090 s (251 minutes) of CPU and 7668 s (127.8 minutes) of wall time. Half the CPU is 125.8 minutes, so the two cores were busy for nearly the whole run and only less CPU can shorten it: to end within 120 minutes with some margin, the total has to come to about 220 minutes or less. `make loop-transistors` ran on other cores of the machine beside it (tt on one core for its first hour, ss and ff on two more after that), which shares the memory but not the two cores.

Each bench's CPU in that run is in the note on CPU and wall time of CI.

In the blocks bench at tt the 176 ring table points took 801 s, the 51 trim points 210 s and the four ISF runs 632 s. One ring table run of that sign-off (band 0, trim code 64, -40 C, vctrl at vdd/3) took 5.4 s when run again alone, and 2.1 s of it went to reading the deck and the kit's models before any analysis: the same deck with an `op` alone took 2.1 s, and with `alterparam` and `reset` each further point cost that again (three `op` points in one process, 5.4 s). About 40 % of the table's CPU is therefore reading, which only a deck that holds several points in one circuit would save. Such points share one time step, so their figures would need the comparison against the full table of the same run that a table cut needs; that was not tried.
