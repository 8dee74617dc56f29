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

Setting CTRL.enable takes the logic from off to bias, and bias_pd falls on that edge. The bias settles in about 1 us, and we wait 48 cycles (1.5 us) with settle and preset_mid already high and the ring still powered down. In settle the ring runs, the divider is held, and settle and preset_mid stay high for 13 more cycles (406 ns). The V-to-I offset and trim filters are therefore charged well before the first count, and vctrl sits at mid-rail. The band search follows, unless force_codes was set at enable, in which case the logic goes straight to arm with the written band and trim.

## Band search

The search sets the trim to 64 (unless force_codes is set) and runs a 4-step binary search with vctrl preset to mid-rail and the pump off. Band 0 is the fastest band and band 15 the slowest. Each step sets a band, waits 4 cycles for the synchroniser, and counts fdiv edges over 64 reference cycles. The target is 64 edges. A count at or above the target keeps the trial bit, since a slower band can still reach it. Trials run 8, then r+4, r+2, r+1.

After the fourth count the logic holds the counts of two adjacent bands, or makes one more count to get them:

- if the last trial was kept, the final count is on the next slower band (band 14 when the last trial was 15);
- otherwise the final count is on the band just below the last trial, which was already counted.

The band whose count is nearer 64 wins (the earlier count on a tie). The band step is the difference of the two counts. If the winner misses 64 by more than half that step, cal_fail is set and the logic stays in fail at that band with the pump off, the detector held and vctrl preset. A ring that does not run gives two equal counts and always fails. The search takes 5 x 69 cycles, about 10.8 us, and a cold start reaches lock in about 15 us with the plant parameters we ran (see Results).

A new search runs on CTRL.calibrate (self-clearing) from any state but off, bias and standby. It goes through settle first.

## Lock

In acquire the logic keeps, from cycle to cycle, the difference between reference cycles and fdiv edges since the last restart. Lock is declared after 16 consecutive cycles with phase_ok high and that difference within one edge. One edge of slack is needed because, in lock, fdiv edges land within picoseconds of the reference edge and the synchroniser can place an edge in either cycle.

From lock on, the running difference is kept, and a change of 2 is a loss of lock. A range comparator asserted with the trim at its end in that direction (range_hi with trim 127, range_lo with trim 0) is also a loss of lock, as is a reference loss seen in lock. A loss sets the sticky STATUS.lock_lost, clears locked and returns to acquire with the loop closed. No band search follows.

While the logic is in acquire the pump runs at its top code (icp = 3, about 40 uA) whatever PUMP holds, and it returns to the register's code on the edge that declares lock. The phase error is then inside the detector's window, so the change of current moves vctrl by little. Acquisition after a standby exit starts from vctrl at mid-rail while the lock point may sit at a tracking threshold, about 4 % off in frequency. At the default code the loop took 3.22 us from the exit to locked at ss (logic around the plant of a development blocks run at ss, schematic parameters), above the 3 us of the relock row. With the top code in acquire the same run gives 2.72 us. The bandwidth and peaking rows hold the locked loop at the register's code.

## Drift tracking

With CTRL.track_en set and the logic in lock, an asserted track_hi steps the trim up by one LSB and track_lo steps it down by one, each followed by a wait of 64 cycles. A trim code up raises the ring frequency, so vctrl moves back toward mid-rail. The trim saturates at 0 and 127, and trim_end is set when a step lands on an end or is asked for past it. trim_end is cleared by a step away from the end, a forced trim write or a new search. Tracking is idle outside lock, so it waits for lock to be declared again after any loss.

## Standby

CTRL.standby is taken from arm, acquire or lock. It powers down the ring, divider and buffer (pd = 1), tri-states the pump and holds the detector clear. The bias stays on, and band and trim are kept. Clearing standby goes through settle, so vctrl is preset to mid-rail and settle is high for 406 ns while the V-to-I mirror filter, which discharges while pd is 1, recharges. The logic then arms and releases the loop on one edge. There is no band search on exit. Standby is not taken in fail or during start-up, and it is taken once start-up reaches arm.

## Reference watchdog

The reference domain keeps a 4-bit Gray count of reference cycles. The fdiv domain synchronises it and counts fdiv edges with no change. After four silent edges ref_lost is set in the fdiv domain. With the synchroniser, that is the seventh or eighth fdiv edge after the last reference edge. The flag clears the reference-domain loss synchroniser asynchronously, so cp_en, pfd_en and locked fall at once, without a reference edge. The codes freeze because their clock has stopped.

When the reference returns, the fdiv domain sees the count move and clears the flag, and the reference domain sees ref_lost for at least two cycles. From arm, acquire or lock the logic goes to settle and relocks without a search. The divider keeps running in settle while ref_lost is still set, because the watchdog needs fdiv edges to see the reference return. A loss during a search restarts the search. The watchdog cannot see a loss while fdiv is stopped (standby, off, or the divider held).

## Registers

