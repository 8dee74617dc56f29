# assure-lock

assure-lock is a clock generator IP for a SoC on SKY130. It is an integer-N charge-pump PLL that multiplies a 32 MHz reference by N = 16 to 31 and delivers 512 to 992 MHz into 100 fF, from one 1.8 V supply (1.71 to 1.89 V) over -40 to 125 C. A three-stage current-starved ring, drawn in Magic and simulated from its extracted layout, is tuned coarsely by a 4-bit MIM bank on each stage and finely by the control voltage through a degenerated V-to-I converter with a 7-bit offset trim and a second input that adds gain in the upper part of the control window. The V-to-I feeds the ring along two paths: the inputs' current on fast starve lines, and the offset and trim current on static starve lines that are filtered after their last noisy device. One temperature-flat reference current, vdd/3 across a res_high_po resistor, feeds the V-to-I offset, the trim and the pump. Logic in the reference domain brings the blocks up, picks the band, declares lock, tracks temperature drift with the trim and holds its codes through standby.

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

The table gives Kvco / N at mid-rail and trim 64 for every N, each at the band that the band search picks for it, from the ring sweep of the blocks bench at tt in the clean-clone `.ci/run` on e7416ba (drawn ring extracted, below). Over N = 16 to 31 it spreads by 17.3 % of its mean (30.5 % at ss and 9.2 % at ff, same run).

| N | 16 | 17 | 18 | 19 | 20 | 21 | 22 | 23 | 24 | 25 | 26 | 27 | 28 | 29 | 30 | 31 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| Kvco / N (MHz/V) | 29.17 | 27.46 | 28.84 | 27.33 | 28.80 | 27.43 | 26.18 | 28.58 | 27.39 | 26.29 | 25.28 | 27.21 | 26.24 | 25.33 | 24.49 | 26.42 |

The long starve units of the split ring make kv rise on the slow bands, where the ring is fully starved (0.68 /V on band 0 and 0.87 /V on band 15 at tt, 0.88 at most on band 6), so Kvco / N falls towards N = 31. On the fast bands at 125 C the ring's own exponent falls as vctrl rises, and the V-to-I's second input, which needs two gate-source drops before it conducts, adds gain there, so the oscillator's gain over the control window is flatter at every corner (V-to-I note). The filter is centred on the spread that remains (R 12.7 kOhm, C1 55 pF at tt). The loop's small-signal gain is the slope of the pump's charge per cycle at lock, which the detector's delayed reset brings within 4 % of the pump's current at code 01, so Icp R Kvco / N sets the bandwidth as the plan intends. The bandwidth rows are judged at every lock point the loop rests in, right after a search and at the codes that tracking reaches, with Kvco measured on the extracted ring at each point (loop model note). They hold at every corner: 1.39 to 1.82, 0.916 to 1.85 and 1.57 to 1.90 MHz at tt, ss and ff (the clean-clone `.ci/run` on e7416ba). The least is right after a search for N = 29 at ss, whose lock point sits at 0.586 vdd (design review RV28, and the failure note on the loop's gain at ss in the upper part of the control window).

## Results

