# CPU and wall time of CI

CI must land on a machine with two cores within 120 minutes, so `.ci/run` is held to 200 minutes of CPU (user plus system of every process that it waits for), and on eight cores to 30 minutes of wall time. It prints both at its end. Nothing was weakened to get there: every row keeps its corners, samples, limits and bench, and the model still takes every parameter from block runs that CI makes at the same corner.

## What was cut

- KLU. Every transient deck with transistors, and the two large DC and AC decks (cp_dc, starve_table), sets `.option klu`. The `.noise` decks and the decks that mix `.noise` or `.ac` with a transient (ref_noise, v2i_settle) stay on the default solver, because KLU breaks `.noise`.
- Runs that stop once their measurement is made. The ring tuning deck pauses where the 14th rise of p1 is due, and goes on, a tenth further each time, only while it is missing. The divider count deck does the same for its last measured fdiv edge. Every point before a pause is the one that the whole run gives, so a run that pauses after its measurement reads exactly what the whole run reads. A pause before it restarts the time step and moved one trim point by 1.4e-5 of its frequency.
- The ten transistor cycles and their pump-held-off window end 10.75 reference periods after the pump's start instead of 475 ns after time zero. The tenth reference edge comes PUMP_LEAD plus nine periods after the start, and its fdiv edge within half a period of it.
- The blocks bench ran the locked spur deck twice at each corner, once for the spur and once for the detector and pump's power. One run now gives both.
- The ring's creep after a start and the pump's charge balance at vdd/3, vdd/2 and 2vdd/3 are printed figures that no row judges. They left the blocks bench for `make block-extras CORNER=...` (benches/extras.py), on the extracted ring and pump, with its figures in build/extras/CORNER/figures.txt.
- Worker pools and the shared pool of cores follow nproc, and the three sign-off configurations run side by side.
- No two runs on one core. signoff starts its deck benches' runs itself (the pump and trim samples, the drawn pump's corners), outside the project's pool, and two runs on one core cost far more CPU than one after the other. The pool admits a run only while its held slots and those foreign runs leave a core free.
- The reference noise deck closes in on the driver's switching point in three sweeps of about 640 points instead of two of 3952, each of which needs gmin stepping through the detector's input stage: 519 s of CPU at ff before, 107 s after, with the same figures to the last digit.
- The benches' time-outs allow CI on two cores, where the runs of all three configurations share two cores.

## The clean-clone runs

Every run is `.ci/run` in a clean clone with an empty HOME, with nothing else on the machine unless the row says so. The runs on 82c2c80 and 216e122 were made on the machine of an earlier session, the others on this one (8 cores, one thread a core). The CPU of the run on 82c2c80 is the user time of `time .ci/run`; every later run prints its own total. A bench's CPU is the sum of cpu.txt over its run folders.

| Part | 82c2c80 | 216e122 | bd71c66 | 5efd3d5 | 215d55d, 2 cores | 43356af | b3496db | 8b298c0 | 39b0185 | c04ec8a | a070ab6 | e7416ba |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| blocks, tt / ss / ff (s) | 3770 to 4452 a corner | 2686 / 2632 / 3400 | 1974 / 1844 / 2416 | 2052 / 2024 / 2217 | 2418 / 2304 / 2564 | 2522 / 2498 / 2846 | 2447 / 2410 / 2677 | 2362 / 2311 / 2617 | 2708 / 2669 / 2932 | 6283 / 6080 / 6777 | 6714 / 6640 / 7033 | 6160 / 6159 / 6790 |
| loop, tt / ss / ff (s) | 2089 to 2574 a corner | 1658 / 1550 / 1919 | 1473 / 1407 / 1341 | 1697 / 1590 / 1986 | 1195 / 1510 / 1731 | 1510 / 1519 / 1693 | 1423 / 1519 / 1665 | 1343 / 1245 / 1466 | 1415 / 1238 / 1376 | 3292 / 3003 / 3518 | 3003 / 2692 / 3149 | 2654 / 2596 / 3037 |
| divider, tt / ss / ff (s) | about 180 a corner | 143 / 160 / 167 | 106 / 100 / 106 | 121 / 120 / 129 | 146 / 138 / 136 | 170 / 153 / 183 | 143 / 149 / 143 | 152 / 162 / 168 | 125 / 122 / 130 | 273 / 262 / 276 | 230 / 236 / 227 | 177 / 178 / 181 |
| faults, the divider bench at three corners (s) | | 406 | 324 | 348 | 431 | 513 | 436 | 464 | not read | not read | not read | not read |
| ring configuration, oscillator bench (s) | | 142 | 156 | 98 | 112 | 122 | 115 | 115 | not read | not read | not read | not read |
| the pump's 12 mismatch samples, ngspice's elapsed time (s) | | | 1375 | 923 | 1463 | 1261 | 607 at tt, 559 at ss, 683 at ff (three lock points each, run times from the run folders) | 633 at tt, 633 at ss, 664 at ff | not read | not read | not read | not read |
| the drawn pump's three corners, ngspice's elapsed time (s) | | | 661 | 230 | 275 | 300 | 155 (three lock points each) | 204 | not read | not read | not read | not read |
| whole `.ci/run`, CPU (s) | 22260 (371 min) | 17258 (287 min) | 13253 (220 min) | 14401 (240 min) | 15090 (251 min) | 16462 (274 min) | 16729 (278 min) | 16103 (268 min) | 17178 (286 min) | 39459 (657 min) | 39010 (650 min) | 36202 (603 min) |
| whole `.ci/run`, wall (min) | 57 | 43.5 | 33.8 | 34.5 | 127.8 | 38.9 | 39.2 | 36.9 | 39.7 | 99.0 | 87.9 | 90.1 |

