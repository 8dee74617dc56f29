# Logic

The logic runs on the 32 MHz reference. It brings the analog blocks up in order, picks the band with a binary search, declares lock and loss of lock, tracks temperature drift with the offset trim, and holds band and trim through standby. A second clock domain on fdiv counts divided edges and watches for a lost reference. The RTL is synthesisable SystemVerilog in rtl/, one module a file, with assure_lock_logic as its top.

Every output to the analog blocks is a flop loaded from the next state, so that the divider, the detector and the pump are released on the same reference edge and nothing glitches between states. The only exceptions are cp_en, pfd_en and locked, which are also gated by the reference-loss flag and can fall without a reference edge.

## States

| state[2:0] | State | bias_pd | pd | settle | preset_mid | div_rst_n | pfd_en, cp_en |
|---|---|---|---|---|---|---|---|
| 0 | off | 1 | 1 | 0 | 0 | 0 | 0 |
| 1 | bias | 0 | 1 | 1 | 1 | 0 | 0 |
| 2 | settle | 0 | 0 | 1 | 1 | 0 (1 while ref_lost) | 0 |
| 3 | search | 0 | 0 | 0 | 1 | 1 | 0 |
| 4 | arm, acquire | 0 | 0 | 0 | 1, 0 | 0, 1 | 0, 1 |
| 5 | locked | 0 | 0 | 0 | 0 | 1 | 1 |
| 6 | standby | 0 | 1 | 0 | 0 | 0 | 0 |
| 7 | fail | 0 | 0 | 0 | 1 | 1 | 0 |

Arm lasts one reference cycle and holds the divider reset with vctrl still preset. On the next edge div_rst_n, pfd_en and cp_en rise and preset_mid falls together, so the first reference and fdiv edges pair correctly. pfd_en is never high while cp_en is low.

## Start-up

Setting CTRL.enable takes the logic from off to bias, and bias_pd falls on that edge. The bias settles in about 1 us, and we wait 48 cycles (1.5 us) with settle and preset_mid already high and the ring still powered down. In settle the ring runs, the divider is held, and settle and preset_mid stay high for 13 more cycles (406 ns) while vctrl is preset to mid-rail. When a search follows, band 8 and trim 64 are loaded on the edge that enters settle, so the V-to-I's static lines take the search's trim through the settle bypass and not through their filter (V-to-I note). The band search follows, unless force_codes was set at enable without a calibrate, in which case the logic goes straight to arm with the written band and trim.

## Band search

The search starts from the band and trim loaded at the start of settle (trim 64, or the forced trim with force_codes set) and runs a 4-step binary search with vctrl preset to mid-rail and the pump off. Band 0 is the fastest band and band 15 the slowest. Each step sets a band, waits 4 cycles for the synchroniser, and counts fdiv edges over 64 reference cycles. The target is 64 edges. A count at or above the target keeps the trial bit, since a slower band can still reach it. Trials run 8, then r+4, r+2, r+1.

After the fourth count the logic holds the counts of two adjacent bands, or makes one more count to get them:

- if the last trial was kept, the final count is on the next slower band (band 14 when the last trial was 15);
- otherwise the final count is on the band just below the last trial, which was already counted.

The band whose count is nearer 64 wins (the earlier count on a tie). The band step is the difference of the two counts. If the winner misses 64 by more than half that step, cal_fail is set and the logic stays in fail at that band with the pump off, the detector held and vctrl preset. A ring that does not run gives two equal counts and always fails. The search takes 5 x 69 cycles, about 10.8 us, and a cold start reaches lock in about 15 us with the plant parameters we ran (see Results).

## Restarts

A new search runs on CTRL.calibrate (self-clearing) and on a DIV write that changes n_code. From settle, search, arm, acquire, lock and fail the logic goes through settle to the search at once. Every way into a search, the restarts after a loss at the trim end and after a time-out in acquire included, passes through settle with the search's codes loaded on its first edge, so a trim that tracking has moved returns to 64 while the bypass is on. A search asked for while the logic is already in settle for a relock loads the codes and starts the 13 cycles again. In bias and standby a calibrate is kept, and so is a DIV write in standby, and the search follows the bias wait or the standby exit. A DIV write in bias needs nothing, since the divider has not counted yet. A calibrate written together with the standby exit (CTRL = enable | calibrate while in standby) is therefore kept, and the exit searches instead of relocking on the held codes. A DIV write of the value already held does nothing, so software can rewrite DIV without disturbing a locked loop.

