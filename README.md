# assure-lock

assure-lock is a clock generator IP for a SoC on SKY130. It is an integer-N charge-pump PLL that multiplies a 32 MHz reference by N = 16 to 31 and delivers 512 to 992 MHz into 100 fF, from one 1.8 V supply (1.71 to 1.89 V) over -40 to 125 C. A three-stage current-starved ring is tuned coarsely by a 4-bit MIM bank on each stage and finely by the control voltage through a degenerated V-to-I converter with a 7-bit offset trim. One temperature-flat reference current, vdd/3 across a res_high_po resistor, feeds the V-to-I offset, the trim and the pump. Logic in the reference domain brings the blocks up, picks the band, declares lock, tracks temperature drift with the trim and holds its codes through standby.

```
            +-----+ up  +----+ icp  +--------+ vctrl +-----+ istarve +-----------------+
  ref ----->| PFD |---->| CP |----->| filter |------>| V2I |-------->| ring + MIM bank |--+--> out_buffer --> clk_out
            |     | dn  |    |      | R C1 C2|   |   |+trim|         | 3 stages, 4 bit |  |
            +-----+---->+----+      +--------+   |   +-----+         +-----------------+  |
               ^                        ^        +--> window comparators (tracking, range) |
               | fdiv                   | preset to mid-rail (control_ref)                 |
               +------------ divider: four TSPC 2/3 cells, N = 16 + n_code <--------------+
  bias: beta multiplier with start-up, servo to vdd/3 across res_high_po
  logic (ref domain, rtl/): sequencer, band search, lock and loss of lock, drift tracking, standby, watchdog, registers
```

## Constant bandwidth over N

The bank scales the load capacitance, so every band spans the same share of its own frequency over the control window and the oscillator gain is proportional to frequency, Kvco = kv f. At lock f = N Fref, so Kvco / N = kv Fref and the loop gain does not depend on N. One pump current serves every N.

The table gives Kvco / N at mid-rail and trim 64 for every N, each at the band that the band search picks for it, from the ring sweep of the blocks bench at tt in the same `.ci/run` sign-off run as the Results below (schematic, V-to-I and ring on the bias cell). Over N = 16 to 31 it spreads by 13.5 % of its mean (21.7 % at ss and 9.1 % at ff, same run).

| N | 16 | 17 | 18 | 19 | 20 | 21 | 22 | 23 | 24 | 25 | 26 | 27 | 28 | 29 | 30 | 31 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| Kvco / N (MHz/V) | 19.53 | 20.14 | 19.02 | 19.92 | 18.92 | 20.11 | 19.19 | 20.70 | 19.84 | 19.05 | 18.31 | 20.09 | 19.37 | 18.70 | 18.08 | 20.04 |

The saw-tooth comes from the band steps: within one band N moves along the band's own curve, where kv falls slightly towards the top of the window.

The trim adds offset current and so lowers kv = (dI/dV)/I as its code rises. The bandwidth and peaking rows are therefore taken at the codes that the logic reaches, not at trim 64 (doc/model.md). In the same run tracking reached codes 45 to 94 at tt, 31 to 107 at ss and 61 to 73 at ff over N, calibration temperature and operating temperature, and the rows still hold with margin. No lever (band placement, filter zero, trim range) had to be moved for it.

## Results