The figures below come from the clean-clone `.ci/run` on commit e7416ba (empty HOME, 8 cores), with the ring and the charge pump from their extracted layouts (layout/ring.tcl and layout/charge_pump.tcl, capacitance only) and every other block from its schematic, unless the row names another source. All three configurations are SIGNOFF PASS in that run: the ring, the charge pump and assure_lock. The cells are those of a3c167a, where the V-to-I gained its second input and the filter was re-centred on it (V-to-I note, failure note on the loop's gain at ss in the upper part of the control window). `signoff sim signoff/assure_lock.toml blocks` on a3c167a printed the same blocks figures, but for the split of the V-to-I's jitter among its groups, which the noise bench regrouped after that run.

| Row | Limit | tt | ss | ff | Bench, run and source |
|---|---|---|---|---|---|
| range_low, lowest frequency of band 15 at vdd/3, worst of -40, 27, 125 C (MHz) | at most 512 | 218.2 | 159.4 | 300.3 | blocks, ring sweep, extracted layout |
| range_high, highest frequency of band 0 at 2vdd/3, worst of -40, 27, 125 C (MHz) | at least 992 | 1449 | 1151 | 1804 | blocks, ring sweep, extracted layout |
| band_overlap (% of the narrower span) | at least 10 | 57.8 | 50.2 | 63.4 | blocks, ring sweep, extracted layout |
| trim_step (% of f) | at most 1 | 0.48 | 0.39 | 0.54 | blocks, ring sweep, extracted layout |
| divider_count, miscounted N | 0 | 0 at 2158 MHz | 0 at 1629 MHz | 0 at 2754 MHz | blocks, divider schematic at 1.2 x the clamped maximum of the extracted ring |
| bandwidth_min, bandwidth_max, every resting lock point (MHz) | 0.8 to 2.2 | 1.39 to 1.82 | 0.916 to 1.85 | 1.57 to 1.90 | blocks, model with Kvco measured on the extracted ring at each lock point and the extracted pump's transfer there |
| peaking, every resting lock point (dB) | at most 2.5 | 1.88 | 1.93 | 2.18 | the same |
| the project's rows right after a search: bandwidth (MHz), peaking (dB) | 0.8 to 2.2, at most 2.5 | 1.48 to 1.71, 1.82 | 0.916 to 1.56, 1.93 | 1.71 to 1.88, 2.08 | the same, trim 64, lock points 0.446 to 0.549, 0.442 to 0.586 and 0.469 to 0.533 vdd |
| the project's rows at the codes reached: bandwidth (MHz), peaking (dB) | 0.8 to 2.2, at most 2.5 | 1.39 to 1.82, 1.88 | 0.958 to 1.85, 1.88 | 1.57 to 1.90, 2.18 | the same, 0.45, 0.5 and 0.55 vdd |
| cold_start, enable to locked, slower of N = 16 and 31 (us) | at most 30 | 14.7 | 14.2 | 14.3 | blocks, RTL around the plant of the corner (model) |
| relock, 10 ms standby from each tracking threshold, slowest (us) | at most 3 | 2.41 | 2.84 | 2.25 | blocks, RTL around the plant (model) |
| temperature_ramp, losses of lock in four ramps | 0 | 0 | 0 | 0 | blocks, RTL around the plant (model) |
| jitter, integrated from 10 kHz to 16 MHz at 992 MHz (ps rms) | at most 15 at ss | 9.21 | 9.20 | 8.41 | blocks, estimate: extracted ring and pump, other blocks schematic, loop shaping from the model (below) |
| jitter_goal, the project's own (ps rms) | at most 10 at ss | | 9.20 | | the same estimate |
| reference_spur (dBc) | at most -32 at ss | -71.9 | -73.0 | -72.1 | blocks, locked detector and pump bench with the extracted ring's Kvco, extracted pump |
| oscillator_fom, stretch, at 1 MHz from 992 MHz (dB) | at most -140 | -147.4 | -149.9 | -146.1 | blocks, estimate from the oscillator's phase noise and the V-to-I and ring power at 992 MHz |
| relock_fast, stretch (us) | at most 1.5 | 2.41 | 2.84 | 2.25 | blocks, RTL around the plant (model); missed, printed only |
| power of the blocks at 992 MHz, sum of the power bench (mW) | | 4.64 | 3.95 | 6.03 | blocks, power by block, extracted ring and pump, other blocks schematic |

The bandwidth rows hold with 0.116 MHz on bandwidth_min (ss, right after a search for N = 29), 0.30 MHz on bandwidth_max (ff, at the codes reached for N = 31) and 0.32 dB on peaking (ff). Over the three corners the bandwidth spreads by 2.07 to 1, against 2.75 to 1 between the limits (design review RV28). Relock at ss rose from 2.56 to 2.84 us with the V-to-I's second input, at N = 31 from the lower tracking threshold, which leaves 0.16 us, and the filter's higher R accounts for 0.06 us of it (model rows on the run's ss plant with R put back).

The loop, pump and trim benches of the same run hold the rows on transistors:

| Row | Limit | tt | ss | ff | Bench, run and source |
|---|---|---|---|---|---|
| lock_typical, lock | at least 1 | 1 | 1 | 1 | loop, settling run and ten transistor cycles, extracted ring and pump |
| static_phase_error, untrimmed (ps) | at most 120 | 10.38 | 12.49 | 12.05 | loop, the larger of the settling run (fitted ring stand-in, every other block on transistors, pump extracted) and the pump bench's offset at vdd/3, vdd/2 and 2vdd/3 |
| model_agreement, larger of the two runs (%) | at most 20 | 3.25 | 5.04 | 3.59 | loop, settling run and ten cycles against the model |
| power at 992 MHz, ten transistor cycles (mW) | at most 28 at tt (project goal 8) | 4.63 | 3.93 | 6.01 | loop, extracted ring and pump, other blocks schematic |
| static_phase_error_mismatch, mean and 3 sigma of 12 samples, worst of vdd/3, vdd/2 and 2vdd/3 (ps) | -120 to 120 | -57.1 to 80.3 | -87.6 to 109.7 | -34.9 to 67.8 | pump, extracted pump with 4 fF of route on each drive, other blocks schematic, fixed seeds; ss and ff are the project's row static_phase_error_mismatch_corners |
| trim_step_mismatch, mean and 3 sigma of 12 samples (%) | at most 1 | 0.53 | 0.48 | 0.55 | trim, schematic, fixed seeds; ss and ff are the project's row trim_step_mismatch_corners |
| pump_phase_offset (charge_pump.toml), worst of vdd/3, vdd/2 and 2vdd/3 (ps) | -120 to 120 | 3.8 | 5.6 | 11.0 | pump, drawn pump extracted with its switch drivers and shielded risers, 4 fF of route on each drive, detector, bias cell and filter schematic |

The ten cycles started within 0.05 MHz of 992 MHz at every corner, with first errors of -198, -199 and -203 ps and mean errors of -90, -125 and -79 ps. The settling run agrees with the model to 3.25, 2.75 and 2.82 %, and the ten cycles to 2.30, 5.04 and 3.59 %. The pump bench's offsets at vdd/3, vdd/2 and 2vdd/3 are -1.0, 3.8 and 3.1 ps at tt, -1.4, 5.6 and -0.3 ps at ss and 2.0, 5.7 and 11.0 ps at ff, and the settling run's static phase error is 10.38, 12.49 and 12.05 ps, which sets the row. The settling run ends 3 us after the step, and with the loop's gain back at the pump's current its last cycles still carry some of the step's slow tail through the filter's zero, which the lock plot shows. The longer reset widened the mismatch spread by about half (failure note on the long reset at the slow corner), which leaves 10.3 ps of margin at ss.

The power row (at most 28 mW at tt) and the project's power_goal (at most 8 mW at tt) are judged on the loop bench's ten transistor cycles (4.63 mW at tt). The blocks bench's power by block is in the datasheet. At tt the V-to-I and ring take 3.29 mW on band 1, the band that the search picks for 992 MHz at tt, and the detector and pump 224 uW, against the plan's 250 uW.

Every jitter and phase-noise figure is an estimate from simulated sensitivities and device noise, printed by the blocks bench, and none comes from a transient noise simulation. The ring's impulse sensitivity comes from charge kicks on its extracted layout, timed on the ring's own edges from a run without kicks (the ISF runs ran at 992.5, 991.9 and 992.4 MHz, and the largest gap between kick phases was 0.048, 0.048 and 0.046 of a cycle against the bench's limit of 1.5/24), with .noise of the ring at bias points of its cycle. The V-to-I, bias, filter resistor and reference driver are .noise runs on their schematics and the pump on its extraction, and the V-to-I and bias reach the ring through the gains of its four starve lines measured on the extracted ring. The loop's shaping comes from the model at the lock point on 992 MHz (N = 31, band 1 at 0.81 V and trim 61 at tt, band 0 at 0.81 V at ss, band 3 at 0.92 V at ff). The sources add as squares.

| Jitter by source, 10 kHz to 16 MHz at 992 MHz (ps rms, estimate) | tt | ss | ff |
|---|---|---|---|
| ring (extracted) | 7.50 | 7.50 | 6.88 |
| V-to-I | 3.78 | 3.39 | 3.71 |
| of which the fast diodes | 3.00 | 2.66 | 2.99 |
| of which the static path | 1.83 | 1.59 | 1.89 |
| of which the two inputs, Rd and the second input's resistors and clamp | 1.40 | 1.38 | 1.12 |
| filter resistor | 2.34 | 2.58 | 1.86 |
| reference driver | 1.52 | 1.58 | 1.18 |
| pump (extracted) | 1.84 | 2.19 | 1.35 |
| bias | 1.73 | 1.73 | 1.71 |
| total (the jitter row) | 9.21 | 9.20 | 8.41 |
| free-running ring alone, phase noise at 1 MHz (dBc/Hz) | -93.5 | -95.1 | -93.7 |
| free-running oscillator (ring, V-to-I and bias), phase noise at 1 MHz (dBc/Hz) | -92.6 | -94.4 | -92.7 |

Against the run on a070ab6 (8.14, 9.17 and 7.14 ps) the jitter rose at tt and ff, where the lock point on 992 MHz moved to a faster band (band 1 at tt, band 3 at ff), on which the ring's own phase noise at 1 MHz is 1.4 to 2 dB higher, and the larger filter resistor adds a little more. At ss, on band 0 both times, it is unchanged. The jitter goal at ss is met by 0.8 ps.

oscillator_fom is the oscillator's phase noise at 1 MHz less 20 log(992 MHz / 1 MHz), plus 10 log of the V-to-I and ring power in mW.

Block figures that no row holds, from the same run:

| Figure | tt | ss | ff |
|---|---|---|---|
| band 0 and band 15 at mid-rail, own temperature (MHz) | 1282, 281 | 1020, 208 | 1618, 390 |
| band 0 at mid-rail, slowest temperature; band 15 at mid-rail, fastest temperature (MHz) | 1280, 292 | 972, 208 | 1609, 412 |
| ring creep at fixed vctrl from 50 ns to 2 us after the start, band 0 and band 15 (%, make block-extras on e03446f, the V-to-I before its second input; not rerun) | -0.017, -0.023 | 0.041, -0.006 | -0.032, -0.030 |
| ring drift at fixed codes over -40 to 125 C (+- %) | 4.2 | 6.1 | 4.5 |
| kv at mid-rail over the bands (/V) | 0.68 to 0.88 | 0.58 to 0.83 | 0.73 to 0.89 |
| clamped ring maximum (MHz) | 1798 | 1358 | 2295 |
| pump current, default code, bias cell (uA) | 20.03 | 16.29 | 24.55 |
| transfer's slope at lock, code 01 and vdd/2 (uA) | 20.35 | 16.26 | 25.48 |
| transfer's slope over the code's current, every code and control voltage | 0.987 to 1.096 | 0.998 to 1.076 | 1.029 to 1.126 |
| detector reset and phase window (ps, ns) | 527, 1.88 | 654, 2.43 | 416, 1.45 |
| detector path skew, charge-based (ps) | 5.5 | 3.4 | 7.7 |
| enable kick into the filter (fC) | 0.130 | 0.011 | 0.030 |
| code-switch kick from 11 to 00, 01 and 10, worst over the window, into a held out (fC) | -0.28 | -0.29 | -0.31 |
| loop R (kOhm), C1 (pF), C2 with its loads (pF) | 12.7, 54.8, 5.66 | 15.2, 61.6, 5.79 | 10.7, 48.4, 5.49 |
| bandwidth and peaking at trim 64 over the tracking window (0.45 to 0.55 vdd), own temperature, Kvco from a quadratic through the sweep (MHz, dB) | 1.45 to 1.75, 1.84 | 0.95 to 1.52, 1.89 | 1.72 to 1.96, 2.08 |
| bandwidth and peaking on the plant at the codes reached, every pair of calibration and operating temperature (MHz, dB) | 1.17 to 1.99, 2.07 | 0.91 to 1.87, 1.94 | 1.33 to 2.10, 2.39 |
| plant's Kvco against the measured slope at the resting lock points, largest error (%) | 3.4 | 7.3 | 3.2 |
| trim codes reached by tracking, every pair of temperatures (plant) | 37 to 89 | 28 to 109 | 42 to 80 |
| cold start at N = 16 and N = 31 (us) | 13.8, 14.7 | 14.2, 14.1 | 13.8, 14.3 |
| relock from the lower and upper threshold, N = 31 (us) | 2.38, 2.03 | 2.84, 2.28 | 2.13, 1.56 |
| model fit: ring law, trim points (largest error, %) | 0.14, 2.82 | 0.11, 2.35 | 0.18, 2.20 |
| static filter corner (kHz) | 32 | 28 | 37 |
| static path's lags in settle, diodes and lines, fitted to the release run (ns) | 1, 1 | 1, 1 | 1, 1 |
| static current at the fall of settle after a release of pd, share of its settled value (%) | 100.3 | 100.8 | 100.1 |
| ring's change from the fall of settle to 4 us after it, transistors and plant (%) | -0.072, 0.000 | -0.150, 0.000 | -0.032, 0.000 |

The transfer's slope over the current misses the plan's 5 % at some codes and control voltages, most at code 00 and 2vdd/3 at ff (signoff/pending, pump_transfer_slope). Code 01 at vdd/2, the loop's gain in lock, is within 4 % at every corner.

Right after a search the loop rests at trim 64 while tracking is off, and at ss the lock points of the 16 N span 0.442 to 0.586 vdd. At N = 29 the ring's measured slope at 0.586 vdd is 454 MHz/V, and the state gives 0.916 MHz and 1.93 dB. At the codes reached the least is 0.958 MHz, at N = 29 and 0.55 vdd (478 MHz/V). The plant's figures over every pair of calibration and operating temperature include the corners' processes at temperatures off the corners; the largest peaking there is 2.39 dB on the ff plant and the least bandwidth 0.91 MHz on the ss plant. These are printed and not judged, as the crossing rows on signoff/pending judge the same fall of the oscillator's gain with temperature. After a release of pd the ring moves by -0.150 % at ss over the 4 us after settle falls, where the static current stands 0.8 % above its settled value at the fall, against 0.024 % before the offset grew to 520 units; the plant's static lags sit at the fit's lower end of 1 ns at every corner and give no move, which has not been traced further. A band search counts 64 reference cycles, so one fdiv edge is 1.6 % of the frequency.

The ring creeps by up to 0.04 % over the first 2 us after a start from static lines that are already settled, which is how the creep run starts, because the ring's inner nodes pump a few nA into the filtered static lines through the unit gates and the offset that this leaves across the filter resistor builds up with the filter's time constant. The loop follows it as a slow frequency drift of a tenth of a trim LSB. Every enable and standby exit starts from pd instead, which the release run of the blocks bench measures: the sequencer holds settle for 406 ns after pd falls, and the ring then moves by at most 0.15 % over the next 4 us at the three corners, and by 0.04 and -0.36 % at the crossings ss_cold and ff_hot_low (V-to-I note, run J of the corner crossings note). At ff the release run finds the lines settled from the start of its fit window, three quarters into settle, so both lags read at the fit's lower end of 1 ns.

## The drawn ring

The ring with its bank is the one drawn block. layout/ring.tcl draws it in Magic with the kit's device generators (`make layout`), and signoff/ring.toml signs it off as an analog block: DRC in the kit's KLayout deck and in Magic's full rules, LVS in netgen, extraction with capacitance only, and the row ring_range_high on the extracted ring driven by the schematic V-to-I and bias cell (bench `oscillator`). Each stage now draws its fast and static starve groups in rows of their own, and the four starve lines cross the three stages on metal1. The cell is 69.8 x 52.7 um, 3676 um2 (ring.area_um2 of the lvs check), 7.6 um taller than before. doc/cells/ring.md describes the floorplan.

![Ring layout](doc/plots/ring_layout.png)

The extraction gives each node 46 fF of wiring (44.7 fF before), each inner node 10.5 fF (sn) and 17.7 fF (sp), and the four starve lines 34, 19, 37 and 23 fF. The ring was sized on its extracted netlist. The ratio of extracted to schematic frequency was not rerun on the split ring. On the ring before it was 0.57 to 0.62 on band 0 and 0.86 to 0.90 on band 15 (oscillator bench on d8e3ea5).

Each switched-off bank group has its bottom plates tied to its node by a minimum pfet on the group's band bit, so the plates never float (doc/failures/ring_plate_hold.md).

## The loop on transistors

The whole transistor loop (N = 31, 3 us, trap with a 20 ps step, every block on transistors with the extracted ring and pump) takes 37 to 40 minutes of CPU a corner for its 3 us (below, one core each), over the 30 minutes that the specification allows. The `loop` bench therefore takes the two-run form at every corner:

- The settling run keeps every block on transistors but the ring and the divider. The ring is a current-controlled stand-in that loads the V-to-I with the ring's own starve devices on all four lines (33 fast and 30 static of each type) and runs at the frequency that the corner's sweep of the extracted ring gives for the sensed current, and the divider is a counter. The pump is off for 100 ns, the ring frequency is taken from the fdiv edges, and the pump then starts with the reference 1 ns late. It runs 3 us with a 250 ps step. Lock and the static phase error come from this run.
- Ten reference cycles run with every block on transistors and the extracted ring, started on N x 32 MHz with the reference 200 ps late, and the same window runs once more with the pump held off, which gives the ring's own phase. Every reference edge must have its fdiv edge, every fdiv period 31 ring cycles, and vctrl must move with the sign of the mean error. Power comes from this run. Two short free runs find the start point. The second is moved from the first by the 5 mV step's gain, and the ten cycles start on the secant through the two, because the step's gain reads a few percent off the gain over a larger move (failure note on the ten cycles).
- Both runs are compared with the model cycle by cycle, the ten cycles with the ring's own phase as the model's disturbance, and model_agreement is the larger of the two differences. The bench also prints the ten cycles' agreement with a model that takes the ring at its measured start frequency instead. The model's Kvco is taken from one 1 ns pump pulse into the filter on the transistor V-to-I and extracted ring (benches/kvco.py).

The whole transistor loop is the make target `make loop-transistors CORNER=tt` (and ss, ff), which builds what it needs from a clean clone. The table is from its runs at tt and ss on commit c797a37, beside a sign-off run, and at ff on 7409200 alone, whose cells are those of the sign-off above with the pump's switch drivers, with the ring and the pump extracted and one core each.

| Figure (make loop-transistors, extracted ring and pump) | tt, c797a37 | ss, c797a37 | ff, 7409200 |
|---|---|---|---|
| locked (counts and errors under 100 ps over the last 0.5 us) | 1 | 1 | 1 |
| static phase error, mean of the last 16 cycles (ps) | 8.12 | 7.10 | 7.23 |
| agreement with the model started from the run's own start frequency (%) | 2.50 | 2.41 | 1.64 |
| power over the last 0.5 us (mW) | 5.40 | 3.99 | 6.77 |
| start frequency, first phase error | 1002.4 MHz, -1037 ps | 996.7 MHz, -1027 ps | 999.8 MHz, -1050 ps |
| CPU of the 3 us run, of the whole target (s) | 2388, 2755 | 2310, 2661 | 2199, 2595 |

On the cells before the V-to-I's second input, with the transmission-gate bypasses, `make loop-transistors CORNER=tt` on c04ec8a (one core, beside that run) locked with 22.83 ps of static phase error and 5.41 mW, and agreed with the model to 1.95 %, from 1002.4 MHz and a first phase error of -1000 ps. Its 3 us run took 4574 s of CPU and the whole target 5229 s on this machine, where the sign-off's own runs also took about twice the CPU of the earlier machine (CI time note). The settling run of the sign-off gave 20.17 ps at tt on those cells. On the cells before the bypasses, with the detector's delayed reset and the pump's shielded risers, `make loop-transistors CORNER=ss` on 66e28a5 locked with 8.90 ps and 4.00 mW and agreed with the model to 3.25 %. ff was not rerun on either, and the table above is from the cells before the delayed reset. On the present cells, with the V-to-I's second input, `make loop-transistors` was not run to its end in this work; the loop bench's ten transistor cycles of the CI run above are the whole-loop figures on them.

The whole loop agrees with the model to 2.50, 2.41 and 1.64 % at tt, ss and ff, as it did with the pump's pass gates (2.52 and 2.67 % at tt and ss on b3496db), and against 11.2, 11.9 and 7.96 % on 215d55d with the model on ideal pump currents. Its static phase error is 8.12, 7.10 and 7.23 ps, where the settling run of the sign-off gives 6.57, 14.18 and 5.95 ps. On the schematic pump the whole loop agreed with the model to 3.65, 4.40 and 3.18 % (ss on 4b4b3b0, tt and ff on e275ffc) and gave 11.4, 4.0 and 10.3 ps. The loop note has the runs before.

![Ring tuning at tt](doc/plots/tuning_tt.png)

![Lock after the step at tt](doc/plots/lock_tt.png)

![Phase noise at the output by source at ss](doc/plots/phase_noise_ss.png)

The tuning, lock and phase-noise plots are drawn by `make plots` (tools/plots.py) from the folders of the clean-clone `.ci/run` sign-off run on commit e7416ba, and the layout pictures from the layouts of 39b0185, which have not changed since.

## Logic

The logic is synthesisable SystemVerilog in rtl/ (doc/logic.md), clocked by the reference, with an fdiv domain for the cycle counter and the reference watchdog. Yosys maps it to 1162 generic cells, 176 of them flops (make rtl-synth). The kit's stock OpenROAD flow takes it to a routed layout on sky130hd (flow/, doc/flow.md, `make flow`), and the `flow` bench judges the specification's slack and routing rows from the flow's own reports. In the flow bench of the clean-clone `.ci/run` on 5a6b0af the logic is 1138 standard cells with 11878 um2 of cell area on a 32618 um2 die. Setup slack is 2.090 ns at slow (ss, -40 C, 1.60 V) and 4.487 ns at fast (ff, -40 C, 1.95 V), hold slack 0.194 and 0.132 ns, with a 5 % derate, ref at 31.25 ns and fdiv at 6.75 ns, and the router ends with 0 violations. The flow took 227 s of wall time.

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

The bench also runs fifteen restart cases (tests/logic/research.py) on the typical plant and on the slow plant model/params_ss.toml. Each starts cold with tracking, drifts the ring slowly until tracking has taken the trim to 110, 127 or 0, and then restarts the loop by a new enable, a calibrate or a DIV write one N lower, nine of them at N = 31 and six at N = 27. The search must lock on the plant's nearest band within 30 us without cal_fail, and each of its trials must count within one edge of the ring settled at trim 64. Each plant's results go in a folder of their own, and a plant whose parameter file is missing fails all its cases. Cases that fail and stay in the bench are listed in tests/logic/misses.toml by module and plant, each with its reason. A listed case that passes counts as a failure, since its listing no longer holds.

## Faults

| Fault | Slip | Caught by |
|---|---|---|
| tests/faults/filter_resistor_half.patch | a label at the second filter resistor segment reads vc1, so R is half its value | typical_filter_peaking (dynamics bench) |
| tests/faults/logic_tracking_direction.patch | drift tracking steps the trim up on track_lo | logic_bench (the trim_end case) |
| tests/faults/divider_modulus_net.patch | the second divider cell takes its modulus input from the third cell's input (mod2) instead of its output (mod1), so it swallows on the wrong cycles | divider_count_alone (divider bench) |
| tests/faults/ring_switch_off_plate.patch | the via stack on each bank switch's drain stops at metal2, one via short of its plate | lvs of signoff/ring.toml |

The `dynamics` bench measures the filter's R, C1 and C2 (with what the blocks on vctrl add) on the schematic at tt and closes the loop around the committed typical plant (model/params_tt.toml, written by `make model-params` on a3c167a from the blocks bench on the extracted ring and pump and the V-to-I with its second input, with the pump's transfer at every code and the ring law quadratic in ln I), at the band and trim code that the search and tracking reach for every N and every pair of calibration and operating temperature among -40, 27 and 125 C, with Kvco from the plant. Its loop gain is the slope of the pump's transfer at mid-rail. It gives 1.17 to 1.99 MHz and 2.07 dB (clean-clone `.ci/run` on e7416ba), the blocks bench's bw_model figures at tt. The blocks bench's own rows take the ring's measured slope at the corner's own temperature instead. This bench takes seconds, so the filter fault is judged here rather than by a blocks run at every corner. On a copy of the same tree with the fault's patch it gave 4.53 dB of peaking and 0.76 MHz (the faults check of the same CI run). Its three rows (typical_filter_bandwidth_min, typical_filter_bandwidth_max, typical_filter_peaking) are the project's own and hold the specification's limits.

## Set-up and use

Two commands do all the set-up on a fresh machine with the SKY130 PDK, ngspice, xschem, Magic, Icarus and `signoff` installed:

```
make signoff     # builds the netlists and the ring's layout and runs the sign-off, the main job
make test        # installs the Python requirements (cocotb among them) and runs the tests
```

`signoff` is a tool the project needs and does not contain (read `signoff help`). Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in signoff/pending, which CI prints. CI (`.ci/run`) installs what it uses, builds the netlists from the schematics and the drawn cells' layouts from their scripts, runs `make test` and then `signoff run` on every configuration in signoff/ side by side (assure_lock.toml, kind models, and ring.toml and charge_pump.toml, kind analog), and ends with its CPU and wall time. In the clean-clone run on 5efd3d5 it took 14401 s (240 minutes) of CPU and 2073 s of wall time on 8 cores, against 371 minutes and 57 minutes on 82c2c80 (on the machine of an earlier session) and 220 minutes and 34 minutes on bd71c66 (on this machine, with the same figures: the same work moves by more than a tenth between runs here). The clean-clone run on 43356af, with the same work, took 16462 s (274 minutes) and 38.9 minutes on 8 cores. The last, on b3496db, whose pump bench locks at three points and runs its mismatch samples at ss and ff as well, took 16729 s (278 minutes) and 39.2 minutes on 8 cores, with two whole transistor loops on two of the cores beside it; it signed off the ring and the charge pump and left assure_lock SIGNOFF OPEN on bandwidth_max. The run on 8b298c0, with the pump's switch drivers and nothing else on the machine, took 16103 s (268 minutes) and 36.9 minutes on 8 cores and left assure_lock SIGNOFF OPEN on bandwidth_max and typical_filter_bandwidth_max. The run on 39b0185, with the detector's delayed reset, the transfer at every pump code and one whole transistor loop on a core beside it, took 17178 s (286 minutes) and 39.7 minutes on 8 cores and signed off all three configurations. A second clean-clone run on d50d6aa (documents only after 39b0185), alone on the machine, gave the same figures in 19531 s (325 minutes) and 43.7 minutes. The run on c04ec8a, with the V-to-I's release run and the restart cases, took 39459 s (657 minutes) and 99.0 minutes, the run on a070ab6, with the slope runs at every resting lock point, 39010 s (650 minutes) and 87.9 minutes, leaving assure_lock SIGNOFF OPEN on the three bandwidth rows then on signoff/pending, and the run on e7416ba, with the V-to-I's second input, 36202 s (603 minutes) and 90.1 minutes with two crossing runs beside it, signing off all three configurations. That is over the project's 200 minutes and 30 minutes. On two cores (`taskset -c 0,1`) the clean-clone run on 215d55d took 15090 s (251 minutes) of CPU and 127.8 minutes of wall time, over the 120 minutes that CI is given, so CI does not yet land on a machine of two cores; signoff/pending carries this as ci_cpu_time. doc/ci_time.md gives each bench's CPU, and the attempts record on CI time what each cut bought and what was weighed and left.

While designing, one bench runs at one corner with `signoff sim signoff/assure_lock.toml BENCH --corner tt`, and one block deck with `python3 -m benches.dev benches/decks/DECK.spice --corner tt` after `make dev`. `make layout` draws the ring and the pump, `make extracted` writes their extracted netlists (build/extracted/ring.spice and charge_pump.spice), `make block-extras CORNER=tt` runs the figures that no row judges (the ring's creep after a start and the pump's charge balance over the window) on both, `make pump-figures CORNER=tt` (and `PUMP=schematic`) gives the pump's own currents, mismatch at each code, leakage, enable kick, code-switch kick, spur and the extracted coupling from out and dump to every digital port on its extraction or its schematic, `make layout-plot` redraws its picture, and `python3 -m benches.oscillator --corner tt --ring build/extracted/ring.spice` runs the ring's range ends on the development headers. `make model-params` renews the logic bench's parameter set, `make rtl-lint` and `make rtl-synth` check the RTL, and `make loop-transistors CORNER=tt` runs the whole transistor loop with the extracted ring. `make flow` takes the logic through the stock OpenROAD flow. `make crossings` runs each leaf block's shortest bench at four corner crossings outside CI (slow transistors cold, fast transistors hot at low supply, and each transistor corner against the other corner's resistors and capacitors), and `make crossings BLOCKS=loop WORKERS=8` the blocks bench's loop model there. doc/crossings.md holds every result with its run. The V-to-I and the ring were run there on the present cells (run G) and miss no specification row. The loop model there (run H) misses peaking at two points and each bandwidth row at one. They stay open on signoff/pending: at 1.71 V the oscillator's gain falls by about half from -40 to 125 C (failure note on the loop's gain over temperature at the crossings, and `python3 tools/loop_spread.py PARAMS` on a run's fitted plant). Run H took Kvco from the plant's earlier power law at the codes reached, which reads high in the upper part of the window at 125 C, and was not rerun with the measured slopes.

## Layout of the repository

| Path | Contents |
|---|---|
| cells/ | leaf cells as xschem schematics, the divider and the top level as SPICE |
| layout/ | the Magic scripts of the ring and the charge pump, and their shared drawing primitives |
| rtl/ | the logic, one module a file |
| flow/ | the stock OpenROAD flow's configuration, constraints and hooks for the logic |
| benches/ | the sign-off benches, block decks and behavioural stand-ins |
| assure_lock/ | measurements, deck runner, the sampled loop model and the plant |
| model/ | the plant's committed parameter set for the logic bench |
| signoff/ | the three configurations, the locked limits and the pending list |
| doc/ | cell notes, logic, model and loop notes, design review, failures, plots |
| tests/ | pytest cases with known answers, the cocotb benches (tests/logic) and the fault patches |
| tools/ | the plot scripts, and loop_spread.py, the bandwidth spread of a fitted plant by temperature |