With force_codes set, a DIV write restarts the loop through settle and arm on the forced codes, without a search, because the user chose the codes. A calibrate searches even then, keeping the forced trim.

A restart by the user is not a loss of lock, so neither sets lock_lost.

## Lock

In acquire the logic keeps, from cycle to cycle, the difference between reference cycles and fdiv edges since the last restart. Lock is declared after 16 consecutive cycles with phase_ok high and that difference within one edge. One edge of slack is needed because, in lock, fdiv edges land within picoseconds of the reference edge and the synchroniser can place an edge in either cycle.

From lock on, the running difference is kept. Each of these is a loss of lock:

- the running difference changes by 2;
- phase_ok is low for 4 reference cycles in a row;
- a range comparator is asserted with the trim at its end in that direction (range_hi with trim 127, range_lo with trim 0);
- a reference loss is seen.

A loss sets the sticky STATUS.lock_lost and clears locked. After the first two the logic returns to acquire with the loop closed and the codes kept. A loss at the trim end starts a band search through settle, because the band no longer covers the frequency at this temperature and the loop would relock on the same codes and lose lock again at once. With force_codes set the logic goes to fail with cal_fail instead, since it may not pick codes of its own.

With force_codes set and track_en clear, nothing moves the trim, so either range comparator asserted in lock is taken as the trim end, whatever the code. The logic sets trim_end and lock_lost and goes to fail with cal_fail, without a search. A forced band that locks outside the range window thus fails at once instead of holding a lock with no margin left against drift. With track_en set as well, tracking still steps the forced trim, and only a trim at its end counts.

The phase_ok rule catches a cycle slip. A single missing or extra reference edge moves the fdiv count against the reference count by one edge, which the running difference allows, while the detector sees a whole period of phase error and the frequency swings by up to 17 %. In every model row at tt phase_ok never went low in lock (Results), so the count is set by how fast a slip is flagged. With 4 cycles, two synchroniser cycles and the cycle that the detector takes to report, locked falls 6 to 8 reference cycles (190 to 250 ns) after the slip, well inside the 0.5 to 1 us that the loop takes to pull the phase back.

## Acquire time-out and fail

Acquire is bounded to 256 reference cycles (8 us). The slowest acquisition in the model rows at tt took 71 cycles (relock from the lower tracking threshold at N = 31), and a cold start's acquisition after the search took 58, so the bound is over three times the longest we ran. When it runs out the logic starts a band search through settle. If the acquisition after that search runs out as well, or if force_codes is set, the logic goes to fail with cal_fail set. Without the second rule a loop that cannot lock for a reason the search does not fix would search and acquire for ever.

Fail leaves the loop open with the pump off, the detector held and vctrl preset, and keeps the codes in use, so that a user with forced codes can read back what did not lock. It is left by a calibrate, a DIV write that changes n_code, or a new enable.

cal_fail is set on entry to fail and cleared on every way out of it except a disable, so it can still be read after the IP has been disabled. A new enable clears it. locked and cal_fail are therefore never high together.

While the logic is in acquire the pump runs at its top code (icp = 3, about 40 uA) whatever PUMP holds, and it returns to the register's code on the edge that declares lock. The phase error is then inside the detector's window, so the change of current moves vctrl by little. Acquisition after a standby exit starts from vctrl at mid-rail while the lock point may sit at a tracking threshold, about 4 % off in frequency. At the default code the loop took 3.22 us from the exit to locked at ss (logic around the plant of a development blocks run at ss, schematic parameters), above the 3 us of the relock row. With the top code in acquire the same run gives 2.72 us. The bandwidth and peaking rows hold the locked loop at the register's code.

## Drift tracking

With CTRL.track_en set and the logic in lock, an asserted track_hi steps the trim up by one LSB and track_lo steps it down by one, each followed by a wait of 64 cycles. A trim code up raises the ring frequency, so vctrl moves back toward mid-rail. The trim saturates at 0 and 127, and trim_end is set when a step lands on an end or is asked for past it, or when a loss at the trim end goes to fail. trim_end is cleared by a step away from the end, a forced trim write or a new search. Tracking is idle outside lock, so it waits for lock to be declared again after any loss.

## Standby

