# assure-lock

assure-lock is a clock generator IP for a SoC on SKY130. It is an integer-N charge-pump PLL that multiplies a 32 MHz reference by N = 16 to 31 and delivers 512 to 992 MHz into 100 fF, from one 1.8 V supply (1.71 to 1.89 V) over -40 to 125 C. A three-stage current-starved ring, drawn in Magic and simulated from its extracted layout, is tuned coarsely by a 4-bit MIM bank on each stage and finely by the control voltage through a degenerated V-to-I converter with a 7-bit offset trim. One temperature-flat reference current, vdd/3 across a res_high_po resistor, feeds the V-to-I offset, the trim and the pump. Logic in the reference domain brings the blocks up, picks the band, declares lock, tracks temperature drift with the trim and holds its codes through standby.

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

The table gives Kvco / N at mid-rail and trim 64 for every N, each at the band that the band search picks for it, from the ring sweep of the blocks bench at tt in the same `.ci/run` sign-off run as the Results below (extracted ring, V-to-I and bias cell on their schematics). Over N = 16 to 31 it spreads by 14.6 % of its mean (22.2 % at ss and 8.1 % at ff, same run).

| N | 16 | 17 | 18 | 19 | 20 | 21 | 22 | 23 | 24 | 25 | 26 | 27 | 28 | 29 | 30 | 31 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| Kvco / N (MHz/V) | 17.78 | 18.11 | 17.10 | 17.46 | 16.59 | 17.26 | 16.47 | 17.16 | 16.45 | 17.61 | 16.93 | 16.31 | 17.30 | 16.71 | 16.15 | 15.63 |

The saw-tooth comes from the band steps: within one band N moves along the band's own curve, where kv falls slightly towards the top of the window. Over N the drawn ring's Kvco / N averages 16.9 MHz/V, 13 % below the 19.4 MHz/V of the schematic ring in the previous sign-off run, so the loop filter's R was raised from 17 to 19.5 kOhm to centre the bandwidth again. The pump code and the band placement stay.

The trim adds offset current and so lowers kv = (dI/dV)/I as its code rises. The bandwidth and peaking rows are therefore taken at the codes that the logic reaches, not at trim 64 (doc/model.md). In the same run tracking reached codes 59 to 70 at tt, 40 to 90 at ss and 64 to 66 at ff over N, calibration temperature and operating temperature.

## Results

Every figure below comes from the `signoff run` that `.ci/run` made on a clean clone of commit f6dd44b with an empty HOME (report.json and the benches' logs), unless the row names another run. In that run every bench of the loop simulated the ring from its extracted layout (signoff/ring.toml, capacitance only) and every other block from its schematic. After that run only the README, the notes and the pending list changed. The run ended SIGNOFF OPEN for assure_lock (199 tests passed, spec 29 of 30 items in 2511 s, faults 3 of 3 caught in 150 s) and SIGNOFF PASS for the ring, after 2723 s (45 minutes) of wall time on 8 cores. A run of the corner crossings shared the machine at low priority for the whole run, so that figure is longer than CI alone would take. The run before it, on 46206bf, took 2393 s, and its divider bench timed out at tt behind the other benches (failure note on the divider bench's time-out).

