# Loop model

The model has two parts. The linear sampled loop (assure_lock/model.py) gives the jitter transfer, bandwidth and peaking, and the phase-step response that the loop bench compares with transistors. The plant (assure_lock/plant.py) is a time-stepped model of every analog block around the logic. cocotb drives the RTL through it one reference period at a time, and it carries the states that a start-up, a standby or a temperature ramp moves through.

Both take their numbers from the blocks bench of the same corner. Nothing is typed in by hand.

## Detector and pump charge

The drawn pump does not deliver its DC current times the pulse width. Its switch gates and steering nodes carry their extracted capacitance, so each pulse delivers more charge than the ideal pump's, and the pump delivers a charge of its own when it is enabled. The model therefore takes the measured charge per cycle (the transfer) in place of the ideal currents.

The testbench cp_transfer holds out at vdd/3, vdd/2 and 2vdd/3, three circuits in one deck. Each has the detector (schematic), the pump (extracted, as in every sign-off bench) fed by the bias cell, and 4 fF on each of up, up_b, dn and dn_b for the route from the detector. cp_en and the detector's enable rise 20 ns before the first edge, as in the loop, and the charge over those 20 ns is the enable kick. After one cycle at zero error, fdiv takes one error a cycle in rising order: 17 errors from -1.5 ns to 1.5 ns, dense inside the reset pulse (230 ps at tt, 290 ps at ss) and sparse beyond 300 ps, where the charge is nearly straight. Each cycle lasts the loop's 31.25 ns. With 10 ns cycles the pump did not recover between pulses, and a 1.5 ns pulse carried 3 % less charge. Even at 31.25 ns a pulse remembers the ones before it: after zero-error cycles a 1.5 ns pulse carries 1.1 fC less than after another long one, so the first error is run twice and only the second counts. The charge of a cycle is the integral of the held source's current from half a cycle before the reference edge to half a cycle after it, and the error is read at the detector's inputs.

The deck runs at one icp code, its CODE placeholder, and prints the two code bits it held. The logic runs the pump at code 11 while it acquires and at the register's code once lock is declared, so the blocks bench runs the deck at codes 00, 01, 10 and 11 side by side at every corner, and the plant takes one table per code. The loop bench runs code 01, the register's default, alone.

The deck took 55 to 70 s of CPU at ss beside six to eight other ngspice runs on 8 cores. At ss a variant with 41 errors and a 50 ps maximum step (250 s of CPU), on the netlists of the clean-clone CI run on 215d55d, which hold the same extracted pump, gave charges within 0.24 fC of the deck's interpolated table at every error and every voltage (at most 4.1 % of the charge, at 300 to 350 ps), zeros within 1.2 ps and slopes at the zero within 1 %.

Mid-rail figures from the loop bench's own runs of the deck (`taskset -c 3-5 signoff sim signoff/assure_lock.toml loop --corner C` on f627927, extracted ring and pump). That deck also had errors of -150 and 150 ps, and leaving them out moves no interpolated charge by more than 0.1 fC.

| Phase error (ps) | tt (fC) | tt, DC current (fC) | ss (fC) | ss, DC current (fC) |
|---|---|---|---|---|
| -1500 | -31.69 | -30.05 | -25.94 | -24.43 |
| -200 | -5.04 | -4.02 | -4.02 | -3.25 |
| -30 | -0.73 | -0.61 | -0.41 | -0.49 |
| 0 | 0.12 | 0 | 0.31 | 0 |
| 30 | 0.99 | 0.60 | 1.09 | 0.49 |
| 200 | 5.64 | 4.01 | 5.06 | 3.26 |
| 1500 | 31.34 | 30.05 | 25.85 | 24.45 |

| Figure | tt | ss |
|---|---|---|
| DC pump current, cp_bias (uA) | 20.03 | 16.29 |
| slope at the zero, vdd/3, vdd/2, 2vdd/3 (uA) | 27.97, 28.27, 30.21 | 24.06, 24.18, 25.09 |
| zero, vdd/3, vdd/2, 2vdd/3 (ps) | -14.3, -4.4, 1.8 | -23.0, -12.9, -10.1 |
| enable kick at vdd/2 (fC) | 11.80 | 11.49 |

Inside the reset pulse each ps of error moves 1.4 to 1.5 times the DC current's charge, a pulse longer than the reset pulse carries 1.3 to 1.7 fC more than the DC current's, and beyond about 1 ns each ps adds the DC current's charge.

### At every code