CTRL.standby is taken from arm, acquire or lock. It powers down the ring, divider and buffer (pd = 1), tri-states the pump and holds the detector clear. The bias stays on, and band and trim are kept. Clearing standby goes through settle, so vctrl is preset to mid-rail and settle is high for 406 ns while the V-to-I mirror filter, which discharges while pd is 1, recharges. The logic then arms and releases the loop on one edge. There is no band search on exit. Standby is not taken in fail or during start-up, and it is taken once start-up reaches arm.

## Reference watchdog

The reference domain keeps a 4-bit Gray count of reference cycles. The fdiv domain synchronises it and counts fdiv edges with no change. After four silent edges ref_lost is set in the fdiv domain. With the synchroniser, that is the seventh or eighth fdiv edge after the last reference edge. The flag clears the reference-domain loss synchroniser asynchronously, so cp_en, pfd_en and locked fall at once, without a reference edge. The codes freeze because their clock has stopped.

When the reference returns, the fdiv domain sees the count move and clears the flag, and the reference domain sees ref_lost for at least two cycles. From arm, acquire or lock the logic goes to settle and relocks without a search. The divider keeps running in settle while ref_lost is still set, because the watchdog needs fdiv edges to see the reference return. A loss during a search restarts the search.

A running reference can also raise a false flag, once fdiv runs faster than four reference cycles (128 MHz). The ring reaches that only near its clamp at ff: the blocks bench at ff on the tree of commit 8e4599a gave a clamped maximum of 2353 MHz (147 MHz at N = 16), against 1616 MHz (101 MHz) for band 0 at mid-rail. A false flag sends the loop to settle, which presets vctrl to mid-rail, and a loop that runs away again is caught by the bounded acquire. We keep the 8-cycle detection of the architecture rather than a longer count.

The watchdog cannot see a loss while fdiv is stopped, that is in off, bias, standby and settle, where the divider is held. In standby a stopped reference therefore leaves STATUS.ref_lost at 0. Nothing is driven then (pump, detector and ring are off), and band and trim are held because the logic's own clock has stopped. Register writes are taken on the reference edge as well, so a standby exit written while the reference is stopped is lost and must be written again once it is back. In a scratch run at tt (not kept in the bench) the reference was stopped for 3 us in standby and the exit written in that time: ref_lost stayed 0, the logic stayed in standby with its codes after the reference returned, and the exit written again relocked in 2.25 us on the held codes.

## Registers

| Addr | Register | Bits | Reset |
|---|---|---|---|
| 0 | CTRL | [0] enable, [1] standby, [2] calibrate (self-clearing, reads 0), [3] track_en, [4] force_codes | 0 |
| 1 | DIV | [3:0] n_code, N = 16 + n_code; a write that changes it restarts the loop (Restarts) | 0 |
| 2 | PUMP | [1:0] icp | 1 |
| 3 | BAND | [3:0] band; a write takes effect only while force_codes is set and no search runs | 8 |
| 4 | TRIM | [6:0] trim; a write takes effect only while force_codes is set and no search runs | 64 |
| 5 | STATUS | [0] locked, [1] lock_lost (write 1 to clear), [2] cal_fail, [3] trim_end, [4] ref_lost, [7:5] state | |

Reads of BAND and TRIM return the codes in use. Addresses 6 and 7 read 0.

## Ports

| Port | Direction | Description |
|---|---|---|
| ref | in | 32 MHz reference; an escaped identifier in the RTL, since ref is a SystemVerilog keyword |
| rst_n | in | asynchronous reset, released on the second reference edge |
| fdiv | in | divider output |
| reg_we, reg_addr[2:0], reg_wdata[7:0] | in | register write, sampled on the reference edge |
| reg_rdata[7:0] | out | register read data, combinational from reg_addr |
| locked, lock_lost | out | as in STATUS |
| track_lo, track_hi, range_lo, range_hi | in | window comparators, asynchronous |
| phase_ok | in | detector phase window, asynchronous |
| band[3:0], trim[6:0], icp[1:0], n_code[3:0] | out | codes |
| pd, bias_pd, settle, cp_en, pfd_en, preset_mid, div_rst_n | out | analog controls |

## Synchronisers

| Signal | From | To | Form |
|---|---|---|---|
| rst_n | pin | ref, fdiv | reset synchroniser, asserts at once, releases on the second edge of each clock |
| track_lo, track_hi, range_lo, range_hi, phase_ok | analog | ref | two flops each |
| fdiv edge count (8 bits) | fdiv | ref | Gray code, two flops a bit, converted back to binary |
| reference count (4 bits) | ref | fdiv | Gray code, two flops a bit |
| ref_lost | fdiv | ref | reset synchroniser cleared by the flag, so it asserts without a reference edge |

