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

The table gives Kvco / N at mid-rail and trim 64 for every N, each at the band that the band search picks for it, from the ring sweep of the blocks bench at tt in the same `.ci/run` sign-off run as the Results below (extracted ring, V-to-I and bias cell on their schematics). Over N = 16 to 31 it spreads by 16.4 % of its mean (26.2 % at ss and 8.2 % at ff, same run).

| N | 16 | 17 | 18 | 19 | 20 | 21 | 22 | 23 | 24 | 25 | 26 | 27 | 28 | 29 | 30 | 31 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| Kvco / N (MHz/V) | 20.15 | 18.96 | 19.32 | 20.02 | 19.02 | 19.76 | 18.86 | 18.04 | 19.34 | 18.56 | 17.85 | 18.97 | 18.29 | 17.66 | 17.07 | 18.42 |

The saw-tooth comes from the band steps: within one band N moves along the band's own curve, where kv falls slightly towards the top of the window. In the sign-off run on 7e23d37 the drawn ring's Kvco / N averaged 16.9 MHz/V over N, 13 % below the 19.4 MHz/V of the schematic ring in the sign-off run before it, and the loop filter's R had been raised from 17 to 19.5 kOhm to centre the bandwidth again. With the present V-to-I it averages 18.8 MHz/V at tt in the sign-off run of the Results, on the same filter. The pump code and the band placement stay.

The trim adds offset current and so lowers kv = (dI/dV)/I as its code rises. The bandwidth and peaking rows are therefore taken at the codes that the logic reaches, not at trim 64 (doc/model.md). In the same run tracking reached codes 55 to 75 at tt, 38 to 85 at ss and 64 to 65 at ff over N, calibration temperature and operating temperature.

## Results