The blocks bench prints the transfer's slope at its zero over the code's own current (the cp_dc currents at mid-rail, scaled to the bias cell's current as the plant's pump currents are) at vdd/3, vdd/2 and 2vdd/3 for every code, as pump_slope_ratio_codeC_lo, _mid and _hi, and the largest deviation from 1 as pump_slope_ratio_worst_pct. The target is a ratio within 5 % of 1 at every corner, code and voltage. The figures below are from `make model-params` on 36cca31 (blocks bench at tt, extracted pump, detector schematic with its present reset of 237 ps). They are interim, and the run after the detector's longer reset replaces them.

| Code | Current (uA) | Slope / current at vdd/3, vdd/2, 2vdd/3 | Zero at vdd/3, vdd/2, 2vdd/3 (ps) | Enable kick at vdd/2 (fC) |
|---|---|---|---|---|
| 00 | 10.02 | 1.54, 1.47, 1.44 | -10.1, -4.9, 13.5 | 14.36 |
| 01 | 20.03 | 1.48, 1.44, 1.40 | -6.7, -2.1, 6.9 | 14.77 |
| 10 | 30.04 | 1.45, 1.42, 1.39 | -7.6, -2.9, 4.8 | 15.21 |
| 11 | 40.06 | 1.45, 1.41, 1.38 | -6.2, -1.9, 2.7 | 15.63 |

At ss and ff the same functions of the blocks bench (pump_transfer at each code, code_kick, pump_current and cp_dc, then slope_ratios) were run on benches.dev's simulator with the extracted pump, on 449c7ef (development headers, each corner at its own temperature, interim as well):

| Code | ss, slope / current at vdd/3, vdd/2, 2vdd/3 | ff, slope / current at vdd/3, vdd/2, 2vdd/3 |
|---|---|---|
| 00 | 1.48, 1.38, 1.36 | 1.88, 1.52, 1.10 |
| 01 | 1.43, 1.37, 1.36 | 1.74, 1.56, 1.41 |
| 10 | 1.41, 1.36, 1.35 | 1.61, 1.49, 1.50 |
| 11 | 1.41, 1.36, 1.36 | 1.58, 1.49, 1.48 |