A Gray count sampled mid-change reads as either neighbour, so a count taken by the slower clock is never more than one edge off, whatever the ratio of the clocks.

## Verification

The logic bench (`python3 -m benches.logic`, no corners) builds and runs three tests in its run folder: the reset test, the cases of tests/logic/cases.py on model/params_tt.toml, and the restart cases of tests/logic/research.py on model/params_tt.toml and model/params_ss.toml (`make model-params` writes both). It prints failures, cases and unknown_outputs, and the failures of each module on each plant.

- The Icarus reset test runs both clocks, holds every input at a defined level, and counts X or Z bits on every output, reg_rdata at every address included, for 8 cycles in reset and 128 after it. With the reset value of icp removed from a scratch copy of the RTL it counted 306 unknown bits.
- The cocotb bench closes the loops around the plant. The harness makes the reference edge, the fdiv pulses at the plant's edge times, and the comparator and phase_ok levels 500 ps before the next edge. Python samples the outputs 1 ps after each reference edge, advances the plant one reference period, and writes the next period's stimulus. Every case also checks that pfd_en is never high with the pump off and that the pump is released on the same edge as the divider and the detector.
- A reference edge can be left out of a step, in the RTL and the plant together, or one more edge added in the low half of a period. The plant then takes the period in two parts, one for each edge.
- An fdiv edge of the plant can be kept from the RTL while the plant's detector still pairs it. The fdiv count then slips against the reference count with phase_ok high. The plant cannot do this by itself, because its detector pairs every edge and a frequency error shows as phase error first. In a scratch run at tt on commit f65d087 (not kept in the bench), the ring slowed by 0.5 % a microsecond with tracking off lost lock by the phase_ok rule at 1.1 ns of phase error, far short of the two periods that a count difference of 2 needs.

| Case | What it shows |
|---|---|
| registers | write and read-back of every register, codes ignored without force_codes, calibrate self-clearing and ignored when disabled |
| cold_start_n16, cold_start_n31 | bias first, settle and preset held at least 1.4 us from bias_pd falling with no fdiv edge, lock, the band the plant calls nearest (within one count of error), lock held for 2 us |
| search_fails | plant.scale_frequency = 0.5 at N = 31: cal_fail, band at the best band, pump and detector off |
| trim_end | plant.scale_frequency falling 0.2 % a microsecond with tracking on: the trim never steps down and holds 127 when the loss is decided, trim_end and range_hi are read on the cycle of the loss, and the search's settle has loaded trim 64 on that cycle |
| reference_loss | ref stopped in lock: ref_lost within 8 fdiv edges, pump, detector and locked off, codes frozen for 3 us; relock after return without a search, lock_lost set and cleared by a write of 1 |
| standby | codes held, bias on, pump and detector off; on exit settle and preset for at least 400 ns, relock without a search |
| div_write_in_lock | DIV written from 16 to 31 in lock: a search, lock at N = 31 within 25 us on the plant's nearest band, no lock_lost, no acquisition reaching the limit |
| forced_codes_out_of_reach | band 15 forced at N = 31: no search, fail with cal_fail after 256 (within 2) cycles of the pump on, codes kept, pump and detector off, vctrl preset |
| trim_end_search | the drift of trim_end until the loss, then 30 us at that plant: a search, locked rising exactly once, a faster band and the plant's nearest one |
| cal_fail_on_enable | a failed search, a disable (cal_fail still read), then enable with the plant's nearest band forced at N = 31: cal_fail low within 3 cycles, lock, never locked with cal_fail |
| calibrate_with_standby_exit | CTRL = enable, track_en and calibrate written in standby: a search before the relock, the plant's nearest band |
| reference_edge_slip | one reference edge missing, then after the relock one extra edge: each time locked falls within 8 cycles, lock_lost is set, and the loop relocks without a search |
| count_difference_loss | one fdiv edge kept from the RTL in lock, then a second 4 us later: lock held at a count difference of 1, then locked low within 8 cycles, lock_lost set and the logic back in acquire, with phase_ok high throughout and only the count term of the loss asserted on the edge of the loss |
| forced_codes_range_lock | force_codes at trim 64, first with the band and N whose lock on the plant's curve lies nearest to 0.1 V below range_lo, then with the one nearest to 0.1 V above range_hi: each locks with its range comparator asserted, locked falls within 8 cycles with only the trim term of the loss asserted, and trim_end, lock_lost and cal_fail are set in fail with the codes kept, pump and detector off and no search |

