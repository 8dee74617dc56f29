# assure-lock

assure-lock is a clock generator IP for a SoC on SKY130. It is an integer-N charge-pump PLL that multiplies a 32 MHz reference by N = 16 to 31 and delivers 512 to 992 MHz into 100 fF, from one 1.8 V supply (1.71 to 1.89 V) over -40 to 125 C. A three-stage current-starved ring, drawn in Magic and simulated from its extracted layout, is tuned coarsely by a 4-bit MIM bank on each stage and finely by the control voltage through a degenerated V-to-I converter with a 7-bit offset trim. The V-to-I feeds the ring along two paths: the input's current on fast starve lines, and the offset and trim current on static starve lines that are filtered after their last noisy device. One temperature-flat reference current, vdd/3 across a res_high_po resistor, feeds the V-to-I offset, the trim and the pump. Logic in the reference domain brings the blocks up, picks the band, declares lock, tracks temperature drift with the trim and holds its codes through standby.

```
            +-----+ up  +----+ icp  +--------+ vctrl +-----+ istarve (fast)   +-----------------+
  ref ----->| PFD |---->| CP |----->| filter |------>| V2I |----------------->| ring + MIM bank |--+--> out_buffer --> clk_out
            |     | dn  |    |      | R C1 C2|   |   |+trim| istatic (RC)     | 3 stages, 4 bit |  |
            +-----+---->+----+      +--------+   |   +-----+----------------->+-----------------+  |
               ^                        ^        +--> window comparators (tracking, range)          |
               | fdiv                   | preset to mid-rail (control_ref)                          |
               +------------ divider: four TSPC 2/3 cells, N = 16 + n_code <-----------------------+
  bias: beta multiplier with start-up, servo to vdd/3 across res_high_po
  logic (ref domain, rtl/): sequencer, band search, lock and loss of lock, drift tracking, standby, watchdog, registers
```

## Constant bandwidth over N

The bank scales the load capacitance, so every band spans about the same share of its own frequency over the control window and the oscillator gain is nearly proportional to frequency, Kvco = kv f. At lock f = N Fref, so Kvco / N = kv Fref and the loop gain depends little on N. One pump current serves every N.

The table gives Kvco / N at mid-rail and trim 64 for every N, each at the band that the band search picks for it, from the ring sweep of the blocks bench at tt (development run on the cells of 637aca2 with the drawn ring of be2215e extracted, below). Over N = 16 to 31 it spreads by 20.3 % of its mean (31.7 % at ss and 11.7 % at ff, same runs).

| N | 16 | 17 | 18 | 19 | 20 | 21 | 22 | 23 | 24 | 25 | 26 | 27 | 28 | 29 | 30 | 31 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| Kvco / N (MHz/V) | 27.90 | 28.66 | 30.03 | 28.45 | 29.90 | 28.48 | 27.18 | 29.56 | 28.33 | 27.19 | 26.15 | 28.03 | 27.03 | 26.09 | 25.22 | 24.41 |

The long starve units of the split ring make kv rise on the slow bands, where the ring is fully starved (0.68 /V on band 0 and 0.94 /V on the slowest bands at tt), so Kvco / N falls towards N = 31. The filter is centred on that spread (R 11.7 kOhm, C1 61 pF at tt), and the bandwidth rows hold at the codes that the logic reaches.

## Results