The runs up to 43356af signed off all three configurations (SIGNOFF PASS), and the later ones are described below. The runs on bd71c66 and 5efd3d5 gave every figure of every bench the same to the last printed digit; only their CPU differs. The same work moves by more than a tenth between runs: on the earlier machine three runs of the code of 216e122 took 287, 304 and 329 minutes, and here a pump sample run eight at a time took 57 s of CPU a copy before the run on bd71c66 and 64 to 72 s after the run on 5efd3d5, against 53.8 s alone. The longest chain is the blocks bench at ff, whose ring sweep, trim sweep, divider count and oscillator noise follow one another; it ended 33 minutes after the sign-off began, beside the other runs.

The run on 215d55d was made on two cores (`taskset -c 0,1`, so nproc gives 2), with the code of 5efd3d5 and the benches' time-outs raised (e03446f); `make loop-transistors` ran on other cores beside it. It signed off all three configurations with the sign-off figures of the runs on eight cores, in 127.8 minutes, over the 120 minutes that CI is given: CI does not yet land on a machine of two cores. Half its CPU is 125.8 minutes, so the two cores were busy almost throughout and only less CPU shortens it. The attempts record on CI time has what that run showed of the ring table's CPU.

The run on 43356af (documents only changed after 215d55d) was the last of this work, on eight cores with nothing else on the machine. It signed off all three configurations, and the sign-off tables of assure_lock and charge_pump came out the same, row for row, as in the two-core run. Its CPU was 9 % above the two-core run's, with the blocks bench 4 to 11 % above it at each corner, and 16462 s (274 minutes) against 14401 s (240 minutes) on 5efd3d5 for the same work. The loop bench took more at tt and less at ff than on two cores. What part of the rise comes from eight cores running at once was not measured. Its wall time of 38.9 minutes is over the 30 minutes as well.

The run on b3496db is the last of the work on the pump's transfer and route. Its pump bench locks at vdd/3, vdd/2 and 2vdd/3 in one run, with a pilot source and 500 ps steps between the pulses (failure note on the pump bench's time step), and runs its 12 mismatch samples at ss and ff as well as tt. The trim bench's samples run at the three corners too (105 to 143 s a corner). The blocks and loop benches each run the pump transfer deck once a corner. Two whole transistor loops (`make loop-transistors` at tt and ss) ran on two of the eight cores beside it. It signed off the ring and the charge pump (SIGNOFF PASS) and left assure_lock SIGNOFF OPEN on bandwidth_max alone, which stands in signoff/pending. Its CPU is 1.6 % above the run on 43356af, and its wall time of 39.2 minutes is over the 30 minutes.

The run on 8b298c0 is the last of the work on the pump's switch drivers. Its pump has a static driver beside each switch gate in place of the pass gates, and the model's committed typical plant carries the pump's transfer. It signed off the ring and the charge pump (SIGNOFF PASS) and left assure_lock SIGNOFF OPEN on bandwidth_max and typical_filter_bandwidth_max, which stand in signoff/pending. Nothing else ran on the machine beside it. Its CPU is 3.7 % under the run on b3496db and its wall time 36.9 minutes, still over the 200 minutes and 30 minutes. The drawn pump's three corners ran 65, 67 and 72 s each, from the run folders' times.