Every figure below comes from the `signoff run` that `.ci/run` made on a clean clone of commit 79c30ab with an empty HOME (report.json and the benches' logs), unless the row names another run. In that run every bench of the loop simulated the ring from its extracted layout (signoff/ring.toml, capacitance only) and every other block from its schematic. The run ended SIGNOFF PASS for assure_lock (226 tests passed, spec 30 of 30 items in 2410 s, faults 3 of 3 caught in 105 s) and SIGNOFF PASS for the ring (pex, lvs and drc passed, spec 2 of 2 items, faults 1 of 1 caught), after 2556 s (42.6 minutes) of wall time on 8 cores. Its pending list held count_difference_loss and the datasheet, both project rows. After that run only the documents, the plot tool's phase-noise range, a comment in the V-to-I schematic, the pending list and the logic bench's cases changed (logic row below). On the last of those commits, `make test` passed 226 tests and `signoff sim signoff/assure_lock.toml logic` met its three rows with 14 cases; the rest of the sign-off was not rerun.

| Row | Limit | tt | ss | ff | Bench, run and source |
|---|---|---|---|---|---|
| range_low, lowest frequency of band 15 at vdd/3, worst of -40, 27, 125 C (MHz) | at most 512 | 267.5 | 193.4 | 370.0 | blocks, ring sweep, extracted layout |
| range_high, highest frequency of band 0 at 2vdd/3, worst of -40, 27, 125 C (MHz) | at least 992 | 1335 | 1081 | 1647 | blocks, ring sweep, extracted layout |
| ring_range_high, the same on the drawn ring alone (MHz) | at least 992 | 1336 | 1082 | 1647 | ring.toml, oscillator bench, extracted layout |
| band_overlap (% of the narrower span) | at least 10 | 53.2 | 40.7 | 64.7 | blocks, ring sweep, extracted layout |
| trim_step (% of f) | at most 1 | 0.71 | 0.64 | 0.74 | blocks, ring sweep, extracted layout |
| trim_step_mismatch, mean + 3 sigma of the largest carry step (% of current) | at most 1 | 0.71 (12 samples) | | | trim deck, 12 fixed-seed samples at tt, schematic V-to-I |
| divider_count, miscounted N | 0 | 0 at 2212 MHz | 0 at 1662 MHz | 0 at 2823 MHz | blocks, divider schematic at 1.2 x the clamped maximum of the extracted ring |
| divider_count_alone, the same in the divider bench | 0 | 0 at 2212 MHz | 0 at 1662 MHz | 0 at 2823 MHz | divider, extracted ring and divider schematic |
| bandwidth_min, bandwidth_max (MHz) | 0.8 to 2.2 | 1.40 to 1.91 | 1.22 to 1.79 | 1.59 to 2.03 | blocks, model at the codes reached, fitted to the extracted ring |
| peaking (dB) | at most 2.5 | 1.75 | 1.57 | 2.00 | blocks, model at the codes reached, fitted to the extracted ring |
| cold_start, enable to locked, slower of N = 16 and 31 (us) | at most 30 | 14.7 | 13.8 | 14.4 | blocks, RTL around the plant of the corner (model) |
| relock, 10 ms standby from each tracking threshold, slowest (us) | at most 3 | 2.34 | 2.22 | 2.22 | blocks, RTL around the plant (model) |
| temperature_ramp, losses of lock in four ramps | 0 | 0 | 0 | 0 | blocks, RTL around the plant (model) |
| jitter, integrated from 10 kHz to 16 MHz at 992 MHz (ps rms) | at most 15 at ss | 14.25 | 13.84 | 13.06 | blocks, estimate: extracted ring, other blocks schematic, loop shaping from the model (below) |
| reference_spur (dBc) | at most -32 at ss | -89.2 | -90.6 | -94.6 | blocks, locked detector and pump bench with the extracted ring's Kvco, schematic pump |
| static_phase_error_mismatch, mean -3 sigma to mean +3 sigma (ps) | within +-120 | -36.2 to 36.8 | | | pump deck, 12 fixed-seed samples at tt, schematic |
| static_phase_error (ps) | at most 120 | 13.7 | 24.7 | 5.2 | loop, settling run, ring stand-in fitted to the extracted ring |
| model_agreement, larger of the settling run and the ten cycles (% of the step) | at most 20 | 7.2 (settling 5.7) | 9.1 (settling 4.0) | 6.2 (settling 4.8) | loop, both runs against the model, ten cycles on the extracted ring |
| lock_typical, lock | 1 | 1 | 1 | 1 | loop, both runs, extracted ring in the ten cycles. The whole transistor loop locked at every corner on c79e254 (below) |
| power at 992 MHz (mW) | at most 28 at tt | 19.15 | 16.87 | 24.88 | loop, ten transistor cycles, extracted ring |
| logic_bench, logic_cases, logic_reset | 0, at least 6, 0 | 0, 14, 0 | | | logic, cocotb and Icarus on the RTL around model/params_tt.toml, from `make logic-bench` after count_difference_loss was added (the CI run had 13 cases, none failed) |
| setup_slack, hold_slack (ns), route_violations | at least 0, at least 0, 0 | 2.087, 0.120, 0 | | | flow, stock OpenROAD flow, worst of slow and fast, routed layout with OpenRCX parasitics |
| oscillator_fom, stretch, at 1 MHz from 992 MHz (dB) | at most -140 | -135.5 | -138.3 | -133.8 | blocks, estimate from the oscillator's phase noise (below) and the V-to-I and ring power at 992 MHz, printed only (missed) |
| relock_fast, stretch (us) | at most 1.5 | 2.34 | 2.22 | 2.22 | blocks, model, printed only (missed) |
| typical_filter_bandwidth_min, _max, typical_filter_peaking (the project's own rows) | 0.8 to 2.2 MHz, at most 2.5 dB | 1.40 to 1.91, 1.75 | | | dynamics, filter schematic at tt with the committed typical plant (model, fitted to the extracted ring) |

Power is judged at tt only, and the ss and ff figures are printed by the loop bench. At tt the loop takes 19.1 mW, against 3.23 mW in the sign-off run on f6dd44b, because the V-to-I now runs at 16 times the reference with large output diodes to meet the jitter row (attempts note on jitter, and the failure note on the starve mirror's noise gain). The blocks bench's power by block gives the ring and V-to-I 17.8 mW at 992 MHz at tt (23.4 mW at ff), out of 19.1 mW for all analog blocks.

Every jitter and phase-noise figure is an estimate from simulated sensitivities and device noise, printed by the blocks bench, and none comes from a transient noise simulation. The ring's impulse sensitivity comes from charge kicks on its extracted layout, with .noise of the ring at bias points of its cycle. The V-to-I, bias, pump, filter resistor and reference driver are .noise runs on their schematics, and the V-to-I and bias reach the ring through the starve lines' gains measured on the extracted ring. The loop's shaping comes from the model at the lock point on 992 MHz (N = 31, trim 64, band 1 at 0.81 V at tt, band 0 at 0.92 V at ss, band 3 at 0.87 V at ff). The sources add as squares.

| Jitter by source, 10 kHz to 16 MHz at 992 MHz (ps rms, estimate) | tt | ss | ff |
|---|---|---|---|
| ring (extracted) | 10.32 | 9.87 | 9.42 |
| V-to-I | 9.42 | 9.19 | 8.74 |
| of which the starve mirrors | 8.01 | 7.75 | 7.62 |
| of which the offset and trim units | 4.90 | 4.89 | 4.25 |
| of which the input | 0.65 | 0.67 | 0.52 |
| filter resistor | 1.95 | 2.15 | 1.65 |
| reference driver | 1.48 | 1.51 | 1.26 |
| pump | 1.30 | 1.56 | 1.00 |
| bias | 0.44 | 0.50 | 0.37 |
| total (the jitter row) | 14.25 | 13.84 | 13.06 |
| free-running ring alone, phase noise at 1 MHz (dBc/Hz) | -90.7 | -93.0 | -90.2 |
| free-running oscillator (ring, V-to-I and bias), phase noise at 1 MHz (dBc/Hz) | -88.1 | -90.3 | -87.6 |

oscillator_fom is the oscillator's phase noise at 1 MHz less 20 log(992 MHz / 1 MHz), plus 10 log of the V-to-I and ring power in mW.

Block figures that no row holds, from the same run:

| Figure | tt | ss | ff |
|---|---|---|---|
| band 0 and band 15 at mid-rail, own temperature (MHz) | 1222, 317 | 966, 233 | 1544, 442 |
| band 0 at mid-rail, slowest temperature; band 15 at mid-rail, fastest temperature (MHz) | 1182, 324 | 963, 233 | 1445, 452 |
| ring creep at fixed vctrl from 50 ns to 2 us after the start, band 0 and band 15 (%) | 0.000, 0.000 | -0.002, -0.002 | 0.000, -0.001 |
| ring drift at fixed codes over -40 to 125 C (+- %) | 4.6 | 8.3 | 4.5 |
| kv at mid-rail over the bands (/V) | 0.51 to 0.63 | 0.45 to 0.58 | 0.56 to 0.66 |
| clamped ring maximum (MHz) | 1843 | 1385 | 2352 |
| pump current, default code, bias cell (uA) | 20.05 | 16.30 | 24.57 |
| pump kick on enable, charge into the loaded filter (fC) | 0.0003 | -0.0004 | 0.0036 |
| loop R (kOhm), C1 (pF), C2 with its loads (pF) | 19.5, 37.9, 3.61 | 23.3, 42.6, 3.85 | 16.3, 33.4, 3.39 |
| bandwidth and peaking at trim 64, own temperature (MHz, dB) | 1.51 to 1.83, 1.69 | 1.17 to 1.59, 1.61 | 1.80 to 2.00, 1.87 |
| cold start at N = 16 and N = 31 (us) | 14.4, 14.7 | 13.8, 13.8 | 14.3, 14.4 |
| relock from the lower and upper threshold, N = 31 (us) | 2.34, 1.44 | 2.19, 2.22 | 2.22, 1.44 |
| model fit: ring power law, trim points (largest error, %) | 0.59, 3.38 | 0.47, 3.16 | 0.69, 3.22 |
| detector reset pulse (ps) | 247 | 314 | 193 |
| detector phase window, first edge to sample (ns) | 1.33 | 1.77 | 1.01 |
| detector path skew, charge-based, magnitude (ps) | 2.6 | 1.2 | 0.7 |
| pump up and dn mismatch at the default code over vdd/3 to 2vdd/3 (%) | 0.23 | 0.66 | 0.12 |
| pump leakage at 125 C (nA) | 0.010 | 0.010 | 0.010 |

The model fit compares the plant with the ring sweep's own trim runs at codes 0, 1, 31, 32, 63, 64, 95, 96, 126 and 127. Its largest error sits at code 0 and the lower tracking threshold, where the power law is extrapolated below the currents of the trim-64 sweep.

Band 15 at mid-rail reaches 452 MHz at ff at its fastest temperature, under the plan's budget of 465 MHz and under 512 MHz, so the search for N = 16 finds a band on either side of its target at every temperature. Band 0 at mid-rail is now 965.5 MHz at ss (962.6 MHz at its slowest temperature), below 992 MHz and the plan's 1040 MHz. At ss, 992 MHz on band 0 at trim 64 needs vctrl 0.92 V (0.54 vdd), inside the tracking window, and the rows range_high, cold_start and temperature_ramp are met. Band 0 moved down because the V-to-I's input device now works at a higher density, which moved its current curve about 70 mV toward higher vctrl (attempts note on jitter, attempt 2, starve-table deck at ss).

## The drawn ring

The ring with its bank is the one drawn block. layout/ring.tcl draws it in Magic with the kit's device generators (`make layout`), and signoff/ring.toml signs it off as an analog block: DRC in the kit's KLayout deck and in Magic's full rules, LVS in netgen, extraction with capacitance only, and the row ring_range_high on the extracted ring driven by the schematic V-to-I and bias cell (bench `oscillator`). In the CI run above every check of ring.toml passed, the layout fault among them. The cell is 69.8 x 45.1 um, 3149 um2 (ring.area_um2 of the lvs check). doc/cells/ring.md describes the floorplan.

![Ring layout](doc/plots/ring_layout.png)

The drawn ring runs well below its schematic. Before the drawing, the ring schematic carried estimated wire loads (8 fF a node and 0.6 fF a bank plate unit, from the kit's extraction coefficients), which predicted about 0.77 of the bare schematic's frequency on band 0. The extraction gives about 23 fF a node and 1.4 to 2.1 fF a plate unit to other nets, and 0.57 to 0.62 of the bare schematic on band 0. The ring was therefore sized on its extracted netlist (28 starve units, W 12 and W 10 switches, 2.9 um bank units), and its schematic no longer carries the estimate. The table gives band 0 and band 15 at mid-rail and trim 64 at each corner's own temperature, all from the oscillator bench on the final sizes: `signoff sim signoff/ring.toml oscillator` with and without `--schematic`, and the development form of the same bench (`python3 -m benches.oscillator --ring`) on the schematic with the estimated loads added, each on commit d8e3ea5. These runs drove the ring from the V-to-I before the change to 16 times the reference and were not repeated on the present one, so their frequencies are not those of the Results (band 0 at mid-rail is now 965.5 MHz at ss).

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

The whole transistor loop (N = 31, 3 us, trap with a 20 ps step, every block on transistors with the extracted ring) took 38 to 43 minutes of CPU a corner in the runs on c79e254 (below), over the 30 minutes that the specification allows. The `loop` bench therefore takes the two-run form at every corner:

- The settling run keeps every block on transistors but the ring and the divider. The ring is a current-controlled stand-in that loads the V-to-I with the ring's own 84 + 84 starve devices and runs at the frequency that the corner's sweep of the extracted ring gives for the sensed current, and the divider is a counter. The pump is off for 100 ns, the ring frequency is taken from the fdiv edges, and the pump then starts with the reference 1 ns late. It runs 3 us with a 250 ps step. Lock and the static phase error come from this run.
- Ten reference cycles run with every block on transistors and the extracted ring, started on N x 32 MHz with the reference 200 ps late, and the same window runs once more with the pump held off, which gives the ring's own phase. Every reference edge must have its fdiv edge, every fdiv period 31 ring cycles, and vctrl must move with the sign of the mean error. Power comes from this run.
- Both runs are compared with the model cycle by cycle, the ten cycles with the ring's own phase as the model's disturbance, and model_agreement is the larger of the two differences. The bench also prints the ten cycles' agreement with a model that takes the ring at its measured start frequency instead, and in the sign-off run of the Results it gave 5.6, 8.9 and 6.9 % against 7.2, 9.1 and 6.2 % (tt, ss, ff). The ring's own phase drifted by -28.2, -0.5 and -16.0 ps over the ten cycles in the same run. The model's Kvco is taken from one 1 ns pump pulse into the filter on the transistor V-to-I and extracted ring (benches/kvco.py): 586, 415 and 658 MHz/V on bands 1, 0 and 3 in that run, within 1.3 % of the slope of the bench's own DC sweep (589, 420 and 657 MHz/V). The larger pulse gain that the loop bench note explains (section "Why the DC sweep reads low") was measured on the V-to-I before.

In the sign-off run of the Results the ring started at 992.1, 992.0 and 992.1 MHz for the ten cycles, every reference edge had its fdiv edge, every fdiv period held 31 ring cycles, and vctrl moved -0.90, -1.26 and -0.46 mV for a mean error of -100, -116 and -72 ps.

The whole transistor loop is the make target `make loop-transistors CORNER=tt` (and ss, ff). It was run at all three corners on commit c79e254, whose cells are those of the sign-off run on 79c30ab, with the extracted ring, one core each, after that run:

| Figure (make loop-transistors, extracted ring) | tt | ss | ff |
|---|---|---|---|
| locked (counts and errors under 100 ps over the last 0.5 us) | 1 | 1 | 1 |
| static phase error, mean of the last 16 cycles (ps) | 2.4 | 9.5 | 1.4 |
| agreement with the model started from the run's own start frequency (%) | 3.6 | 3.9 | 3.6 |
| power over the last 0.5 us (mW) | 19.16 | 16.89 | 24.90 |
| start frequency, first phase error | 991.6 MHz, -1000 ps | 992.0 MHz, -1000 ps | 991.6 MHz, -998 ps |
| CPU of the 3 us run, of the whole target (s) | 2064, 2395 | 1945, 2256 | 2216, 2591 |

The whole loop agrees with the loop bench's settling run, whose ring is a stand-in fitted to the extracted ring: power 19.1, 16.9 and 24.9 mW and static phase errors of 13.7, 24.7 and 5.2 ps there, against 2.4, 9.5 and 1.4 ps on transistors alone. The earlier runs on 6cd6a25, on the V-to-I, pump and detector before, are in the loop note.

![Ring tuning at tt](doc/plots/tuning_tt.png)

![Lock after the step at tt](doc/plots/lock_tt.png)

![Phase noise at the output by source at ss](doc/plots/phase_noise_ss.png)

The plots are drawn by `make plots` (tools/plots.py), here from the folders of the `.ci/run` sign-off run on commit 79c30ab: the ring sweep of the extracted ring, the settling run with its stand-in fitted to that sweep, and the jitter estimate of the blocks bench at ss, drawn from 1 kHz to 16 MHz.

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

The `dynamics` bench measures the filter's R, C1 and C2 (with what the blocks on vctrl add) on the schematic at tt and closes the loop around the committed typical plant (model/params_tt.toml, renewed from the blocks bench on the extracted ring), at the band and trim code that the search and tracking reach for every N at -40, 27 and 125 C, as the blocks bench does with its own plant at every corner. It prints the same bandwidth and peaking at tt as the blocks bench (1.40 to 1.91 MHz, 1.75 dB in the CI run). The committed plant was renewed with the present V-to-I in commit 79c30ab and holds the detector's present window (1.33 ns at tt). The blocks bench uses its own fresh plant at every corner in seconds, so the filter fault is judged there rather than by a blocks run at every corner. Its three rows (typical_filter_bandwidth_min, typical_filter_bandwidth_max, typical_filter_peaking) are the project's own and hold the specification's limits.

## Set-up and use

Two commands do all the set-up on a fresh machine with the SKY130 PDK, ngspice, xschem, Magic, Icarus and `signoff` installed:

```
make signoff     # builds the netlists and the ring's layout and runs the sign-off, the main job
make test        # installs the Python requirements (cocotb among them) and runs the tests
```

`signoff` is a tool the project needs and does not contain (read `signoff help`). Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in signoff/pending, which CI prints. CI (`.ci/run`) installs what it uses, builds the netlists from the schematics and the ring's layout from its script, runs `make test` and then `signoff run` on every configuration in signoff/ (assure_lock.toml, kind models, and ring.toml, kind analog).

While designing, one bench runs at one corner with `signoff sim signoff/assure_lock.toml BENCH --corner tt`, and one block deck with `python3 -m benches.dev benches/decks/DECK.spice --corner tt` after `make dev`. `make layout` draws the ring, `make extracted` writes its extracted netlist (build/extracted/ring.spice), `make layout-plot` redraws its picture, and `python3 -m benches.oscillator --corner tt --ring build/extracted/ring.spice` runs the ring's range ends on the development headers. `make model-params` renews the logic bench's parameter set, `make rtl-lint` and `make rtl-synth` check the RTL, and `make loop-transistors CORNER=tt` runs the whole transistor loop with the extracted ring. `make flow` takes the logic through the stock OpenROAD flow. `make crossings` runs each leaf block's shortest bench at four corner crossings outside CI (slow transistors cold, fast transistors hot at low supply, and each transistor corner against the other corner's resistors and capacitors), and `make crossings BLOCKS=loop WORKERS=8` the blocks bench's loop model there. doc/crossings.md holds every result with its run. After the detector's phase window was widened, no specification row is missed at any crossing in the runs it names, all of them on the V-to-I before the present one.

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