| Row | Limit | tt | ss | ff | Bench, run and source |
|---|---|---|---|---|---|
| range_low, lowest frequency of band 15 at vdd/3, worst of -40, 27, 125 C (MHz) | at most 512 | 290.7 | 211.7 | 399.8 | blocks, ring sweep, extracted layout |
| range_high, highest frequency of band 0 at 2vdd/3, worst of -40, 27, 125 C (MHz) | at least 992 | 1378 | 1119 | 1693 | blocks, ring sweep, extracted layout |
| ring_range_high, the same on the drawn ring alone (MHz) | at least 992 | 1378 | 1120 | 1693 | ring.toml, oscillator bench, extracted layout |
| band_overlap (% of the narrower span) | at least 10 | 48.4 | 35.2 | 59.6 | blocks, ring sweep, extracted layout |
| trim_step (% of f) | at most 1 | 0.66 | 0.58 | 0.69 | blocks, ring sweep, extracted layout |
| trim_step_mismatch, mean + 3 sigma of the largest carry step (% of current) | at most 1 | 0.82 (12 samples) | | | trim deck, 12 fixed-seed samples at tt, schematic V-to-I |
| divider_count, miscounted N | 0 | 0 at 2235 MHz | 0 at 1698 MHz | 0 at 2824 MHz | blocks, divider schematic at 1.2 x the clamped maximum of the extracted ring |
| divider_count_alone, the same in the divider bench | 0 | 0 at 2235 MHz | 0 at 1698 MHz | 0 at 2824 MHz | divider, extracted ring and divider schematic |
| bandwidth_min, bandwidth_max (MHz) | 0.8 to 2.2 | 1.25 to 1.80 | 1.09 to 1.69 | 1.40 to 1.86 | blocks, model at the codes reached, fitted to the extracted ring |
| peaking (dB) | at most 2.5 | 1.70 | 1.51 | 1.96 | blocks, model at the codes reached, fitted to the extracted ring |
| cold_start, enable to locked, slower of N = 16 and 31 (us) | at most 30 | 14.3 | 14.8 | 14.4 | blocks, RTL around the plant of the corner (model) |
| relock, 10 ms standby from each tracking threshold, slowest (us) | at most 3 | 2.44 | 2.47 | 2.28 | blocks, RTL around the plant (model) |
| temperature_ramp, losses of lock in four ramps | 0 | 0 | 0 | 0 | blocks, RTL around the plant (model) |
| reference_spur (dBc) | at most -32 at ss | -90.6 | -91.4 | -95.9 | blocks, locked detector and pump bench with the extracted ring's Kvco, schematic pump |
| static_phase_error_mismatch, mean -3 sigma to mean +3 sigma (ps) | within +-120 | -36.2 to 36.8 | | | pump deck, 12 fixed-seed samples at tt, schematic |
| static_phase_error (ps) | at most 120 | 15.6 | 23.1 | 8.7 | loop, settling run, ring stand-in fitted to the extracted ring |
| model_agreement, larger of the settling run and the ten cycles (% of the step) | at most 20 | 8.0 (settling 2.9) | 8.4 (settling 7.8) | 7.6 (settling 3.5) | loop, both runs against the model, ten cycles on the extracted ring |
| lock_typical, lock | 1 | 1 | 1 | 1 | loop, both runs, extracted ring in the ten cycles; the whole transistor loop locked at every corner |
| power at 992 MHz (mW) | at most 28 at tt | 3.23 | 2.55 | 3.99 | loop, ten transistor cycles, extracted ring |
| logic_bench, logic_cases, logic_reset | 0, at least 6, 0 | 0, 14, 0 | | | logic, cocotb and Icarus on the RTL around model/params_tt.toml, from `make logic-bench` after count_difference_loss was added (the CI run had 13 cases, none failed) |
| setup_slack, hold_slack (ns), route_violations | at least 0, at least 0, 0 | 2.087, 0.120, 0 | | | flow, stock OpenROAD flow, worst of slow and fast, routed layout with OpenRCX parasitics |
| relock_fast, stretch (us) | at most 1.5 | 2.44 | 2.47 | 2.28 | blocks, model, printed only |
| typical_filter_bandwidth_min, _max, typical_filter_peaking (the project's own rows) | 0.8 to 2.2 MHz, at most 2.5 dB | 1.25 to 1.80, 1.70 | | | dynamics, filter schematic at tt with the committed typical plant (model, fitted to the extracted ring) |

Power is judged at tt only; the ss and ff figures are printed by the loop bench. The ring and V-to-I take 1.95 mW at tt on the band nearest 992 MHz (2.61 mW at ff).

Block figures that no row holds, from the same run:

| Figure | tt | ss | ff |
|---|---|---|---|
| band 0 and band 15 at mid-rail, own temperature (MHz) | 1283, 338 | 1015, 249 | 1616, 470 |
| band 0 at mid-rail, slowest temperature; band 15 at mid-rail, fastest temperature (MHz) | 1240, 344 | 1015, 249 | 1512, 477 |
| ring creep at fixed vctrl from 50 ns to 2 us after the start, band 0 and band 15 (%) | -0.002, 0.000 | -0.001, 0.000 | -0.002, 0.002 |
| ring drift at fixed codes over -40 to 125 C (+- %) | 4.0 | 6.7 | 4.6 |
| kv at mid-rail over the bands (/V) | 0.46 to 0.56 | 0.39 to 0.50 | 0.51 to 0.60 |
| clamped ring maximum (MHz) | 1862 | 1415 | 2353 |
| pump current, default code, bias cell (uA) | 20.05 | 16.30 | 24.57 |
| pump kick on enable, charge into the loaded filter (fC) | -0.0001 | -0.0005 | 0.0014 |
| loop R (kOhm), C1 (pF), C2 with its loads (pF) | 19.5, 37.9, 2.77 | 23.3, 42.6, 3.01 | 16.3, 33.4, 2.54 |
| bandwidth and peaking at trim 64, own temperature (MHz, dB) | 1.38 to 1.70, 1.60 | 1.07 to 1.45, 1.53 | 1.65 to 1.88, 1.76 |
| cold start at N = 16 and N = 31 (us) | 14.3, 13.8 | 13.8, 14.8 | 14.4, 14.1 |
| relock from the lower and upper threshold, N = 31 (us) | 2.44, 1.47 | 2.47, 1.47 | 2.28, 1.56 |
| model fit: ring power law, trim points (largest error, %) | 0.50, 2.99 | 0.43, 2.92 | 0.57, 2.79 |
| detector reset pulse (ps) | 247 | 314 | 193 |
| detector phase window, first edge to sample (ns) | 1.33 | 1.77 | 1.01 |
| detector path skew, charge-based, magnitude (ps) | 2.6 | 1.2 | 0.7 |
| pump up and dn mismatch at the default code over vdd/3 to 2vdd/3 (%) | 0.23 | 0.66 | 0.12 |
| pump leakage at 125 C (nA) | 0.010 | 0.010 | 0.010 |

The model fit compares the plant with the ring sweep's own trim runs at codes 0, 1, 63, 64, 126 and 127. Its largest error sits at code 0 and the lower tracking threshold, where the power law is extrapolated below the currents of the trim-64 sweep.

Band 15 at mid-rail reaches 477 MHz at ff at its fastest temperature, 2.6 % above the plan's budget of 465 MHz but under 512 MHz, so the search for N = 16 finds a band on either side of its target at every temperature. Band 0 at mid-rail stays at 1015 MHz or more at ss, under the plan's 1040 MHz but above 992 MHz.

## The drawn ring

The ring with its bank is the one drawn block. layout/ring.tcl draws it in Magic with the kit's device generators (`make layout`), and signoff/ring.toml signs it off as an analog block: DRC in the kit's KLayout deck and in Magic's full rules, LVS in netgen, extraction with capacitance only, and the row ring_range_high on the extracted ring driven by the schematic V-to-I and bias cell (bench `oscillator`). In the CI run above every check of ring.toml passed, the layout fault among them. The cell is 69.8 x 45.1 um, 3149 um2 (ring.area_um2 of the lvs check). doc/cells/ring.md describes the floorplan.

![Ring layout](doc/plots/ring_layout.png)

The drawn ring runs well below its schematic. Before the drawing, the ring schematic carried estimated wire loads (8 fF a node and 0.6 fF a bank plate unit, from the kit's extraction coefficients), which predicted about 0.77 of the bare schematic's frequency on band 0. The extraction gives about 23 fF a node and 1.4 to 2.1 fF a plate unit to other nets, and 0.57 to 0.62 of the bare schematic on band 0. The ring was therefore sized on its extracted netlist (28 starve units, W 12 and W 10 switches, 2.9 um bank units), and its schematic no longer carries the estimate. The table gives band 0 and band 15 at mid-rail and trim 64 at each corner's own temperature, all from the oscillator bench on the final sizes: `signoff sim signoff/ring.toml oscillator` with and without `--schematic`, and the development form of the same bench (`python3 -m benches.oscillator --ring`) on the schematic with the estimated loads added, each on commit d8e3ea5.

| Corner | Band | Schematic (MHz) | With estimated loads (MHz) | Extracted (MHz) | Estimate / schematic | Extracted / schematic |
|---|---|---|---|---|---|---|
| tt | 0 | 2154 | 1660 | 1284 | 0.771 | 0.596 |
| tt | 15 | 382.4 | 372.6 | 338.4 | 0.974 | 0.885 |
| ss | 0 | 1635 | 1287 | 1016 | 0.787 | 0.621 |
| ss | 15 | 275.4 | 269.3 | 249.0 | 0.978 | 0.904 |
| ff | 0 | 2840 | 2149 | 1616 | 0.757 | 0.569 |
| ff | 15 | 548.6 | 532.5 | 469.3 | 0.971 | 0.855 |

Each switched-off bank group has its bottom plates tied to its node by a minimum pfet on the group's band bit, so the plates never float and the frequency at fixed vctrl holds from the first cycles after a start (creep row above). With floating plates it had crept by 0.33 % over 2 us on band 0 at ss (doc/failures/ring_plate_hold.md).

## The loop on transistors

The whole transistor loop (N = 31, 3 us, trap with a 20 ps step, every block on transistors with the extracted ring) takes 45 to 52 minutes of CPU a corner, over the 30 minutes that the specification allows. The `loop` bench therefore takes the two-run form at every corner:

- The settling run keeps every block on transistors but the ring and the divider. The ring is a current-controlled stand-in that loads the V-to-I with the ring's own 84 + 84 starve devices and runs at the frequency that the corner's sweep of the extracted ring gives for the sensed current, and the divider is a counter. The pump is off for 100 ns, the ring frequency is taken from the fdiv edges, and the pump then starts with the reference 1 ns late. It runs 3 us with a 250 ps step. Lock and the static phase error come from this run.
- Ten reference cycles run with every block on transistors and the extracted ring, started on N x 32 MHz with the reference 200 ps late, and the same window runs once more with the pump held off, which gives the ring's own phase. Every reference edge must have its fdiv edge, every fdiv period 31 ring cycles, and vctrl must move with the sign of the mean error. Power comes from this run.
- Both runs are compared with the model cycle by cycle, the ten cycles with the ring's own phase as the model's disturbance, and model_agreement is the larger of the two differences. The bench also prints the ten cycles' agreement with a model that takes the ring at its measured start frequency instead: 9.3, 8.6 and 7.5 % against 8.0, 8.4 and 7.6 % (tt, ss, ff). The ring's own phase drifted by only -10.6, -1.7 and +6.7 ps over the ten cycles in the sign-off run on 7e23d37; this figure was not read from the later run. The model's Kvco is taken from one 1 ns pump pulse into the filter on the transistor V-to-I and extracted ring (benches/kvco.py): 502, 433 and 599 MHz/V on bands 2, 0 and 4. doc/loop.md explains why it reads above the DC sweep.

In the sign-off run on 7e23d37 the ring started at 992.1, 992.0 and 992.0 MHz for the ten cycles, every reference edge had its fdiv edge, every fdiv period held 31 ring cycles, and vctrl moved -0.77, -1.08 and -0.33 mV for a mean error of -91, -112 and -60 ps.

The whole transistor loop is the make target `make loop-transistors CORNER=tt` (and ss, ff). It was run at all three corners on commit 6cd6a25, whose cells were those of the sign-off run on 7e23d37, with the extracted ring, one core each beside a `signoff sim` of the loop bench:

| Figure (make loop-transistors, extracted ring) | tt | ss | ff |
|---|---|---|---|
| locked (counts and errors under 100 ps over the last 0.5 us) | 1 | 1 | 1 |
| static phase error, mean of the last 16 cycles (ps) | 4.6 | 23.3 | 1.5 |
| agreement with the model started from the run's own start frequency (%) | 2.7 | 3.6 | 3.1 |
| power over the last 0.5 us (mW) | 3.23 | 2.55 | 3.99 |
| start frequency, first phase error | 992.4 MHz, -1000 ps | 990.6 MHz, -999 ps | 991.8 MHz, -998 ps |
| CPU of the 3 us run, of the whole target (s) | 2498, 2871 | 2324, 2676 | 2720, 3143 |

The pump's group cascodes, the detector's narrower dn pull-downs and its wider phase window came after these runs, and the whole loop has not been rerun on them. At ss the whole loop had overshot to +459 ps and agreed with the model only to 43.6 % while the bank plates floated. doc/loop.md has the other figures of these runs.

![Ring tuning at tt](doc/plots/tuning_tt.png)

![Lock after the step at tt](doc/plots/lock_tt.png)

The plots are drawn by `make plots` (tools/plots.py), here from the folders of the `.ci/run` sign-off run on commit 7e23d37: the ring sweep of the extracted ring, and the settling run with its stand-in fitted to that sweep.

## Logic

The logic is synthesisable SystemVerilog in rtl/ (doc/logic.md), clocked by the reference, with an fdiv domain for the cycle counter and the reference watchdog. Yosys maps it to 1172 generic cells, 176 of them flops (make rtl-synth). The kit's stock OpenROAD flow takes it to a routed layout on sky130hd (flow/, doc/flow.md, `make flow`), and the `flow` bench judges the specification's slack and routing rows from the flow's own reports. In the flow bench at commit 35d0d79 (RTL of commit 70940e7) the logic is 1151 standard cells, 176 of them flops, with 11790 um2 of cell area on a 32202 um2 die. Setup slack is 2.087 ns at slow (ss, -40 C, 1.60 V) and 4.482 ns at fast (ff, -40 C, 1.95 V), hold slack 0.162 and 0.120 ns, with a 5 % derate, ref at 31.25 ns and fdiv at 6.75 ns, and the router ends with 0 violations. The flow took 191 s of wall time on two cores.

| Addr | Register | Fields |
|---|---|---|
| 0 | CTRL | enable, standby, calibrate (self-clearing), track_en, force_codes |
| 1 | DIV | n_code[3:0], N = 16 + n_code |
| 2 | PUMP | icp[1:0], the pump code in lock |
| 3 | BAND | band[3:0], written when force_codes is set |
| 4 | TRIM | trim[6:0], written when force_codes is set |
| 5 | STATUS | locked, lock_lost (write 1 to clear), cal_fail, trim_end, ref_lost, state[2:0] |

While the loop acquires, the pump runs at its top code, and it returns to the PUMP code when lock is declared. Without that, relock at ss took 3.22 us in the model (doc/failures/relock_slow_corner.md).

The `logic` bench runs fourteen cocotb cases in Icarus around the plant with the committed parameter set model/params_tt.toml (`make model-params` writes it from a tt run of the blocks bench): cold start at N = 16 and N = 31, a band search that cannot succeed, the trim driven to its end, loss and return of the reference, standby entry and exit with the codes held, and register write and read-back, and six for the mode changes that once left the logic waiting for ever or flagging wrongly: a DIV write in lock, forced codes out of reach, the trim driven to its end by drift with a search after it, cal_fail cleared by a new enable, a calibrate written with the standby exit, and a missing and an extra reference edge in lock. The fourteenth keeps two fdiv edges from the logic in lock, 4 us apart, so that only the running count difference flags the loss. An Icarus reset test counts unknown outputs after reset. Acquire now gives up after 256 reference cycles and searches, and four cycles of phase_ok low in lock are a loss (doc/logic.md).

## Faults

| Fault | Slip | Caught by |
|---|---|---|
| tests/faults/filter_resistor_half.patch | a label at the second filter resistor segment reads vc1, so R is half its value | typical_filter_peaking (dynamics bench) |
| tests/faults/logic_tracking_direction.patch | drift tracking steps the trim up on track_lo | logic_bench (the trim_end case) |
| tests/faults/divider_modulus_net.patch | the second divider cell takes its modulus input from the third cell's input (mod2) instead of its output (mod1), so it swallows on the wrong cycles | divider_count_alone (divider bench) |
| tests/faults/ring_switch_off_plate.patch | the via stack on each bank switch's drain stops at metal2, one via short of its plate | lvs of signoff/ring.toml |

The `dynamics` bench measures the filter's R, C1 and C2 (with what the blocks on vctrl add) on the schematic at tt and closes the loop around the committed typical plant (model/params_tt.toml, renewed from the blocks bench on the extracted ring), at the band and trim code that the search and tracking reach for every N at -40, 27 and 125 C, as the blocks bench does with its own plant at every corner. It prints the same bandwidth and peaking at tt as the blocks bench (1.25 to 1.80 MHz, 1.70 dB in the CI run). The committed plant was made before the detector's phase window changed (0.99 ns in it against 1.33 ns now at tt), so the logic bench and this bench run on the older window until `make model-params` renews it; the blocks bench uses its own fresh plant at every corner in seconds, so the filter fault is judged there rather than by a blocks run at every corner. Its three rows (typical_filter_bandwidth_min, typical_filter_bandwidth_max, typical_filter_peaking) are the project's own and hold the specification's limits.

## Set-up and use

Two commands do all the set-up on a fresh machine with the SKY130 PDK, ngspice, xschem, Magic, Icarus and `signoff` installed:

```
make signoff     # builds the netlists and the ring's layout and runs the sign-off, the main job
make test        # installs the Python requirements (cocotb among them) and runs the tests
```

`signoff` is a tool the project needs and does not contain (read `signoff help`). Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in signoff/pending, which CI prints. CI (`.ci/run`) installs what it uses, builds the netlists from the schematics and the ring's layout from its script, runs `make test` and then `signoff run` on every configuration in signoff/ (assure_lock.toml, kind models, and ring.toml, kind analog).

While designing, one bench runs at one corner with `signoff sim signoff/assure_lock.toml BENCH --corner tt`, and one block deck with `python3 -m benches.dev benches/decks/DECK.spice --corner tt` after `make dev`. `make layout` draws the ring, `make extracted` writes its extracted netlist (build/extracted/ring.spice), `make layout-plot` redraws its picture, and `python3 -m benches.oscillator --corner tt --ring build/extracted/ring.spice` runs the ring's range ends on the development headers. `make model-params` renews the logic bench's parameter set, `make rtl-lint` and `make rtl-synth` check the RTL, and `make loop-transistors CORNER=tt` runs the whole transistor loop with the extracted ring. `make flow` takes the logic through the stock OpenROAD flow. `make crossings` runs each leaf block's shortest bench at four corner crossings outside CI (slow transistors cold, fast transistors hot at low supply, and each transistor corner against the other corner's resistors and capacitors), and `make crossings BLOCKS=loop WORKERS=8` the blocks bench's loop model there. doc/crossings.md holds every result with its run. After the detector's phase window was widened, no specification row is missed at any crossing in the runs it names.

## Layout of the repository

| Path | Contents |
|---|---|
| cells/ | leaf cells as xschem schematics, the divider and the top level as SPICE |
| layout/ | the ring's Magic script |
| rtl/ | the logic, one module a file |
| flow/ | the stock OpenROAD flow's configuration, constraints and hooks for the logic |
| benches/ | the sign-off benches, block decks and behavioural stand-ins |
| assure_lock/ | measurements, deck runner, the sampled loop model and the plant |
| model/ | the plant's committed parameter set for the logic bench |
| signoff/ | the two configurations, the locked limits and the pending list |
| doc/ | cell notes, logic, model and loop notes, design review, failures, plots |
| tests/ | pytest cases with known answers, the cocotb benches (tests/logic) and the fault patches |
| tools/ | the plot scripts |