The run on 39b0185 is the last of the work on the pump's linear transfer. Its blocks bench runs the transfer deck at the four pump codes and the code-switch deck at every corner, which added about 300 s of CPU a corner against 8b298c0, and one whole transistor loop (`make loop-transistors CORNER=ss`) ran on a core beside it for the whole run. The per-bench figures are the sums of the cpu.txt files of each bench's run folders; the faults, the ring configuration and the pump's samples were not read. A second clean-clone run on d50d6aa, whose changes after 39b0185 are documents and pending text only, gave the same values.csv row for row and took 19531 s (325 minutes) of CPU and 43.7 minutes of wall time with nothing else running on the machine, so the same work moved by 14 % between two runs here.

The run on c04ec8a is the last of the work on the V-to-I's settle bypass. Its blocks bench runs the release testbench (v2i_release, 4.7 us of the V-to-I and the extracted ring on band 15) in place of the parked settle run, which took 568, 450 and 521 s of CPU at tt, ss and ff, and its logic bench runs fifteen restart cases on the tt and ss plants. One whole transistor loop (`make loop-transistors CORNER=tt`) ran on a core beside it. The run took 39459 s (657 minutes) of CPU and 99.0 minutes of wall time and signed off all three configurations. The blocks bench took 6283, 6080 and 6777 s at tt, ss and ff, and the loop bench, whose code and cells did not change, 3292, 3003 and 3518 s against 1415, 1238 and 1376 s on 39b0185. The whole transistor loop's target took 5229 s against 2755 s on c797a37. Most of the rise is therefore the machine of this run, whose load and speed were not measured apart, and not the new runs.

The run on a070ab6 is the last of the work on the bandwidth at every resting lock point. Its blocks bench adds 134 to 154 ring runs a corner for the slopes at the lock points, and the plant's ring law. Its assure_lock configuration is SIGNOFF OPEN on the three bandwidth rows that stand on signoff/pending. The unchanged loop bench took 3003, 2692 and 3149 s against 3292, 3003 and 3518 s on c04ec8a, so the machine was a little less loaded.

The run on e7416ba is the last of the work on the V-to-I's second input, with the filter re-centred and the plants renewed. It signed off all three configurations (SIGNOFF PASS). Two `make crossings` runs (runs I and J of the corner crossings note) shared the machine with it for most of its 90.1 minutes, with up to four and two ngspice processes, so its wall time is longer than the run alone would take; its CPU is its own. The blocks bench took 6160, 6159 and 6790 s, against 6714, 6640 and 7033 s on a070ab6.

## Development runs at tt

Each bench ran alone with `signoff sim signoff/assure_lock.toml BENCH --corner tt` on eight cores of the earlier machine, before on d4268eb (the cells of 82c2c80) and after on 1f5b3e4 (attempt 1; neither commit landed, and the code of 1f5b3e4 is part of bd71c66). CPU is the user time of the whole command, wall its elapsed time.

| Bench at tt | CPU before (s) | CPU after (s) | Wall before (min) | Wall after (min) |
|---|---|---|---|---|
| blocks | 6834 | 3183 | 25.6 | 13.7 |
| loop | 2375 | 1732 | 19.0 | 12.3 |
| pump, 12 mismatch samples | 2026 | not run alone | 6.7 | not run alone |
| trim, 12 mismatch samples | 127 | not run alone | 0.6 | not run alone |

In the blocks bench the ring's 176 table points took 1784 s before and 1026 s after, its 51 trim points 614 and 258 s, the four ISF runs 1064 and 740 s, and the creep (941 s) and the charge balance (538 s) left it. The loop bench's step and free-window runs took 644 and 617 s before and 464 and 458 s after, and its settling run 372 and 259 s.

Every figure of both benches came out as before, within the following. In the blocks bench the window comparators' trip offsets (below 0.1 mV) moved by up to 0.02 mV and their hysteresis by 0.6 %, the enable kick by 0.6 %, the starve lines' gains by up to 0.2 % and trim_step by 0.16 % (0.5211 to 0.5220 %). bandwidth, peaking, relock, cold start, jitter, the range and the spur are unchanged in their printed digits. Every figure of the loop bench is unchanged in its printed digits. The block-extras run at tt on 1f5b3e4 gave the creep and charge balance that the blocks bench gave before to the last digit.

The CPU of one run depends strongly on what else runs: the same pump sample took 296 s of CPU beside nine other runs and 83 s beside five. CPU figures are comparable only under the same load.