The figures below come from development runs of the blocks bench (benches/blocks.py, the same code that `signoff sim signoff/assure_lock.toml blocks` runs, on the corner headers of `make dev`) at tt, ss and ff on the cells of commit 637aca2, with the ring from its extracted layout (layout/ring.tcl of be2215e, capacitance only) and every other block from its schematic, unless the row names another run. Every specification row that the blocks bench holds was met at every corner in those runs. The clean-clone `.ci/run` on 083c64a (empty HOME, 8 cores) was still running when this was written. Its loop bench at tt gave a settling run that locked with a static phase error of 8.7 ps, an agreement with the model of 3.4 %, 5.46 mW over the ten transistor cycles (the power row and the project's power_goal of 8 mW), and locked = 0, because the ten cycles' check on the sign of the correction failed (failure note on the ten cycles). lock_typical and lock therefore stand on signoff/pending. Its trim deck gave largest carry steps of 0.46 to 0.49 % in the first samples read. The other rows of that run were not read.

| Row | Limit | tt | ss | ff | Bench, run and source |
|---|---|---|---|---|---|
| range_low, lowest frequency of band 15 at vdd/3, worst of -40, 27, 125 C (MHz) | at most 512 | 206.6 | 150.3 | 286.0 | blocks, ring sweep, extracted layout |
| range_high, highest frequency of band 0 at 2vdd/3, worst of -40, 27, 125 C (MHz) | at least 992 | 1382 | 1103 | 1716 | blocks, ring sweep, extracted layout |
| band_overlap (% of the narrower span) | at least 10 | 53.3 | 45.9 | 59.4 | blocks, ring sweep, extracted layout |
| trim_step (% of f) | at most 1 | 0.55 | 0.50 | 0.59 | blocks, ring sweep, extracted layout |
| divider_count, miscounted N | 0 | 0 at 2081 MHz | 0 at 1584 MHz | 0 at 2641 MHz | blocks, divider schematic at 1.2 x the clamped maximum of the extracted ring |
| bandwidth_min, bandwidth_max (MHz) | 0.8 to 2.2 | 1.09 to 1.99 | 0.89 to 1.97 | 1.26 to 2.03 | blocks, model at the codes reached, fitted to the extracted ring |
| peaking (dB) | at most 2.5 | 1.80 | 1.66 | 2.06 | blocks, model at the codes reached, fitted to the extracted ring |
| cold_start, enable to locked, slower of N = 16 and 31 (us) | at most 30 | 14.8 | 14.0 | 14.4 | blocks, RTL around the plant of the corner (model) |
| relock, 10 ms standby from each tracking threshold, slowest (us) | at most 3 | 2.53 | 2.81 | 2.34 | blocks, RTL around the plant (model) |
| temperature_ramp, losses of lock in four ramps | 0 | 0 | 0 | 0 | blocks, RTL around the plant (model) |
| jitter, integrated from 10 kHz to 16 MHz at 992 MHz (ps rms) | at most 15 at ss | 10.60 | 10.57 | 9.57 | blocks, estimate: extracted ring, other blocks schematic, loop shaping from the model (below) |
| jitter_goal, the project's own (ps rms) | at most 10 at ss | | 10.57 | | the same estimate; missed, on signoff/pending (attempts note on the jitter goal) |
| reference_spur (dBc) | at most -32 at ss | -87.1 | -88.9 | -90.7 | blocks, locked detector and pump bench with the extracted ring's Kvco, schematic pump |
| oscillator_fom, stretch, at 1 MHz from 992 MHz (dB) | at most -140 | -145.0 | -148.6 | -143.1 | blocks, estimate from the oscillator's phase noise and the V-to-I and ring power at 992 MHz |
| power of the blocks at 992 MHz, sum of the power bench (mW) | | 4.74 | 4.05 | 6.22 | blocks, power by block, extracted ring, other blocks schematic |

The power row (at most 28 mW at tt) and the project's power_goal (at most 8 mW at tt) are judged on the loop bench's ten transistor cycles. The blocks bench's power by block sums to 4.74 mW at tt, against 19.1 mW on the V-to-I before, and the V-to-I and ring take 3.43 mW of it (17.8 mW before). The power by block is in the datasheet.

Every jitter and phase-noise figure is an estimate from simulated sensitivities and device noise, printed by the blocks bench, and none comes from a transient noise simulation. The ring's impulse sensitivity comes from charge kicks on its extracted layout, timed on the ring's own edges from a run without kicks (the ISF runs ran at 1011.4, 1004.2 and 1010.8 MHz, and the largest gap between kick phases was 0.048, 0.048 and 0.046 of a cycle against the bench's limit of 1.5/24), with .noise of the ring at bias points of its cycle. The V-to-I, bias, pump, filter resistor and reference driver are .noise runs on their schematics, and the V-to-I and bias reach the ring through the gains of its four starve lines measured on the extracted ring. The loop's shaping comes from the model at the lock point on 992 MHz (N = 31, trim 64, band 1 at 0.82 V at tt, band 0 at 0.86 V at ss, band 3 at 0.92 V at ff). The sources add as squares.

| Jitter by source, 10 kHz to 16 MHz at 992 MHz (ps rms, estimate) | tt | ss | ff |
|---|---|---|---|
| ring (extracted) | 7.13 | 7.74 | 6.04 |
| V-to-I | 7.08 | 6.28 | 6.86 |
| of which the fast diodes | 6.77 | 5.90 | 6.64 |
| of which the static path | 1.72 | 1.89 | 1.50 |
| of which the input and Rd | 1.13 | 0.97 | 0.90 |
| filter resistor | 2.45 | 2.46 | 2.10 |
| reference driver | 1.45 | 1.37 | 1.26 |
| pump | 1.28 | 1.42 | 1.00 |
| bias | 1.27 | 1.56 | 1.04 |
| total (the jitter row) | 10.60 | 10.57 | 9.57 |
| free-running ring alone, phase noise at 1 MHz (dBc/Hz) | -93.2 | -95.0 | -93.5 |
| free-running oscillator (ring, V-to-I and bias), phase noise at 1 MHz (dBc/Hz) | -90.4 | -93.3 | -89.9 |

On the V-to-I before, the ring gave 10.3 ps at tt and the V-to-I 9.4 ps, of which 4.9 ps came from the offset and trim units. The static path's filter now leaves 1.7 ps of the offset, trim and reference noise, and the long starve units took the ring's own share from 10.3 to 7.1 ps. What remains is about equal parts of the ring's own devices and the fast diodes, which carry the input's current at one stage's size. The input group now holds every Rd resistor, where the grouping before held only the first of the four, so its figure is not comparable with the 0.65 ps printed before.

oscillator_fom is the oscillator's phase noise at 1 MHz less 20 log(992 MHz / 1 MHz), plus 10 log of the V-to-I and ring power in mW.

Block figures that no row holds, from the same runs:

| Figure | tt | ss | ff |
|---|---|---|---|
| band 0 and band 15 at mid-rail, own temperature (MHz) | 1292, 284 | 1002, 203 | 1651, 400 |
| band 0 at mid-rail, slowest temperature; band 15 at mid-rail, fastest temperature (MHz) | 1257, 284 | 978, 203 | 1569, 402 |
| ring creep at fixed vctrl from 50 ns to 2 us after the start, band 0 and band 15 (%) | -0.010, -0.024 | 0.050, -0.009 | -0.034, -0.032 |
| ring drift at fixed codes over -40 to 125 C (+- %) | 6.1 | 8.8 | 7.1 |
| kv at mid-rail over the bands (/V) | 0.68 to 0.94 | 0.52 to 0.79 | 0.79 to 1.03 |
| clamped ring maximum (MHz) | 1734 | 1320 | 2201 |
| pump current, default code, bias cell (uA) | 20.05 | 16.30 | 24.57 |
| loop R (kOhm), C1 (pF), C2 with its loads (pF) | 11.8, 60.5, 3.68 | 14.1, 68.0, 3.94 | 9.9, 53.4, 3.45 |
| bandwidth and peaking at trim 64, own temperature (MHz, dB) | 1.18 to 1.82, 1.71 | 0.72 to 1.44, 1.92 | 1.59 to 2.05, 1.77 |
| trim codes reached by tracking | 51 to 74 | 24 to 87 | 64 |
| cold start at N = 16 and N = 31 (us) | 14.5, 14.8 | 13.6, 14.0 | 14.4, 14.4 |
| relock from the lower and upper threshold, N = 31 (us) | 2.53, 1.72 | 2.78, 2.72 | 2.34, 1.66 |
| model fit: ring power law, trim points (largest error, %) | 2.60, 2.54 | 2.07, 3.03 | 3.12, 2.10 |
| static filter corner, starve_table (kHz) | 32 | 28 | 37 |

The bandwidth at trim 64 at ss falls to 0.72 MHz, under the row's 0.8 MHz, at a code that the logic does not reach there: tracking raises the trim, which lowers kv less than the lower vctrl raises it. The row is judged at the codes reached (0.89 MHz).

The ring now creeps by up to 0.05 % over the first 2 us after a start, against 0.002 % before, because the ring's inner nodes pump a few nA into the filtered static lines through the unit gates and the offset that this leaves across the filter resistor builds up with the filter's time constant. The loop follows it as a slow frequency drift of a tenth of a trim LSB.

## The drawn ring

The ring with its bank is the one drawn block. layout/ring.tcl draws it in Magic with the kit's device generators (`make layout`), and signoff/ring.toml signs it off as an analog block: DRC in the kit's KLayout deck and in Magic's full rules, LVS in netgen, extraction with capacitance only, and the row ring_range_high on the extracted ring driven by the schematic V-to-I and bias cell (bench `oscillator`). Each stage now draws its fast and static starve groups in rows of their own, and the four starve lines cross the three stages on metal1. The cell is 69.8 x 52.7 um, 3676 um2 (ring.area_um2 of the lvs check), 7.6 um taller than before. doc/cells/ring.md describes the floorplan.

![Ring layout](doc/plots/ring_layout.png)

The extraction gives each node 46 fF of wiring (44.7 fF before), each inner node 10.5 fF (sn) and 17.7 fF (sp), and the four starve lines 34, 19, 37 and 23 fF. The ring was sized on its extracted netlist. The ratio of extracted to schematic frequency was not rerun on the split ring. On the ring before it was 0.57 to 0.62 on band 0 and 0.86 to 0.90 on band 15 (oscillator bench on d8e3ea5).

Each switched-off bank group has its bottom plates tied to its node by a minimum pfet on the group's band bit, so the plates never float (doc/failures/ring_plate_hold.md).

## The loop on transistors

The whole transistor loop (N = 31, 3 us, trap with a 20 ps step, every block on transistors with the extracted ring) took 38 to 43 minutes of CPU a corner in the runs on c79e254 (below), over the 30 minutes that the specification allows. The `loop` bench therefore takes the two-run form at every corner:

- The settling run keeps every block on transistors but the ring and the divider. The ring is a current-controlled stand-in that loads the V-to-I with the ring's own starve devices on all four lines (33 fast and 30 static of each type) and runs at the frequency that the corner's sweep of the extracted ring gives for the sensed current, and the divider is a counter. The pump is off for 100 ns, the ring frequency is taken from the fdiv edges, and the pump then starts with the reference 1 ns late. It runs 3 us with a 250 ps step. Lock and the static phase error come from this run.
- Ten reference cycles run with every block on transistors and the extracted ring, started on N x 32 MHz with the reference 200 ps late, and the same window runs once more with the pump held off, which gives the ring's own phase. Every reference edge must have its fdiv edge, every fdiv period 31 ring cycles, and vctrl must move with the sign of the mean error. Power comes from this run.
- Both runs are compared with the model cycle by cycle, the ten cycles with the ring's own phase as the model's disturbance, and model_agreement is the larger of the two differences. The bench also prints the ten cycles' agreement with a model that takes the ring at its measured start frequency instead. The model's Kvco is taken from one 1 ns pump pulse into the filter on the transistor V-to-I and extracted ring (benches/kvco.py).

The whole transistor loop is the make target `make loop-transistors CORNER=tt` (and ss, ff), which builds what it needs from a clean clone. It has not been run on the split oscillator. The table is from its runs on commit c79e254, on the V-to-I and ring before, with the ring extracted, one core each:

| Figure (make loop-transistors, extracted ring) | tt | ss | ff |
|---|---|---|---|
| locked (counts and errors under 100 ps over the last 0.5 us) | 1 | 1 | 1 |
| static phase error, mean of the last 16 cycles (ps) | 2.4 | 9.5 | 1.4 |
| agreement with the model started from the run's own start frequency (%) | 3.6 | 3.9 | 3.6 |
| power over the last 0.5 us (mW) | 19.16 | 16.89 | 24.90 |
| start frequency, first phase error | 991.6 MHz, -1000 ps | 992.0 MHz, -1000 ps | 991.6 MHz, -998 ps |
| CPU of the 3 us run, of the whole target (s) | 2064, 2395 | 1945, 2256 | 2216, 2591 |

On those cells the whole loop agreed with the loop bench's settling run, whose ring is a stand-in fitted to the extracted ring: power 19.1, 16.9 and 24.9 mW and static phase errors of 13.7, 24.7 and 5.2 ps there, against 2.4, 9.5 and 1.4 ps on transistors alone. The check of the settling run's stand-in against the whole transistor run is therefore open on the present cells. The earlier runs on 6cd6a25 are in the loop note.

![Ring tuning at tt](doc/plots/tuning_tt.png)

![Lock after the step at tt](doc/plots/lock_tt.png)

![Phase noise at the output by source at ss](doc/plots/phase_noise_ss.png)

The tuning, lock and phase-noise plots are drawn by `make plots` (tools/plots.py) from the folders of the `.ci/run` sign-off run on commit 79c30ab, on the V-to-I and ring before, and were not redrawn on the split oscillator. The layout picture is the present ring's.

## Logic

The logic is synthesisable SystemVerilog in rtl/ (doc/logic.md), clocked by the reference, with an fdiv domain for the cycle counter and the reference watchdog. Yosys maps it to 1162 generic cells, 176 of them flops (make rtl-synth). The kit's stock OpenROAD flow takes it to a routed layout on sky130hd (flow/, doc/flow.md, `make flow`), and the `flow` bench judges the specification's slack and routing rows from the flow's own reports. In the flow bench at commit 35d0d79 (RTL of commit 70940e7) the logic is 1151 standard cells, 176 of them flops, with 11790 um2 of cell area on a 32202 um2 die. Setup slack is 2.087 ns at slow (ss, -40 C, 1.60 V) and 4.482 ns at fast (ff, -40 C, 1.95 V), hold slack 0.162 and 0.120 ns, with a 5 % derate, ref at 31.25 ns and fdiv at 6.75 ns, and the router ends with 0 violations. The flow took 191 s of wall time on two cores.

| Addr | Register | Fields |
|---|---|---|
| 0 | CTRL | enable, standby, calibrate (self-clearing), track_en, force_codes |
| 1 | DIV | n_code[3:0], N = 16 + n_code |
| 2 | PUMP | icp[1:0], the pump code in lock |
| 3 | BAND | band[3:0], written when force_codes is set |
| 4 | TRIM | trim[6:0], written when force_codes is set |
| 5 | STATUS | locked, lock_lost (write 1 to clear), cal_fail, trim_end, ref_lost, state[2:0] |

While the loop acquires, the pump runs at its top code, and it returns to the PUMP code when lock is declared. Without that, relock at ss took 3.22 us in the model (doc/failures/relock_slow_corner.md).

The `logic` bench runs fifteen cocotb cases in Icarus around the plant with the committed parameter set model/params_tt.toml (`make model-params` writes it from a tt run of the blocks bench): cold start at N = 16 and N = 31, a band search that cannot succeed, the trim driven to its end, loss and return of the reference, standby entry and exit with the codes held, and register write and read-back, and six for the mode changes that once left the logic waiting for ever or flagging wrongly: a DIV write in lock, forced codes out of reach, the trim driven to its end by drift with a search after it, cal_fail cleared by a new enable, a calibrate written with the standby exit, and a missing and an extra reference edge in lock. The fourteenth keeps two fdiv edges from the logic in lock, 4 us apart, so that only the running count difference flags the loss, and the fifteenth (forced_codes_range_lock) locks forced codes past range_hi and past range_lo with tracking off, which sets trim_end and ends in fail without a search. An Icarus reset test counts unknown outputs after reset. Acquire now gives up after 256 reference cycles and searches, and four cycles of phase_ok low in lock are a loss (doc/logic.md).

## Faults

| Fault | Slip | Caught by |
|---|---|---|
| tests/faults/filter_resistor_half.patch | a label at the second filter resistor segment reads vc1, so R is half its value | typical_filter_peaking (dynamics bench) |
| tests/faults/logic_tracking_direction.patch | drift tracking steps the trim up on track_lo | logic_bench (the trim_end case) |
| tests/faults/divider_modulus_net.patch | the second divider cell takes its modulus input from the third cell's input (mod2) instead of its output (mod1), so it swallows on the wrong cycles | divider_count_alone (divider bench) |
| tests/faults/ring_switch_off_plate.patch | the via stack on each bank switch's drain stops at metal2, one via short of its plate | lvs of signoff/ring.toml |

The `dynamics` bench measures the filter's R, C1 and C2 (with what the blocks on vctrl add) on the schematic at tt and closes the loop around the committed typical plant (model/params_tt.toml, renewed from the blocks bench on the extracted ring), at the band and trim code that the search and tracking reach for every N at -40, 27 and 125 C, as the blocks bench does with its own plant at every corner. It prints the same bandwidth and peaking at tt as the blocks bench (1.09 to 1.99 MHz, 1.80 dB, `signoff sim signoff/assure_lock.toml dynamics --corner tt` on 637aca2's cells). The committed plant comes from the tt development run of the blocks bench in the Results, on the split oscillator, and holds the detector's present window (1.33 ns at tt). The blocks bench uses its own fresh plant at every corner in seconds, so the filter fault is judged there rather than by a blocks run at every corner. Its three rows (typical_filter_bandwidth_min, typical_filter_bandwidth_max, typical_filter_peaking) are the project's own and hold the specification's limits.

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