Every figure below comes from the schematics (no block is drawn yet), from the `signoff run` that `.ci/run` made on a clean clone of commit e049af1 with an empty HOME (its values.csv and the benches' logs), unless the row names another run. After that run only the README and notes changed. That run ended SIGNOFF OPEN (144 tests passed, spec 25 of 29 items in 1735 s, faults 2 of 2 caught in 4 s) after 1744 s (29 minutes) of wall time on 8 cores, inside the plan's 45-minute budget and near its 30-minute aim. Every figure that the run on 5be016b also printed came out the same; that run had taken 5237 s, before the benches shared one pool of cores (doc/design_review.rst, RV7).

| Row | Limit | tt | ss | ff | Bench, run and source |
|---|---|---|---|---|---|
| range_low, lowest frequency of band 15 at vdd/3, worst of -40, 27, 125 C (MHz) | at most 512 | 245.2 | 180.5 | 335.6 | blocks, ring sweep, schematic |
| range_high, highest frequency of band 0 at 2vdd/3, worst of -40, 27, 125 C (MHz) | at least 992 | 1376 | 1167 | 1642 | blocks, ring sweep, schematic |
| band_overlap (% of the narrower span) | at least 10 | 36.6 | 11.2 | 60.2 | blocks, ring sweep, schematic |
| trim_step (% of f) | at most 1 | 0.72 | 0.65 | 0.77 | blocks, ring sweep, schematic |
| trim_step_mismatch, mean + 3 sigma of the largest carry step (% of current) | at most 1 | 0.82 (mean 0.64, 12 samples, no step backwards) | | | trim deck, 12 fixed-seed samples at tt, schematic |
| divider_count, miscounted N | 0 | 0 at 2488 MHz | 0 at 1945 MHz | 0 at 3071 MHz | blocks, divider at 1.2 x the clamped ring maximum, schematic |
| bandwidth_min, bandwidth_max (MHz) | 0.8 to 2.2 | 1.25 to 1.84 | 1.03 to 1.61 | 1.48 to 1.97 | blocks, model at the codes reached |
| peaking (dB) | at most 2.5 | 1.86 | 1.71 | 2.08 | blocks, model at the codes reached |
| cold_start, enable to locked, slower of N = 16 and 31 (us) | at most 30 | 14.9 | 15.4 | 14.3 | blocks, RTL around the plant of the corner (model) |
| relock, 10 ms standby from each tracking threshold, slowest (us) | at most 3 | 2.50 | 2.75 | 2.31 | blocks, RTL around the plant (model) |
| temperature_ramp, losses of lock in four ramps | 0 | 0 | 0 | 0 | blocks, RTL around the plant (model) |
| reference_spur (dBc) | at most -32 at ss | -106.6 | -97.7 | -97.2 | blocks, locked detector and pump bench with Kvco, schematic |
| static_phase_error_mismatch, mean -3 sigma to mean +3 sigma (ps) | within +-120 | -25.7 to 29.7 | | | pump deck, 12 fixed-seed samples at tt, schematic |
| static_phase_error (ps) | at most 120 | 11.7 | 23.0 | 7.0 | loop, settling run, schematic; the whole transistor loop gave 19.1 at tt (make loop-transistors on 5f33af1, schematic) |
| model_agreement, larger of the settling run and the ten cycles (% of the step) | at most 20 | 7.5 (settling 4.4) | 5.6 (ten cycles 4.3) | 7.1 (settling 4.5) | loop, both runs against the model, the ten cycles with the ring's free phase as the model's disturbance, schematic; the whole transistor loop gave 17.8 at tt against a model from one start frequency (make loop-transistors on 5f33af1) |
| lock_typical, lock | 1 | 1 | 1 | 1 | loop, both runs, schematic; the whole transistor loop locked at tt (make loop-transistors on 5f33af1) |
| power at 992 MHz (mW) | at most 28 at tt | 2.71 | 2.28 | 3.43 | loop, ten transistor cycles, schematic |
| logic_bench, logic_cases, logic_reset | 0, at least 6, 0 | 0, 7, 0 | | | logic, cocotb and Icarus on the RTL around model/params_tt.toml |
| relock_fast, stretch (us) | at most 1.5 | 2.50 | 2.75 | 2.31 | blocks, model, printed only |
| typical_filter_bandwidth_min, _max, typical_filter_peaking (the project's own rows) | 0.8 to 2.2 MHz, at most 2.5 dB | 1.25 to 1.84, 1.86 | | | dynamics, filter schematic at tt with the committed typical plant (model) |

The block rows gave the same figures as the previous sign-off run on commit 2ebc100. model_agreement is met since the ten cycles' model is driven by the ring's own phase from a run with the pump held off (doc/attempts/model_agreement.md). Power is judged at tt only; the ss and ff figures are printed by the loop bench.

The band overlap at ss is 11.2 %, against 22.5 % before the V-to-I's repairs of this round, which leaves little margin over the specification's 10 %.

Block figures that no row holds, from the same run:

| Figure | tt | ss | ff |
|---|---|---|---|
| band 0 and band 15 at mid-rail, own temperature (MHz) | 1306, 293 | 1039, 217 | 1606, 408 |
| ring drift at fixed codes over -40 to 125 C (+- %) | 8.0 | 6.0 | 7.5 |
| kv at mid-rail over the bands (/V) | 0.54 to 0.63 | 0.46 to 0.58 | 0.63 to 0.68 |
| clamped ring maximum (MHz) | 2073 | 1621 | 2559 |
| pump current, default code, bias cell (uA) | 20.05 | 16.31 | 24.58 |
| pump kick on enable, charge into the loaded filter (fC) | -0.002 | -0.001 | 0.002 |
| loop R (kOhm), C1 (pF), C2 with its loads (pF) | 17.0, 37.9, 2.77 | 20.3, 42.6, 3.01 | 14.2, 33.5, 2.54 |
| bandwidth and peaking at trim 64, own temperature (MHz, dB) | 1.42 to 1.69, 1.72 | 1.11 to 1.46, 1.63 | 1.71 to 1.90, 1.90 |
| cold start at N = 16 and N = 31 (us) | 14.1, 14.9 | 14.6, 15.4 | 14.3, 14.3 |
| relock from the lower and upper threshold, N = 31 (us) | 2.47, 1.41 | 2.75, 1.50 | 2.31, 1.59 |
| model fit: ring power law, trim points (largest error, %) | 0.58, 3.35 | 0.41, 2.97 | 0.64, 2.37 |
| detector reset pulse (ps) | 247 | 316 | 193 |
| pump leakage at 125 C (nA) | 0.010 | 0.010 | 0.010 |

The model fit compares the plant with the ring sweep's own trim runs at codes 0, 1, 63, 64, 126 and 127. Its largest error sits at code 0 and the lower tracking threshold, where the power law is extrapolated below the currents of the trim-64 sweep.

## The loop on transistors

The whole transistor loop (N = 31, 3 us, trap with a 20 ps step) took 2791 s of CPU at tt in its latest run (3358 s and 5200 s in the two before), over the 30 minutes that the specification allows for a corner. The `loop` bench therefore takes the two-run form at every corner:

- The settling run keeps every block on transistors but the ring and the divider. The ring is a current-controlled stand-in that loads the V-to-I with the ring's own 54 + 54 starve devices and runs at the frequency that the corner's ring sweep gives for the sensed current, and the divider is a counter. The pump is off for 100 ns, the ring frequency is taken from the fdiv edges, and the pump then starts with the reference 1 ns late. It runs 3 us with a 250 ps step. Lock and the static phase error come from this run.
- Ten reference cycles run with every block on transistors, started on N x 32 MHz with the reference 200 ps late, and the same window runs once more with the pump held off, which gives the ring's own phase. Every reference edge must have its fdiv edge, every fdiv period 31 ring cycles, and vctrl must move with the sign of the mean error. Power comes from this run.
- Both runs are compared with the model cycle by cycle, the ten cycles with the ring's own phase as the model's disturbance, and model_agreement is the larger of the two differences. The model's Kvco is taken from one 1 ns pump pulse into the filter on the transistor V-to-I and ring (benches/kvco.py), which reads about 9 % above the DC sweep at tt. doc/loop.md explains the difference.

In the sign-off run on e049af1 (as on 5be016b) the ring started at 992.0 and 991.9 MHz (tt, ss) for the ten cycles, every reference edge had its fdiv edge, every fdiv period held 31 ring cycles, and vctrl moved -1.77 and -3.13 mV for a mean error of -165 and -274 ps. The model's Kvco from the pump pulse was 686 and 531 MHz/V on the band that the loop uses (band 1 at tt).

The whole transistor loop is the make target `make loop-transistors CORNER=tt`. It was run again at tt on commit 5f33af1, on the schematics with every block on transistors (band 1, trim 64, 3 us, reference 1 ns late): it locked, with a static phase error of 19.1 ps (mean of the last 16 cycles), 2.71 mW over the last 0.5 us, and an agreement of 17.8 % with the model (pump-pulse Kvco 686 MHz/V, model started from the run's own start frequency of 990.6 MHz and first error of -1014 ps, without the ring's free phase). The 3 us run took 2495 s of CPU and the whole target 2791 s, beside a `signoff run` for its first 25 minutes. It has not been run at ss or ff. The first run, before the pump's enable kick was removed (RV4), had locked with 8.3 ps, 2.63 mW and 18.4 % (doc/loop.md).

![Ring tuning at tt](doc/plots/tuning_tt.png)

![Lock after the step at tt](doc/plots/lock_tt.png)

The plots are drawn by `make plots` (tools/plots.py), here from the folders of the `.ci/run` sign-off run on commit 2ebc100, before the ten cycles' second run was added. The first detector pulse after the pump starts at 0.12 us moves vctrl down by about 7 mV, which is the 1 ns step's own charge. No kick on enable precedes it any more.

## Logic

The logic is synthesisable SystemVerilog in rtl/ (doc/logic.md), clocked by the reference, with an fdiv domain for the cycle counter and the reference watchdog. Yosys maps it to 1081 generic cells, 163 of them flops (make rtl-synth). It has not been through the kit's flow yet.

| Addr | Register | Fields |
|---|---|---|
| 0 | CTRL | enable, standby, calibrate (self-clearing), track_en, force_codes |
| 1 | DIV | n_code[3:0], N = 16 + n_code |
| 2 | PUMP | icp[1:0], the pump code in lock |
| 3 | BAND | band[3:0], written when force_codes is set |
| 4 | TRIM | trim[6:0], written when force_codes is set |
| 5 | STATUS | locked, lock_lost (write 1 to clear), cal_fail, trim_end, ref_lost, state[2:0] |

While the loop acquires, the pump runs at its top code, and it returns to the PUMP code when lock is declared. Without that, relock at ss took 3.22 us in the model (doc/failures/relock_slow_corner.md).

The `logic` bench runs seven cocotb cases in Icarus around the plant with the committed parameter set model/params_tt.toml (`make model-params` writes it from a tt run of the blocks bench): cold start at N = 16 and N = 31, a band search that cannot succeed, the trim driven to its end, loss and return of the reference, standby entry and exit with the codes held, and register write and read-back. An Icarus reset test counts unknown outputs after reset.

## Faults

| Fault | Slip | Caught by |
|---|---|---|
| tests/faults/filter_resistor_half.patch | a label at the second filter resistor segment reads vc1, so R is half its value | typical_filter_peaking (dynamics bench) |
| tests/faults/logic_tracking_direction.patch | drift tracking steps the trim up on track_lo | logic_bench (the trim_end case) |

The `dynamics` bench measures the filter's R, C1 and C2 (with what the blocks on vctrl add) on the schematic at tt and closes the loop around the committed typical plant (model/params_tt.toml), at the band and trim code that the search and tracking reach for every N at -40, 27 and 125 C, as the blocks bench does with its own plant at every corner. It prints the same bandwidth and peaking at tt (1.25 to 1.84 MHz, 1.86 dB, `signoff sim ... dynamics` on the schematic) in about 3 s, so the filter fault is judged there rather than by a blocks run at every corner (25 to 30 CPU-minutes each at tt on this machine); with the fault planted it printed 4.32 dB. Its three rows (typical_filter_bandwidth_min, typical_filter_bandwidth_max, typical_filter_peaking) are the project's own and hold the specification's limits.

## Set-up and use

Two commands do all the set-up on a fresh machine with the SKY130 PDK, ngspice, xschem, Icarus and `signoff` installed:

```
make signoff     # builds the netlists and runs the sign-off, the main job
make test        # installs the Python requirements (cocotb among them) and runs the tests
```

`signoff` is a tool the project needs and does not contain (read `signoff help`). Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in signoff/pending, which CI prints. CI (`.ci/run`) installs what it uses, builds the netlists from the schematics, runs `make test` and then `signoff run` on every configuration in signoff/.

While designing, one bench runs at one corner with `signoff sim signoff/assure_lock.toml BENCH --corner tt`, and one block deck with `python3 -m benches.dev benches/decks/DECK.spice --corner tt` after `make dev`. `make model-params` renews the logic bench's parameter set, `make rtl-lint` and `make rtl-synth` check the RTL, and `make loop-transistors CORNER=tt` runs the whole transistor loop.

## Layout of the repository

| Path | Contents |
|---|---|
| cells/ | leaf cells as xschem schematics, the divider and the top level as SPICE |
| rtl/ | the logic, one module a file |
| benches/ | the sign-off benches, block decks and behavioural stand-ins |
| assure_lock/ | measurements, deck runner, the sampled loop model and the plant |
| model/ | the plant's committed parameter set for the logic bench |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | cell notes, logic, model and loop notes, design review, failures |
| tests/ | pytest cases with known answers, the cocotb benches (tests/logic) and the fault patches |