The restart cases start cold with tracking on, wait until the trim has held for 6 us, and slow or speed the ring by 0.1 % a microsecond until tracking has taken the trim to 110 (111 where a step passes it), to 127 or to 0. The loop is then restarted by a new enable after 160 cycles with enable clear, by a calibrate, or by a DIV write to one N lower. Each restart must search, lock within 30 us without cal_fail on a band that the plant calls nearest for a search from a settled trim at the same scale, and hold lock for 2 us. Each of the five trials must also count within one fdiv edge of the ring settled at trim 64, the counter's resolution. The nine cases at N = 31 take every trim and path, and six more at N = 27 take the trims 110 and 127, where the slow corner's bands still reach the target after the ring has slowed.

| Restart case | tt plant | ss plant |
|---|---|---|
| enable, calibrate and DIV write after a drift to trim 110 and to 127, N = 31 | pass, every trial within 0.01 edges | listed miss: the ring at 0.83 and 0.80 of its frequency leaves band 0 under 992 MHz by more than half a band step, and a search from a settled trim ends in cal_fail as well |
| the same after a drift to trim 0, N = 31 | pass | pass |
| the same after a drift to trim 110 and to 127, N = 27 | pass | pass |

model_rows (benches/logic.py) runs rows.py around one corner's parameter file, in its own work folder:

- cold start from enable with the bias at 0 V, at N = 16 and 31;
- relock after 10 ms of standby (one plant step while the RTL idles), from lock with a forced trim that holds vctrl 10 mV inside each tracking threshold, at N = 16 and 31 (a trim tried on the way that takes vctrl past a range threshold ends in fail, and the row enables the loop again with the next trim);
- lock losses while the temperature ramps from -40 C to 125 C in 1 ms and back, and from 125 C to -40 C and back, calibrated at the start temperature, at N = 16 and 31, tracking on.

A case that fails, for example one that never locks, makes model_rows raise rather than return a figure.

The fault tests/faults/logic_tracking_direction.patch steps the trim up on track_lo instead of track_hi. On the plants of f515879, where trim_end and trim_end_search are listed misses, the restart cases catch it: `make logic-bench` on a patched copy of the tree printed 15 failures of research.py on the tt plant and 9 on the ss plant, and reference_edge_slip, listed, passed and counted as a failure.

model_rows also records, for each row, the longest acquisition (pump on and not locked) and the longest run of phase_ok low in lock, in reference cycles. They are printed in its model_rows.json and set the two counts above.

## Results

We ran the logic bench on commit 4ce0858 with `make logic-bench` and through `signoff sim signoff/assure_lock.toml logic` (no corners), on model/params_tt.toml as `make model-params` wrote it from the tt blocks run on the drawn ring and the 19.5 kOhm filter (commit 6cd6a25), in Icarus 13 with cocotb 2.1. Every figure below comes from the model around the RTL.

| Logic bench case | Result | Figure |
|---|---|---|
| registers | pass | |
| cold_start_n16 | pass | lock 14.53 us after enable, band 8 |
| cold_start_n31 | pass | lock 13.75 us after enable, band 2 |
| search_fails | pass | cal_fail at band 0 |
| trim_end | pass | trim 127 and trim_end, lock lost with range_hi at vctrl 1.205 V, plant.scale_frequency 0.717 |
| reference_loss | pass | ref_lost 7 fdiv cycles after the last reference edge, relock without a search |
| standby | pass | relock 1.50 us after the exit was written |
| div_write_in_lock | pass | lock at N = 31 12.28 us after the write, band 2, longest acquisition 58 cycles |
| forced_codes_out_of_reach | pass | cal_fail 9.94 us after enable, after 256 cycles with the pump on |
| trim_end_search | pass | band 8 to 4 and trim 64 after the search, locked rose once in 30 us |
| cal_fail_on_enable | pass | cal_fail low 3 cycles after the enable write, lock on the forced codes |
| calibrate_with_standby_exit | pass | relock through a search 12.31 us after the exit |
| reference_edge_slip | pass | missing edge: locked fell after 8 cycles, relock 52 cycles later; extra edge: 6 and 54 cycles. The frequency error reached 17.2 % and 14.0 % before locked fell |

