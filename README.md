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

The table gives Kvco / N at mid-rail and trim 64 for every N, each at the band that the band search picks for it, from the ring sweep of the blocks bench at tt in the clean-clone `.ci/run` on 39b0185 (drawn ring extracted, below). Over N = 16 to 31 it spreads by 16.5 % of its mean (32.6 % at ss and 12.0 % at ff, same run), as on 5efd3d5, since the ring has not changed.

| N | 16 | 17 | 18 | 19 | 20 | 21 | 22 | 23 | 24 | 25 | 26 | 27 | 28 | 29 | 30 | 31 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| Kvco / N (MHz/V) | 27.95 | 28.69 | 27.10 | 28.45 | 27.03 | 28.44 | 27.15 | 25.97 | 28.23 | 27.10 | 26.06 | 25.09 | 26.87 | 25.94 | 25.08 | 24.27 |

The long starve units of the split ring make kv rise on the slow bands, where the ring is fully starved (0.65 /V on band 0 and 0.91 /V on band 15 at tt), so Kvco / N falls towards N = 31. The filter is centred on that spread (R 11.8 kOhm, C1 55 pF at tt). The loop's small-signal gain is the slope of the pump's charge per cycle at lock, which the detector's delayed reset brings within 4 % of the pump's current at code 01, so Icp R Kvco / N sets the bandwidth as the plan intends. The bandwidth rows are judged at every lock point the loop rests in, right after a search and at the codes that tracking reaches, with Kvco measured on the extracted ring at each point (loop model note). They hold at tt and ff (1.19 to 1.92 and 1.59 to 2.15 MHz in the clean-clone `.ci/run` on a070ab6). At ss they fail in the upper part of the control window, where the ring's exponent on the fast bands and the V-to-I's Gm fall at 125 C: 0.587 MHz right after a search for N = 29, whose lock point sits at 0.605 vdd, and 0.667 MHz at 0.55 vdd at the codes reached (design review RV28, open, and the failure note on the loop's gain at ss in the upper part of the control window).

## Results

The figures below come from the clean-clone `.ci/run` on commit a070ab6 (empty HOME, 8 cores), with the ring and the charge pump from their extracted layouts (layout/ring.tcl and layout/charge_pump.tcl, capacitance only) and every other block from its schematic, unless the row names another source. The ring and the charge pump are SIGNOFF PASS in that run, and assure_lock is SIGNOFF OPEN on bandwidth_min and the project's rows bandwidth_after_search_min and bandwidth_reached_min at ss, which stand on signoff/pending. The cells are those of the run before (c04ec8a). A run on 3841dc4 gave the same figures and failed only on the logic fault, whose run stopped on a listed case that passed (logic note). In these two runs some pairs of slope runs shared a folder name with held voltages up to 0.0004 vdd apart and ran into it at once, which moved the after-search figures at ff between runs (2.10 MHz and 3.0 % in the signoff sim run on f515879). The slope runs now sit on the naming grid (dc238fa), and `signoff sim signoff/assure_lock.toml blocks --corner ff` on dc238fa gives 1.63 to 2.06 MHz and 1.91 dB after a search and 1.5 % for the plant's Kvco, with every row at its figure here. At tt and ss the shared names joined points 0.0003 vdd apart, and the signoff sim runs and both CI runs printed the same figures there. What changed is the judgement and the model: the bandwidth rows take the ring's measured slope at every resting lock point, and the plant's ring law is quadratic in ln I, which brings its Kvco within 1.5, 5.6 and 1.4 % of the measured points at tt, ss and ff where the power law read up to 42 % high at ss. With it the jitter estimate, the power at 992 MHz at ff (band 4 is now the plant's nearest band there, band 3 before) and the model rows moved.

| Row | Limit | tt | ss | ff | Bench, run and source |
|---|---|---|---|---|---|
| range_low, lowest frequency of band 15 at vdd/3, worst of -40, 27, 125 C (MHz) | at most 512 | 214.7 | 155.6 | 298.1 | blocks, ring sweep, extracted layout |
| range_high, highest frequency of band 0 at 2vdd/3, worst of -40, 27, 125 C (MHz) | at least 992 | 1399 | 1118 | 1734 | blocks, ring sweep, extracted layout |
| band_overlap (% of the narrower span) | at least 10 | 51.2 | 44.0 | 57.0 | blocks, ring sweep, extracted layout |
| trim_step (% of f) | at most 1 | 0.52 | 0.47 | 0.55 | blocks, ring sweep, extracted layout |
| divider_count, miscounted N | 0 | 0 at 2109 MHz | 0 at 1609 MHz | 0 at 2668 MHz | blocks, divider schematic at 1.2 x the clamped maximum of the extracted ring |
| bandwidth_min, bandwidth_max, every resting lock point (MHz) | 0.8 to 2.2 | 1.19 to 1.92 | 0.587, miss, to 1.63 | 1.59 to 2.15 | blocks, model with Kvco measured on the extracted ring at each lock point and the extracted pump's transfer there |
| peaking, every resting lock point (dB) | at most 2.5 | 1.87 | 2.46 | 1.94 | the same |
| the project's rows right after a search: bandwidth (MHz), peaking (dB) | 0.8 to 2.2, at most 2.5 | 1.20 to 1.74, 1.86 | 0.587, miss, to 1.44, 2.46 | 1.63 to 2.06, 1.92 | the same, trim 64, lock points 0.469 to 0.550, 0.436 to 0.605 and 0.475 to 0.538 vdd |
| the project's rows at the codes reached: bandwidth (MHz), peaking (dB) | 0.8 to 2.2, at most 2.5 | 1.19 to 1.92, 1.87 | 0.667, miss, to 1.63, 2.24 | 1.59 to 2.15, 1.94 | the same, 0.45, 0.5 and 0.55 vdd |
| cold_start, enable to locked, slower of N = 16 and 31 (us) | at most 30 | 14.2 | 14.8 | 14.3 | blocks, RTL around the plant of the corner (model) |
| relock, 10 ms standby from each tracking threshold, slowest (us) | at most 3 | 2.50 | 2.56 | 2.28 | blocks, RTL around the plant (model) |
| temperature_ramp, losses of lock in four ramps | 0 | 0 | 0 | 0 | blocks, RTL around the plant (model) |
| jitter, integrated from 10 kHz to 16 MHz at 992 MHz (ps rms) | at most 15 at ss | 8.14 | 9.17 | 7.14 | blocks, estimate: extracted ring and pump, other blocks schematic, loop shaping from the model (below) |
| jitter_goal, the project's own (ps rms) | at most 10 at ss | | 9.17 | | the same estimate |
| reference_spur (dBc) | at most -32 at ss | -77.7 | -79.3 | -77.0 | blocks, locked detector and pump bench with the extracted ring's Kvco, extracted pump |
| oscillator_fom, stretch, at 1 MHz from 992 MHz (dB) | at most -140 | -148.4 | -149.9 | -146.6 | blocks, estimate from the oscillator's phase noise and the V-to-I and ring power at 992 MHz |
| relock_fast, stretch (us) | at most 1.5 | 2.50 | 2.56 | 2.28 | blocks, RTL around the plant (model); missed, printed only |
| power of the blocks at 992 MHz, sum of the power bench (mW) | | 5.42 | 4.01 | 6.80 | blocks, power by block, extracted ring and pump, other blocks schematic |

At ss bandwidth_min fails, and the peaking after a search for N = 29 leaves 0.04 dB. At tt and ff the margins are 0.39 MHz on bandwidth_min (tt), 0.05 MHz on bandwidth_max (ff) and 0.56 dB on peaking (ff). The bandwidth spreads by 2.8 to 1 at ss alone, more than the 2.75 to 1 between the limits, so no re-centring of the filter can meet both bandwidth rows there. The spread comes from the oscillator's gain (design review RV28).

The loop, pump and trim benches of the same run hold the rows on transistors:

| Row | Limit | tt | ss | ff | Bench, run and source |
|---|---|---|---|---|---|
| lock_typical, lock | at least 1 | 1 | 1 | 1 | loop, settling run and ten transistor cycles, extracted ring and pump |
| static_phase_error, untrimmed (ps) | at most 120 | 20.17 | 7.57 | 16.03 | loop, the larger of the settling run (fitted ring stand-in, every other block on transistors, pump extracted) and the pump bench's offset at vdd/3, vdd/2 and 2vdd/3 |
| model_agreement, larger of the two runs (%) | at most 20 | 3.39 | 3.99 | 2.21 | loop, settling run and ten cycles against the model |
| power at 992 MHz, ten transistor cycles (mW) | at most 28 at tt (project goal 8) | 5.41 | 4.00 | 6.78 | loop, extracted ring and pump, other blocks schematic |
| static_phase_error_mismatch, mean and 3 sigma of 12 samples, worst of vdd/3, vdd/2 and 2vdd/3 (ps) | -120 to 120 | -55.3 to 80.9 | -83.0 to 110.4 | -33.8 to 68.5 | pump, extracted pump with 4 fF of route on each drive, other blocks schematic, fixed seeds; ss and ff are the project's row static_phase_error_mismatch_corners |
| trim_step_mismatch, mean and 3 sigma of 12 samples (%) | at most 1 | 0.55 | 0.51 | 0.55 | trim, schematic, fixed seeds; ss and ff are the project's row trim_step_mismatch_corners |
| pump_phase_offset (charge_pump.toml), worst of vdd/3, vdd/2 and 2vdd/3 (ps) | -120 to 120 | 4.3 | 6.3 | 12.2 | pump, drawn pump extracted with its switch drivers and shielded risers, 4 fF of route on each drive, detector, bias cell and filter schematic |

The ten cycles started within 0.03 MHz of 992 MHz at every corner, with first errors of -204, -202 and -201 ps and mean errors of -106, -128 and -76 ps. The settling run agrees with the model to 1.31, 2.32 and 1.13 %, so the ten cycles give model_agreement at every corner. The pump bench's offsets at vdd/3, vdd/2 and 2vdd/3 are -0.7, 4.2 and 4.3 ps at tt, -0.9, 6.3 and 1.7 ps at ss and 2.0, 6.2 and 12.2 ps at ff, and the settling run's static phase error is 20.17, 7.57 and 16.03 ps, which sets the row. The settling run ends 3 us after the step, and with the loop's gain back at the pump's current its last cycles still carry some of the step's slow tail through the filter's zero, which the lock plot shows. The longer reset widened the mismatch spread by about half (failure note on the long reset at the slow corner), which leaves 9.6 ps of margin at ss.

The power row (at most 28 mW at tt) and the project's power_goal (at most 8 mW at tt) are judged on the loop bench's ten transistor cycles (5.41 mW at tt). The blocks bench's power by block is in the datasheet. At tt the V-to-I and ring take 4.06 mW on band 2, the band that the search picks for 992 MHz at tt, and the detector and pump 224 uW, against the plan's 250 uW.

Every jitter and phase-noise figure is an estimate from simulated sensitivities and device noise, printed by the blocks bench, and none comes from a transient noise simulation. The ring's impulse sensitivity comes from charge kicks on its extracted layout, timed on the ring's own edges from a run without kicks (the ISF runs ran at 993.6, 992.4 and 994.1 MHz, and the largest gap between kick phases was 0.046, 0.048 and 0.045 of a cycle against the bench's limit of 1.5/24), with .noise of the ring at bias points of its cycle. The V-to-I, bias, filter resistor and reference driver are .noise runs on their schematics and the pump on its extraction, and the V-to-I and bias reach the ring through the gains of its four starve lines measured on the extracted ring. The loop's shaping comes from the model at the lock point on 992 MHz (N = 31, band 2 at 0.99 V at tt, band 0 at 0.80 V at ss, band 4 at 1.02 V at ff). The sources add as squares.

| Jitter by source, 10 kHz to 16 MHz at 992 MHz (ps rms, estimate) | tt | ss | ff |
|---|---|---|---|
| ring (extracted) | 6.62 | 7.63 | 5.71 |
| V-to-I | 3.49 | 3.32 | 3.30 |
| of which the fast diodes | 2.92 | 2.63 | 2.89 |
| of which the static path | 1.69 | 1.72 | 1.41 |
| of which the input and Rd | 0.88 | 1.08 | 0.78 |
| filter resistor | 2.06 | 2.46 | 1.83 |
| reference driver | 1.34 | 1.49 | 1.15 |
| pump (extracted) | 1.62 | 2.06 | 1.31 |
| bias | 1.32 | 1.54 | 1.03 |
| total (the jitter row) | 8.14 | 9.17 | 7.14 |
| free-running ring alone, phase noise at 1 MHz (dBc/Hz) | -95.5 | -95.0 | -95.1 |
| free-running oscillator (ring, V-to-I and bias), phase noise at 1 MHz (dBc/Hz) | -94.6 | -94.4 | -93.9 |

Against the run on c04ec8a (7.55, 9.01 and 7.32 ps) the jitter moved with the plant's Kvco at the lock point, which the power law had read high, so the loop now suppresses the oscillator's own noise over a narrower band at tt and ss. At ff the lock point moved to band 4. The jitter goal at ss is met by 0.8 ps.

oscillator_fom is the oscillator's phase noise at 1 MHz less 20 log(992 MHz / 1 MHz), plus 10 log of the V-to-I and ring power in mW.

Block figures that no row holds, from the same run:

| Figure | tt | ss | ff |
|---|---|---|---|
| band 0 and band 15 at mid-rail, own temperature (MHz) | 1325, 292 | 1024, 209 | 1696, 412 |
| band 0 at mid-rail, slowest temperature; band 15 at mid-rail, fastest temperature (MHz) | 1283, 292 | 1008, 209 | 1601, 414 |
| ring creep at fixed vctrl from 50 ns to 2 us after the start, band 0 and band 15 (%, make block-extras on e03446f) | -0.017, -0.023 | 0.041, -0.006 | -0.032, -0.030 |
| ring drift at fixed codes over -40 to 125 C (+- %) | 6.7 | 9.5 | 7.3 |
| kv at mid-rail over the bands (/V) | 0.65 to 0.91 | 0.48 to 0.74 | 0.75 to 0.99 |
| clamped ring maximum (MHz) | 1757 | 1341 | 2223 |
| pump current, default code, bias cell (uA) | 20.03 | 16.29 | 24.55 |
| transfer's slope at lock, code 01 and vdd/2 (uA) | 20.35 | 16.26 | 25.48 |
| transfer's slope over the code's current, every code and control voltage | 0.987 to 1.096 | 0.998 to 1.076 | 1.029 to 1.126 |
| detector reset and phase window (ps, ns) | 527, 1.88 | 654, 2.43 | 416, 1.45 |
| detector path skew, charge-based (ps) | 5.5 | 3.4 | 7.7 |
| enable kick into the filter (fC) | 0.130 | 0.011 | 0.030 |
| code-switch kick from 11 to 00, 01 and 10, worst over the window, into a held out (fC) | -0.28 | -0.29 | -0.31 |
| loop R (kOhm), C1 (pF), C2 with its loads (pF) | 11.8, 54.9, 3.72 | 14.1, 61.7, 3.98 | 9.9, 48.4, 3.48 |
| bandwidth and peaking at trim 64 over the tracking window (0.45 to 0.55 vdd), own temperature, Kvco from a quadratic through the sweep (MHz, dB) | 1.18 to 1.80, 1.88 | 0.71 to 1.46, 2.15 | 1.58 to 2.11, 1.95 |
| bandwidth and peaking on the plant at the codes reached, every pair of calibration and operating temperature (MHz, dB) | 0.80 to 2.06, 2.47 | 0.64 to 1.98, 2.32 | 0.95 to 2.13, 2.78 |
| plant's Kvco against the measured slope at the resting lock points, largest error (%) | 1.5 | 5.6 | 1.4 |
| trim codes reached by tracking, every pair of temperatures (plant) | 51 to 74 | 38 to 92 | 64 to 68 |
| cold start at N = 16 and N = 31 (us) | 14.2, 13.9 | 13.9, 14.8 | 14.3, 14.2 |
| relock from the lower and upper threshold, N = 31 (us) | 2.50, 1.69 | 2.56, 2.22 | 2.28, 1.88 |
| model fit: ring law, trim points (largest error, %) | 0.10, 3.05 | 0.05, 3.62 | 0.11, 2.18 |
| static filter corner (kHz) | 32 | 28 | 37 |
| static path's lags in settle, diodes and lines, fitted to the release run (ns) | 5.9, 10.6 | 45.3, 45.5 | 1, 1 |
| static current at the fall of settle after a release of pd, share of its settled value (%) | 100.3 | 99.9 | 100.1 |
| ring's change from the fall of settle to 4 us after it, transistors and plant (%) | -0.021, 0.000 | 0.024, 0.019 | 0.012, 0.000 |

The transfer's slope over the current misses the plan's 5 % at some codes and control voltages, most at code 00 and 2vdd/3 at ff (signoff/pending, pump_transfer_slope). Code 01 at vdd/2, the loop's gain in lock, is within 4 % at every corner.

Right after a search the loop rests at trim 64 while tracking is off, and at ss the lock points of the 16 N span 0.436 to 0.605 vdd. At N = 29 the ring's measured slope at 0.605 vdd is 300 MHz/V, and the state gives 0.587 MHz and 2.46 dB, under the bandwidth row and 0.04 dB inside the peaking row. At the codes reached the least is 0.667 MHz, at N = 29 and 0.55 vdd (351 MHz/V). The plant's figures over every pair of calibration and operating temperature include the corners' processes at temperatures off the corners, where the fast transistors at 1.89 V and 125 C give 2.78 dB of peaking and the slow ones at 1.71 V and 125 C 0.64 MHz. These are printed and not judged, as the crossing rows on signoff/pending judge the same fall of the oscillator's gain with temperature.

The ring creeps by up to 0.04 % over the first 2 us after a start from static lines that are already settled, which is how the creep run starts, because the ring's inner nodes pump a few nA into the filtered static lines through the unit gates and the offset that this leaves across the filter resistor builds up with the filter's time constant. The loop follows it as a slow frequency drift of a tenth of a trim LSB. Every enable and standby exit starts from pd instead, which the release run of the blocks bench measures: the sequencer holds settle for 406 ns after pd falls, and the ring then moves by at most 0.024 % over the next 4 us at the three corners, and by 0.13 and -0.25 % at the crossings ss_cold and ff_hot_low (V-to-I note). At ff the release run finds the lines settled from the start of its fit window, three quarters into settle, so both lags read at the fit's lower end of 1 ns.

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

On the cells of the CI run above, with the transmission-gate bypasses, `make loop-transistors CORNER=tt` on c04ec8a (one core, beside that run) locked with 22.83 ps of static phase error and 5.41 mW, and agreed with the model to 1.95 %, from 1002.4 MHz and a first phase error of -1000 ps. Its 3 us run took 4574 s of CPU and the whole target 5229 s on this machine, where the sign-off's own runs also took about twice the CPU of the earlier machine (CI time note). The settling run of the sign-off gives 20.17 ps at tt on the same cells. On the cells before the bypasses, with the detector's delayed reset and the pump's shielded risers, `make loop-transistors CORNER=ss` on 66e28a5 locked with 8.90 ps and 4.00 mW and agreed with the model to 3.25 %. ff was not rerun on either, and the table above is from the cells before the delayed reset.

The whole loop agrees with the model to 2.50, 2.41 and 1.64 % at tt, ss and ff, as it did with the pump's pass gates (2.52 and 2.67 % at tt and ss on b3496db), and against 11.2, 11.9 and 7.96 % on 215d55d with the model on ideal pump currents. Its static phase error is 8.12, 7.10 and 7.23 ps, where the settling run of the sign-off gives 6.57, 14.18 and 5.95 ps. On the schematic pump the whole loop agreed with the model to 3.65, 4.40 and 3.18 % (ss on 4b4b3b0, tt and ff on e275ffc) and gave 11.4, 4.0 and 10.3 ps. The loop note has the runs before.

![Ring tuning at tt](doc/plots/tuning_tt.png)

![Lock after the step at tt](doc/plots/lock_tt.png)

![Phase noise at the output by source at ss](doc/plots/phase_noise_ss.png)

The tuning, lock and phase-noise plots are drawn by `make plots` (tools/plots.py) from the folders of the clean-clone `.ci/run` sign-off run on commit 39b0185, and the layout pictures from the layouts of the same commit.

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

The `dynamics` bench measures the filter's R, C1 and C2 (with what the blocks on vctrl add) on the schematic at tt and closes the loop around the committed typical plant (model/params_tt.toml, written by `make model-params` on f515879 from the blocks bench on the extracted ring and pump, with the pump's transfer at every code and the ring law quadratic in ln I), at the band and trim code that the search and tracking reach for every N and every pair of calibration and operating temperature among -40, 27 and 125 C, with Kvco from the plant. Its loop gain is the slope of the pump's transfer at mid-rail. It gives 0.80 to 2.06 MHz and 2.47 dB (clean-clone `.ci/run` on a070ab6), the blocks bench's bw_model figures at tt, where the least bandwidth and the most peaking come from operation at 125 C with the typical process. The blocks bench's own rows take the ring's measured slope at the corner's own temperature instead. This bench takes seconds, so the filter fault is judged here rather than by a blocks run at every corner. On a copy of the same tree with the fault's patch it gave 4.79 dB of peaking and 0.72 MHz (`signoff sim signoff/assure_lock.toml dynamics`). Its three rows (typical_filter_bandwidth_min, typical_filter_bandwidth_max, typical_filter_peaking) are the project's own and hold the specification's limits.

## Set-up and use

Two commands do all the set-up on a fresh machine with the SKY130 PDK, ngspice, xschem, Magic, Icarus and `signoff` installed:

```
make signoff     # builds the netlists and the ring's layout and runs the sign-off, the main job
make test        # installs the Python requirements (cocotb among them) and runs the tests
```

`signoff` is a tool the project needs and does not contain (read `signoff help`). Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in signoff/pending, which CI prints. CI (`.ci/run`) installs what it uses, builds the netlists from the schematics and the drawn cells' layouts from their scripts, runs `make test` and then `signoff run` on every configuration in signoff/ side by side (assure_lock.toml, kind models, and ring.toml and charge_pump.toml, kind analog), and ends with its CPU and wall time. In the clean-clone run on 5efd3d5 it took 14401 s (240 minutes) of CPU and 2073 s of wall time on 8 cores, against 371 minutes and 57 minutes on 82c2c80 (on the machine of an earlier session) and 220 minutes and 34 minutes on bd71c66 (on this machine, with the same figures: the same work moves by more than a tenth between runs here). The clean-clone run on 43356af, with the same work, took 16462 s (274 minutes) and 38.9 minutes on 8 cores. The last, on b3496db, whose pump bench locks at three points and runs its mismatch samples at ss and ff as well, took 16729 s (278 minutes) and 39.2 minutes on 8 cores, with two whole transistor loops on two of the cores beside it; it signed off the ring and the charge pump and left assure_lock SIGNOFF OPEN on bandwidth_max. The run on 8b298c0, with the pump's switch drivers and nothing else on the machine, took 16103 s (268 minutes) and 36.9 minutes on 8 cores and left assure_lock SIGNOFF OPEN on bandwidth_max and typical_filter_bandwidth_max. The run on 39b0185, with the detector's delayed reset, the transfer at every pump code and one whole transistor loop on a core beside it, took 17178 s (286 minutes) and 39.7 minutes on 8 cores and signed off all three configurations. A second clean-clone run on d50d6aa (documents only after 39b0185), alone on the machine, gave the same figures in 19531 s (325 minutes) and 43.7 minutes. The run on c04ec8a, with the V-to-I's release run and the restart cases, took 39459 s (657 minutes) and 99.0 minutes, and the run on a070ab6, with the slope runs at every resting lock point, 39010 s (650 minutes) and 87.9 minutes, leaving assure_lock SIGNOFF OPEN on the three bandwidth rows of signoff/pending. That is over the project's 200 minutes and 30 minutes. On two cores (`taskset -c 0,1`) the clean-clone run on 215d55d took 15090 s (251 minutes) of CPU and 127.8 minutes of wall time, over the 120 minutes that CI is given, so CI does not yet land on a machine of two cores; signoff/pending carries this as ci_cpu_time. doc/ci_time.md gives each bench's CPU, and the attempts record on CI time what each cut bought and what was weighed and left.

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
