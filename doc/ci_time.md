# CPU and wall time of CI

CI must land on a machine with two cores within 120 minutes, so `.ci/run` is held to 200 minutes of CPU (user plus system of every process that it waits for), and on eight cores to 30 minutes of wall time. It prints both at its end. Nothing was weakened to get there: every row keeps its corners, samples, limits and bench, and the model still takes every parameter from block runs that CI makes at the same corner.

## What was cut

- KLU. Every transient deck with transistors, and the two large DC and AC decks (cp_dc, starve_table), sets `.option klu`. The `.noise` decks and the decks that mix `.noise` or `.ac` with a transient (ref_noise, v2i_settle) stay on the default solver, because KLU breaks `.noise`.
- Runs that stop once their measurement is made. The ring tuning deck pauses where the 14th rise of p1 is due, and goes on, a tenth further each time, only while it is missing. The divider count deck does the same for its last measured fdiv edge. Every point before a pause is the one that the whole run gives, so a run that pauses after its measurement reads exactly what the whole run reads. A pause before it restarts the time step and moved one trim point by 1.4e-5 of its frequency.
- The ten transistor cycles and their pump-held-off window end 10.75 reference periods after the pump's start instead of 475 ns after time zero. The tenth reference edge comes PUMP_LEAD plus nine periods after the start, and its fdiv edge within half a period of it.
- The blocks bench ran the locked spur deck twice at each corner, once for the spur and once for the detector and pump's power. One run now gives both.
- The ring's creep after a start and the pump's charge balance at vdd/3, vdd/2 and 2vdd/3 are printed figures that no row judges. They left the blocks bench for `make block-extras CORNER=...` (benches/extras.py), on the extracted ring and pump, with its figures in build/extras/CORNER/figures.txt.
- Worker pools and the shared pool of cores follow nproc, and the three sign-off configurations run side by side.

## The clean-clone runs

Both runs are `.ci/run` in a clean clone with an empty HOME on 8 cores, with nothing else on the machine. Before is the run on 82c2c80 (its CPU is the user time of `time .ci/run`, its bench figures the cpu.txt of each run folder), after is the run on 216e122, which prints its own total. The bench figures after are the sum of cpu.txt over each bench's run folders (for the pump's deck runs, which signoff makes itself, ngspice's own elapsed time).

| Part | CPU before (s) | CPU after (s) |
|---|---|---|
| blocks, tt / ss / ff | 3770 to 4452 a corner | 2686 / 2632 / 3400 |
| loop, tt / ss / ff | 2089 to 2574 a corner | 1658 / 1550 / 1919 |
| divider, tt / ss / ff | about 180 a corner | 143 / 160 / 167 |
| pump, 12 mismatch samples and the pump configuration's 3 corners | | 2122 |
| faults, the divider bench at three corners | | 406 |
| ring configuration, oscillator bench | | 142 |
| whole `.ci/run` | 22260 (371 min) | 17258 (287 min) |
| wall time of `.ci/run` | 57 min | 43.5 min |

The after run signed off all three configurations (SIGNOFF PASS) with 290 tests passed. The same code again in the clean-clone run on 0cecfb7 (documents changed only) took 18268 s (304 min) of CPU and 2743 s of wall time, with blocks at 2736 / 2760 / 3554 s and loop at 1737 / 1672 / 1978 s, and the same row figures. A third run on 723a7c6, where only the decks' pause loop was rewritten with the same points and results, took 19744 s (329 min) and 2745 s, with blocks at 2962 / 2904 / 3864 s and loop at 1953 / 1841 / 2267 s, and again the same row figures. Between runs of the same work the total moved by up to 14 %. Its longest chain is the blocks bench at ff, which ended last, about 42 minutes after the sign-off began, beside the other runs. Alone on eight cores the blocks bench takes 13.7 minutes at tt and the loop bench 12.3 (below), so no chain comes near 60 minutes. 287 minutes is still over the 200 that two cores need to end within 120 minutes, so CI on two cores would not end in time. The attempts record on CI time says what was weighed and left.

## Development runs at tt

Each bench ran alone with `signoff sim signoff/assure_lock.toml BENCH --corner tt` on eight cores, before on d4268eb (the cells of 82c2c80) and after on 1f5b3e4. CPU is the user time of the whole command, wall its elapsed time.

| Bench at tt | CPU before (s) | CPU after (s) | Wall before (min) | Wall after (min) |
|---|---|---|---|---|
| blocks | 6834 | 3183 | 25.6 | 13.7 |
| loop | 2375 | 1732 | 19.0 | 12.3 |
| pump, 12 mismatch samples | 2026 | not run alone | 6.7 | not run alone |
| trim, 12 mismatch samples | 127 | not run alone | 0.6 | not run alone |

In the blocks bench the ring's 176 table points took 1784 s before and 1026 s after, its 51 trim points 614 and 258 s, the four ISF runs 1064 and 740 s, and the creep (941 s) and the charge balance (538 s) left it. The loop bench's step and free-window runs took 644 and 617 s before and 464 and 458 s after, and its settling run 372 and 259 s.

Every figure of both benches came out as before, within the following. In the blocks bench the window comparators' trip offsets (below 0.1 mV) moved by up to 0.02 mV and their hysteresis by 0.6 %, the enable kick by 0.6 %, the starve lines' gains by up to 0.2 % and trim_step by 0.16 % (0.5211 to 0.5220 %). bandwidth, peaking, relock, cold start, jitter, the range and the spur are unchanged in their printed digits. Every figure of the loop bench is unchanged in its printed digits. The block-extras run at tt on 1f5b3e4 gives the creep and charge balance that the blocks bench gave before to the last digit.

The CPU of one run depends strongly on what else runs: the same pump sample took 296 s of CPU beside nine other runs and 83 s beside five. CPU figures are comparable only under the same load.