The bench printed failures = 0, cases = 13 and unknown_outputs = 0 and took about 3 s of CPU, builds included. With the tracking fault applied by `patch -p1` to a copy of the project, `signoff sim signoff/assure_lock.toml logic` printed failures = 2 (trim_end: the trim stepped down on a falling frequency; trim_end_search: no band search after the loss at the trim end), so the logic_bench row is missed.

count_difference_loss was added after that run. We ran the bench with it through `make logic-bench` on commit f65d087 with the case added, on model/params_tt.toml as renewed in commit 79c30ab, and it printed failures = 0, cases = 14 and unknown_outputs = 0. In count_difference_loss locked fell 3 cycles after the second edge kept from the RTL, with the count difference at 1 after the first edge and at 2 on the edge of the loss. With the count term removed from the loss rule in a scratch copy of the RTL, the case failed with locked still high 8 cycles after the second edge.

forced_codes_range_lock came with the range rule for forced codes. On commit 2e6ee05 with the rule and the case added, `make logic-bench` printed failures = 0, cases = 15 and unknown_outputs = 0 on model/params_tt.toml as renewed in commit 79c30ab. Band 11 locked at 511.8 MHz with vctrl at 1.381 V and range_hi asserted, band 4 at 510.8 MHz with vctrl at 0.446 V and range_lo asserted, and in both locked fell one cycle after it rose. On the RTL without the rule the case failed on band 11, with locked still high 8 cycles after lock. `make logic-rows` on the same tree gave every row and log line of the RTL without the rule, since no trim that a relock row tries at tt leaves the range window.

On the plant renewed for the split oscillator (commit 083c64a) the case failed in CI. At N = 16 no band locks 0.1 V past range_hi, because the V-to-I's clamp now begins about 0.05 V above range_hi. On that plant the ring's gain on band 8 fell from 429 MHz/V at mid-rail to 270 MHz/V at range_hi and 43 MHz/V at 1.307 V. The case now takes the band and N nearest to the 0.1 V margin over every N, and runs range_lo first. It stays in the bench as a listed miss (tests/logic/misses.toml), which the bench prints with its reason and leaves out of failures, and a listed case that passes counts as a failure.

With `make logic-bench` on model/params_tt.toml as renewed from the tt development run of the blocks bench on the stacked fast diode and the 55 pF C1, band 0 at N = 28 locked at 892.7 MHz with vctrl at 0.499 V and range_lo asserted and passed every check. Band 6 at N = 22, at 1.344 V on the curve where the gain is 28 MHz/V against 511 MHz/V at mid-rail, did not lock within 20 us: vctrl swung past the clamp and back, and the acquire limit ended it in fail. The bench printed failures = 0, listed_misses = 1, cases = 15 and unknown_outputs = 0, and with the tracking fault on a copy it printed failures = 2. Note that the model's filter has no rail, so vctrl can swing above vdd in the model, which the circuit cannot.

Two more paths were run once in scratch cases at tt on the same tree as the range rule and not kept:

- with track_en set as well, forced band 11 stayed locked while tracking stepped the trim from 64 to 127 in about 130 us and brought vctrl from 1.381 to 1.001 V, with trim_end set at 127 and no loss;
- the relock rows at N = 16 (both thresholds) and N = 31 (upper threshold), with the tracking window of rows.py widened to 0.35 and 0.65 vdd, tried trims past a range threshold, went through fail and the new enable, and completed.

Three paths that no case of the bench takes were run once in scratch cases at tt on commit 4ce0858 and not kept:

- with the pump currents of a copy of model/params_tt.toml set to 1 pA, so that the loop cannot pull in, a cold start searched twice, timed out twice and ended in fail with cal_fail 39.9 us after enable, and locked never rose;
- DIV written from 16 to 31 in standby gave a search on the exit and a lock on band 2;
- with force_codes set and the trim driven to 127 by drift, the loss at the trim end went to fail with cal_fail and trim 127 kept, without a search.