The bias cell's code 01 current was 16.29 uA at ss and 24.55 uA at ff. The excess is 38 to 54 % at every code at tt, 35 to 48 % at ss and 10 to 88 % at ff, largest at the lowest code and at vdd/3. Scaling code 01's table by the ratio of currents, as the plant did before, gave slopes within 2.4 % of the measured ones at code 11 and within 3.6 % at code 00, but the zeros at 2vdd/3 run from 2.7 ps at code 11 to 13.5 ps at code 00, which no scaling carries. The target is missed at every code (failure note on the pump's transfer at every code).

### Code switch

The testbench cp_code_kick measures the charge of the switch from code 11 to 00, 01 and 10. It holds out at vdd/3, vdd/2 and 2vdd/3 with the bias cell, the detector idle with both inputs low, the same 4 fF routes and the pump enabled, and switches icp0 and icp1 through bench inverters 58 ns after the enable. The charge into out is integrated from 2 ns before the switch to 400 ns after it, less the same window of a copy that stays at 11. While the units and the dump buffer settle the charge swings by up to 10 fC, and the difference settles within about 300 ns at tt. Positive charge raises vctrl.

| Switch | vdd/3 (fC) | vdd/2 (fC) | 2vdd/3 (fC) |
|---|---|---|---|
| 11 to 00 | -0.95 | -0.79 | -0.64 |
| 11 to 01 | -0.38 | -0.29 | -0.21 |
| 11 to 10 | -0.52 | -0.48 | -0.44 |

These are from the same run (tt, interim), about a tenth of a millivolt on vctrl. The development runs on 449c7ef above gave -0.93, -0.71 and -0.57 fC (11 to 00), -0.39, -0.26 and -0.18 fC (to 01) and -0.50, -0.44 and -0.40 fC (to 10) at ss, and -1.00, -0.85 and -0.72, -0.41, -0.33 and -0.25, -0.55, -0.52 and -0.48 fC at ff. At ss and ff as at tt the difference moved by under 0.03 fC from 300 ns after the switch to the window's end. The deck took 165 s of CPU at tt.

How the model uses it:

| Path | What it takes |
|---|---|
| phase_step (the loop bench's two runs, make loop-transistors) | the charge of each cycle from the transfer at the lock point's vctrl, interpolated between the three voltages and run on with the end slopes beyond 1.5 ns; the enable kick into vctrl at the pump's start |
| jitter_transfer and bandwidth_and_peaking | the transfer's slope at its zero as the small-signal gain in place of icp |
| blocks bench, bandwidth at trim 64 over the tracking window | the slope at each lock voltage |
| blocks bench, bandwidth at the codes reached, jitter estimate | the slope at mid-rail, and at the jitter's lock point |
| plant | a charge correction at each detector reset, from the table of the pulse's code, and the code switch's charge when the code leaves 11 |

Each cycle's charge still flows as a pulse of the DC pump current, as long as the charge needs, so that a linear transfer gives the ideal model exactly. The transfer's zero is the lock offset of detector and pump at that voltage. It agrees with the locked pump testbench at the lock voltage within 0.8 ps at every corner, so the model takes the offset from the transfer, and the loop bench prints the locked testbench's offset at the lock voltage beside it (model_pump_offset_ps against model_transfer_zero_ps).

The jitter estimate refers the pump's noise charge to phase with the slope at its lock point, since a charge moves the lock point by itself over the slope. It took icp before b1201a0, which overstated the pump's share (1.60 against 1.16 ps at ss in the CI runs on b3496db and 8b298c0, with the pump's loop gain changed between them as well).

The slope is 1.3 to 1.5 times icp, so the loop is faster than the ideal pump made it. With the pump's switch drivers it is 1.4 to 1.6 times icp (28.9, 22.3 and 38.2 uA at tt, ss and ff, clean-clone CI run on 8b298c0), and bandwidth_max is 2.83, 2.66 and 3.16 MHz. On the parameter sets of the blocks bench in the clean-clone CI run on 215d55d, with the slopes at mid-rail of the loop bench runs above (28.27, 24.18 and 32.26 uA at tt, ss and ff), the bandwidth at the codes reached rises from 1.97, 2.00 and 2.00 MHz to 2.78, 2.86 and 2.65 MHz at its widest, over the specification's 2.2 MHz at every corner, and the peaking falls from 2.10, 1.88 and 2.40 dB to 1.69, 1.46 and 2.02 dB. This was computed with reached_dynamics from those files, not by a run of the blocks bench. The dynamics bench closes the loop with code 01's slope at mid-rail from the committed typical plant.

In the plant, the pump runs on its ideal up and down currents while the detector's outputs are high, and at each reset vctrl is moved by the transfer's charge for that cycle's error, at the present vctrl, less the charge of the ideal pulses just ended. The charge is taken from the table of the code that the controls give, with no scaling between codes. A parameter set whose transfer lacks that code's table stops the plant with an error naming the code, and a file with the single table of the earlier form is refused.

When the code changes from 11 to another code, the switch's charge at the present vctrl (linear between the three voltages and held beyond them) is added to vctrl, as the enable kick is. A switch into 11, at the start of acquisition and on a loss of lock, is not measured and carries no charge. The plant's enable kick stays the cp_kick testbench's charge into the filter. A parameter set with no transfer table at all keeps the ideal pump, which only the tests use.

With the tables per code and the switch charge, the logic's model rows on the typical plant moved little against the earlier file (`make model-params` on 36cca31 and the same rows on 345f12c's file, tt, model): relock 2.53 against 2.50 us (N = 16 from low), cold start 13.97 us and no lock losses on the ramps in both.

## Plant

The plant advances in steps of one reference period. Inside a step it cuts at every reference edge, fdiv edge and detector reset, and at least every 8 ns, so that vctrl's relaxation through R into C1 (about 40 ns) is followed.

- Ring. For band b at temperature T, ln f is a quadratic in x = ln I, where I is the starve current of one ring unit. It is fitted per band and temperature to the ring sweep at trim 64 (vdd/3, 0.45, 0.5, 0.55 and 2vdd/3 at the corner's own temperature, vdd/3, vdd/2 and 2vdd/3 at the other two), and outside the fitted span of x it goes on straight with the end slopes, so the ring never slows with more current. Between -40, 27 and 125 C ln f and the current tables are blended linearly. A single power law per band, as before, missed the ring's falling exponent on the fast bands at 125 C, where the ring runs near its own speed limit, and gave Kvco up to 42 % high at ss in the upper part of the tracking window.
- V-to-I. The starve current against vctrl comes from DC sweeps at trim 0 and 127 (benches/decks/starve_table.spice, with the real bias cell), and is linear in the code between them. This carries the drop of kv with the trim code, because the offset current adds to I but not to dI/dV. The input part alone is the sweep at trim 0 less its value at 0 V.
- Static path. The offset and trim current reaches the ring through the static lines, which are filtered after their diodes, so the plant carries it as two lags in cascade. The diodes follow the current of the present code, scaled by the bias level, with tau_source, and the lines follow the diodes with tau_bypass while settle or pd is asserted and with the filter's time constant (the corner of starve_table) otherwise. pd takes the target to zero, as the clamps take the diodes and lines to the rails. A trim step in lock therefore reaches the ring with the filter's time constant, and the loop follows it as a slow frequency step, while a step made with settle high reaches it within the bypass's lags. The two lags come from the release testbench (v2i_release), which releases pd with settle held for the sequencer's 13 reference cycles and probes one ring stage's static units on each line for 4 us after settle falls. Their mean share of the settled current is fitted with the filter's time constant held. The two lags give the same response while settle is high, so the fit tells them apart only by what the diodes still move after the fall, and takes the faster as the diodes' own where that is nothing. The blocks bench prints the plant's change of the ring frequency from the fall of settle to 4 us after it beside the transistors' (model_release_drift_pct and release_drift_pct). The input's current has no filter of its own.
- Bias. It rises from 0 with a time constant of the bias cell's start-up time over ln 100.
- Detector and pump. A tri-state detector with the measured reset pulse. The pump delivers the measured up and down currents of the selected code, scaled to the bias cell's current, while cp_en is high, and each detector reset corrects the cycle's charge to the measured transfer of that code (Detector and pump charge). A code switch from 11 adds its measured charge to vctrl. phase_ok falls when a pulse lasts longer than the measured phase window. pfd_en low clears the detector, so no state survives a standby. The pump's turn-on charge (the kick) is added to vctrl when cp_en rises. The leakage on vctrl (pump off plus the preset switches, both at 125 C) flows whenever the pump is off.
- Filter. R, C1 and C2 (C2 with the blocks on vctrl) are updated exactly for a constant current over each piece. preset_mid pulls vctrl and vc1 to vdd/2 with the time constant of the preset settling figure.
- Divider. An fdiv edge comes every N ring cycles, counted from the release of div_rst_n. The crossing inside a piece is solved on a linear frequency ramp.
- Comparators. The four trip points are the means of the measured rising and falling trips, with the largest measured hysteresis. They are sampled once a step, since the cells answer in about 100 ns.

What the plant leaves out: device noise, the comparators' delay, the ring's start-up after pd, and the divider's first-cycle latency after reset.

## Parameter files

The blocks bench writes the plant's parameters of its corner to params.toml in its run folder, and the logic runs of that corner read it from there. The logic bench uses one committed set, model/params_tt.toml, written by `make model-params` from a tt run of the blocks bench. Its first line says so.

## Bandwidth at every resting lock point

The rows bandwidth_min, bandwidth_max and peaking are taken at every lock point the loop can rest in at the corner's own temperature, for every N, with Kvco measured on transistors at each point: the ring and V-to-I runs with vctrl held 0.01 vdd either side of it, on the extracted ring. The loop gain is the pump's transfer slope at that vctrl. Two states are judged, each by its own rows as well (bandwidth_after_search_min, bandwidth_after_search_max, peaking_after_search, and the same for reached).

- After a search. The band is the one nearest the target at mid-rail and trim 64, as the search picks it, and the lock point is where that band's sweep at trim 64 meets N times 32 MHz. The loop rests there while track_en is clear.
- At the codes reached. For every N the band is the one that the search picks at each of -40, 27 and 125 C (trim 64, vctrl at mid-rail, on the plant), and the trim code is the one that tracking settles on from 64 at the corner's own temperature, stepping one LSB until the lock point sits inside the tracking window. The points are 0.45, 0.5 and 0.55 vdd at that band and code.

The blocks bench also prints the plant's own figures at the codes reached over all nine pairs of calibration and operating temperature (bw_model_min_mhz, bw_model_max_mhz and peaking_model_db, Kvco from the plant, gain at mid-rail), the range of codes reached, and the plant's largest error on Kvco against the measured points (model_kvco_error_pct).

In the clean-clone `.ci/run` on e7416ba (and in `signoff sim signoff/assure_lock.toml blocks` on a3c167a, the same circuit, with the same figures), with the V-to-I's second input and the re-centred filter, the resting lock points give 1.39 to 1.82 MHz and 1.88 dB at tt, 0.916 to 1.85 MHz and 1.93 dB at ss, and 1.57 to 1.90 MHz and 2.18 dB at ff. At ss the least is right after a search for N = 29, at 0.586 vdd, where the ring's slope is 454 MHz/V, and at the codes reached it is 0.958 MHz at N = 29 and 0.55 vdd (478 MHz/V). The plant's Kvco is within 3.4, 7.3 and 3.2 % of the measured points. Its own figures at the codes reached over the nine pairs of temperatures are 1.17 to 1.99, 0.91 to 1.87 and 1.33 to 2.10 MHz with 2.07, 1.94 and 2.39 dB of peaking.