| Addr | Register | Bits | Reset |
|---|---|---|---|
| 0 | CTRL | [0] enable, [1] standby, [2] calibrate (self-clearing, reads 0), [3] track_en, [4] force_codes | 0 |
| 1 | DIV | [3:0] n_code, N = 16 + n_code | 0 |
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

The logic bench (`python3 -m benches.logic`, no corners) builds and runs two tests in its run folder with model/params_tt.toml, and prints failures, cases and unknown_outputs.

- The Icarus reset test runs both clocks, holds every input at a defined level, and counts X or Z bits on every output, reg_rdata at every address included, for 8 cycles in reset and 128 after it. With the reset value of icp removed from a scratch copy of the RTL it counted 306 unknown bits.
- The cocotb bench closes the loops around the plant. The harness makes the reference edge, the fdiv pulses at the plant's edge times, and the comparator and phase_ok levels 500 ps before the next edge. Python samples the outputs 1 ps after each reference edge, advances the plant one reference period, and writes the next period's stimulus. Every case also checks that pfd_en is never high with the pump off and that the pump is released on the same edge as the divider and the detector.

| Case | What it shows |
|---|---|
| registers | write and read-back of every register, codes ignored without force_codes, calibrate self-clearing and ignored when disabled |
| cold_start_n16, cold_start_n31 | bias first, settle and preset held at least 1.4 us from bias_pd falling with no fdiv edge, lock, the band the plant calls nearest (within one count of error), lock held for 2 us |
| search_fails | plant.scale_frequency = 0.5 at N = 31: cal_fail, band at the best band, pump and detector off |
| trim_end | plant.scale_frequency falling 0.2 % a microsecond with tracking on: the trim never steps down, reaches 127, trim_end, then a loss of lock with range_hi |
| reference_loss | ref stopped in lock: ref_lost within 8 fdiv edges, pump, detector and locked off, codes frozen for 3 us; relock after return without a search, lock_lost set and cleared by a write of 1 |
| standby | codes held, bias on, pump and detector off; on exit settle and preset for at least 400 ns, relock without a search |

model_rows (benches/logic.py) runs rows.py around one corner's parameter file, in its own work folder:

- cold start from enable with the bias at 0 V, at N = 16 and 31;
- relock after 10 ms of standby (one plant step while the RTL idles), from lock with a forced trim that holds vctrl 10 mV inside each tracking threshold, at N = 16 and 31;
- lock losses while the temperature ramps from -40 C to 125 C in 1 ms and back, and from 125 C to -40 C and back, calibrated at the start temperature, at N = 16 and 31, tracking on.

A case that fails, for example one that never locks, makes model_rows raise rather than return a figure.

The fault tests/faults/logic_tracking_direction.patch steps the trim up on track_lo instead of track_hi. The trim_end case fails on it.

## Results

We ran the logic bench through `signoff sim signoff/assure_lock.toml logic --corner tt` on model/params_tt.toml as `make model-params` wrote it from the tt blocks run of the final cells (schematic parameters), in Icarus 13 with cocotb 2.1.

| Logic bench case | Result | Figure |
|---|---|---|
| registers | pass | |
| cold_start_n16 | pass | lock 14.03 us after enable, band 7 |
| cold_start_n31 | pass | lock 14.87 us after enable, band 1 |
| search_fails | pass | cal_fail at band 0 |
| trim_end | pass | trim 127 and trim_end, lock lost with range_hi at vctrl 1.208 V, plant.scale_frequency 0.710 |
| reference_loss | pass | ref_lost 7 fdiv cycles after the last reference edge, relock without a search |
| standby | pass | relock 2.56 us after the exit was written |

The bench printed failures = 0, cases = 7 and unknown_outputs = 0 and took about 5 s of CPU, builds included. With the tracking fault applied to a copy, it printed failures = 1 (trim_end: the trim stepped down on a falling frequency).

The model rows come from the blocks bench, which runs model_rows on its own corner's parameters. The tt run that wrote model/params_tt.toml gave:

| Model row (blocks, tt, plant of that run) | Figure |
|---|---|
| cold_start_n16_us, cold_start_n31_us | 14.06, 14.91 |
| relock_n16_low_us, relock_n16_high_us | 2.50, 1.44 |
| relock_n31_low_us, relock_n31_high_us | 2.47, 1.41 |
| ramp_n16_cold_losses, ramp_n16_hot_losses, ramp_n31_cold_losses, ramp_n31_hot_losses | 0, 0, 0, 0 |

The README gives the three corners from the sign-off run. Relock is about 1 us of fixed sequence (13 settle cycles, one arm cycle, 16 qualifying cycles and two or three synchroniser cycles) plus the loop's own settling from mid-rail. It meets the specification's 3 us and misses the 1.5 us stretch row. Before the pump ran at its top code in acquire, relock from the lower threshold took 2.88 us at tt and 3.22 us at ss.

model_rows takes about two minutes of CPU, most of it the plant's stepping in the four 2 ms ramps.

Yosys (read_slang, generic synth) maps the design to 1081 cells, 163 of them flops (make rtl-synth). Verilator lint with -Wall is clean. The logic has not been through the kit's flow here.