The blocks bench runs model_rows on its own corner's parameters. We ran model_rows on the RTL of commit 4ce0858 with `make logic-rows` and, for the other files, the same call with the path changed. The filter variants are copies of model/params_tt.toml with only [filter] r changed. The ss and ff files are the params.toml of `signoff sim signoff/assure_lock.toml blocks --corner ss` and `--corner ff` runs made on the working tree while the logic was repaired (HEAD near 4ce0858, with uncommitted pump changes of another block), so they serve the logic here and are not the corners' sign-off figures. Their SHA-1 sums start bc5652c3 (ss, R = 23.3 kOhm) and 014010c6 (ff, R = 16.3 kOhm).

| Model row (model, RTL of 4ce0858) | tt | tt, R 17 kOhm | tt, R 19.5 kOhm | ss | ff |
|---|---|---|---|---|---|
| cold_start_n16_us, cold_start_n31_us | 14.56, 13.78 | 14.59, 13.91 | 14.56, 13.78 | 13.78, 15.19 | 14.56, 14.31 |
| relock_n16_low_us, relock_n16_high_us | 2.63, 1.44 | 2.56, 1.50 | 2.63, 1.44 | 2.75, 1.47 | 2.44, 1.53 |
| relock_n31_low_us, relock_n31_high_us | 2.69, 1.50 | 2.59, 1.69 | 2.69, 1.50 | 2.84, 1.50 | 2.47, 1.78 |
| ramp losses, N = 16 cold and hot, N = 31 cold and hot | 0, 0, 0, 0 | 0, 0, 0, 0 | 0, 0, 0, 0 | 0, 0, 0, 0 | 0, 0, 0, 0 |
| longest acquisition, any row (cycles) | 71 | 68 | 71 | 78 | 64 |
| longest run of phase_ok low in lock, any row (cycles) | 0 | 0 | 0 | 0 | 0 |

Every row meets the specification's limits (cold start at most 30 us, relock at most 3 us, no loss on the ramps). The tt figures equal those of the RTL before the repairs (commit 8d882f7) on the same file, so the new rules did not act in any row, and the ss and ff rows equal those that the blocks runs printed. model/params_tt.toml holds R = 19.52 kOhm, which the 19.5 kOhm copy matches to the printed digits. The slowest acquisition, 78 cycles at ss, leaves the 256-cycle bound 3.3 times above it.

We also ran the bench's 13 cases once on the ss and ff files, outside the bench. At ff all 13 passed. At ss 12 passed and reference_edge_slip failed its bound of 8 cycles on the extra edge, with locked falling after 9. There the plant's detector did not report the whole period of phase error that it reports at tt. The phase error stayed between 0.1 and 1.9 ns, the frequency moved by at most 3.2 %, and phase_ok rose for one cycle among the lows, which restarted the count. We have not traced why the ss detector takes the extra edge differently. The loss was flagged, later and at a far smaller error than on the missing edge (8 cycles and 14.8 % at ss).

The README gives the three corners from the sign-off run. Relock is about 1 us of fixed sequence (13 settle cycles, one arm cycle, 16 qualifying cycles and two or three synchroniser cycles) plus the loop's own settling from mid-rail. It meets the specification's 3 us and misses the 1.5 us stretch row. Before the pump ran at its top code in acquire, relock from the lower threshold took 2.88 us at tt and 3.22 us at ss.

On the plants that `make model-params` wrote on a3c167a, with the V-to-I's second input, `make logic-bench` printed failures = 0, listed_misses = 8, cases = 45 and unknown_outputs = 0. trim_end, trim_end_search and forced_codes_range_lock, which failed on the plants of f515879, pass on the new tt plant and are no longer listed. On the old plant they failed where the ring's gain fell near range_hi, which the second input raises; the passing runs were not traced further. Listed and still failing:

- reference_edge_slip. locked falls 9 cycles after the extra edge, one more than the case allows, and 8 after the missing edge. Not traced.
- count_difference_loss, and the six ss restart cases at N = 31, where tracking reaches trim 111 and 127 only once the ring has slowed to 0.8563 and 0.8277 of its frequency, and the search after the restart ends in cal_fail on band 0.

model_rows takes about 45 s of CPU a file, most of it the plant's stepping in the four 2 ms ramps.

Yosys (read_slang, generic synth) maps the design to 1162 cells, 176 of them flops (make rtl-synth on commit 2e6ee05 with the range rule for forced codes), against 1172 and 176 without that rule and 1081 and 163 before the repairs. Verilator lint with -Wall is clean. On sky130hd the stock OpenROAD flow places 1151 standard cells (176 flops, 11790 um2) and meets setup and hold at slow and fast (flow bench at commit 35d0d79, see the logic flow notes).
