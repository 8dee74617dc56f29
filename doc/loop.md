# Loop bench

The loop bench closes the PLL at N = 31 (992 MHz from 32 MHz) at one corner and compares it with the sampled model. It runs as the command bench `loop` (benches/loop.py). The IP is the hand-written top level cells/pll.spice around the netlists of the leaf schematics in cells/, with the kit's sky130_fd_sc_hd buffers as the reference, code and enable drivers and 100 fF on clk_out. Each transient starts with the pump and detector off for 100 ns, and fdiv edges in that time give the start frequency. The pump then starts 20 ns before an fdiv edge, with the reference placed so that the first phase error is the step.

## Lock point

We measure only what the loop uses. Mid-rail runs of the ring_tune deck, starting at the band that the band law predicts, walk to the band whose mid-rail frequency is nearest 992 MHz, as the band search picks it. That band's tuning curve is then run at vdd/3, vdd/2 and 2vdd/3 (the blocks bench's window points) at the corner's own temperature and trim 64, and the start vctrl is interpolated at 992 MHz. At tt this takes two or three mid-rail runs and three curve runs, where the first loop bench ran the whole ring sweep of the blocks bench.

## Two runs

The whole loop on transistors takes one to one and a half hours of CPU for 3 us, so the sign-off bench uses two shorter runs. The model's measurements and the ten cycles run beside the settling run, and each corner holds at most three ngspice processes at a time.

| Block | Settling run | Ten cycles | Whole transistor run |
|---|---|---|---|
| bias, pfd, charge_pump, loop_filter, control_ref, window_comparator, out_buffer | transistors | transistors | transistors |
| v2i | transistors | transistors | transistors |
| ring | current-controlled stand-in fitted at the corner to the extracted ring | extracted ring | extracted ring |
| divider | counter stand-in | transistors | transistors |
| Length, method | 3 us, trap, 250 ps step | 100 ns trial, then 100 ns and 12 reference cycles twice (pump held off, and the step), trap, 20 ps step | 3 us, trap, 20 ps step |

The settling run replaces the ring by a stand-in that loads istarve_p and istarve_n with the ring's own 84 starve pfets and 84 starve nfets (benches/behavioural/ring_starve_load.spice, held equal to the ring by a test). Their drains are held at 0.75 vdd and 0.25 vdd, and the mean of the two sensed currents sets the frequency of a d_osc. Its table pairs the current that the transistor v2i drives into that load (deck loop_v2i_load, DC sweep of vctrl) with the ring_tune frequency at the same vctrl, so the stand-in follows the ring bench at that corner while the v2i, its mirror filter and every load on vctrl stay on transistors. The divider is a d_fdiv counter on the stand-in's digital p1. Nothing analog switches at the ring rate, which is why the run can take 250 ps steps. At tt, 250 ps steps gave a static phase error of 11.70 ps against 11.85 ps with 100 ps steps, and no cycle differed by more than 2.7 ps.

The ten cycles start in lock. vctrl starts at the ring curve's point for N x Fref and is moved once onto N x Fref by a trial run of 100 ns, with the 5 mV step's Kvco. The window of the ten cycles then runs twice on transistors, on the same timing. In the first run the pump stays off. In the second the pump starts 20 ns before an fdiv edge, with the reference 200 ps late on that edge. The timing of both comes from the trial run's fdiv edges, scaled from the divider's release to the new frequency, so the first error is measured rather than set (220 ps at tt). We check that every reference cycle holds one fdiv edge and every fdiv period 31 ring edges, that vctrl moves with the sign of the mean error, and we compare the phase error of each cycle with the model.

The run with the pump held off gives the ring's own phase over the ten cycles, which the model takes as its disturbance. While the bottom plates of the switched-off bank units floated, they settled for microseconds after the ring's start (doc/failures/loop_ring_start_drift.md) and the free phase drifted by 120 to 470 ps over the ten cycles. With the plates tied to their node by the followers it drifts by -11 to +7 ps, and the bench also prints the agreement with a model that takes the ring at its measured start frequency instead (cycles_agreement_constant_pct), which comes out within 1.3 points of the other.

## Oscillator gain

Kvco is measured on the transistor v2i and ring, with the bias cell, the band and trim codes of the lock point and the loop filter on vctrl (benches/kvco.py). Two forms are run.

- Step (deck kvco_step). vctrl is driven through a res_high_po_0p35 of about 1 kOhm and moved by 5 mV at 60 ns, so it settles in a few nanoseconds. The ring frequency at p1 is read over 30 ns before the step and over 30 ns from 10 ns after it, against the mean vctrl over the same edges. A step up and a step down, centred on the lock point, are averaged, because the ring still drifts after its start (see the failure note on the ring's start drift) and the drift enters the two steps with opposite signs.
- Pump pulse (deck kvco_kick). vctrl carries the loop filter alone and takes one pulse of the pump current for 1 ns at 40 ns, as in the first cycle of a 1 ns phase step. A run without the pulse is the reference. The extra ring cycles by 200 ns, over the integral of the extra vctrl from 40 to 200 ns, is the gain. The drift is the same in both runs and cancels. A pulse of either sign is run.

The model takes the pump-pulse gain, because it is the gain that the proportional path of the loop sees. The step gain is printed beside it.

| Figure (tt, 27 C, band 2, trim 64, vctrl 1.0099 V) | MHz/V | Run |
|---|---|---|
| ring_tune curve, derivative of a quadratic through five points (before the window was cut to three) | 517.4 | ring_curve runs of the loop bench |
| vctrl held at 1.0074 and 1.0124 V, same 30 ns windows | 518.5 | kvco_step without a step, development run |
| step, up and down averaged (up / down) | 536.5 (619.3 / 453.8) | kvco_step, make loop-transistors |
| step with the mirror filter bypassed (settle = 1) | 520.2 | kvco_step, development run |
| pump pulse, up and down averaged (up / down) | 565.7 (565.3 / 566.0) | kvco_kick, development run |
| inside the settling run, fdiv periods against their mean vctrl | 582.0 | settling run, signoff sim loop, tt |
| static curve applied to the settling run's own vctrl | 524.5 | the same run, stand-in table |

### Why the DC sweep reads low

The DC sweep is not wrong about the static gain. The held runs and the ring_tune curve agree within 0.3 %. The ring_tune window (rising edges 4 to 14 of p1) sits in the ring's start-up, where the frequency is still about 0.8 % above its settled value, so the sweep reads the absolute frequency high but the slope right. That is why the loop's free run at the start vctrl gives 985.2 MHz against 992 MHz.

The gain that the loop sees is larger because the v2i responds more to fast movement of vctrl than to slow. Three facts show it.

- A step read 10 to 40 ns later gives 3.7 % more than the static gain, and most of that (536.5 against 520.2) goes away with the mirror filter bypassed. We take this to be vctrl coupling through the clamp onto the filtered unit gates (nb), which hold the change for the filter's time constant of several microseconds.
- A 1 ns pump pulse, read over 160 ns, gives 9 % more than the static gain. Its vctrl moves by about 7.5 mV within a nanosecond and decays over R C2 (47 ns). We take this to be the input device, which works in weak inversion and whose degeneration acts through the capacitance of its source node, so the fast part of each pulse sees more transconductance than the DC transfer. This has not been separated by a run yet. The gain read at shorter times after the pulse is lower (368 MHz/V at 20 ns, 532 MHz/V at 60 ns), so the ring also lags vctrl by several nanoseconds.
- Inside the settling run, where the ring is a memoryless function of the starve current, fdiv periods give 582 MHz/V, while the same stand-in table applied to that run's vctrl gives 524.5 MHz/V. The 11 % extra therefore comes from the transistor v2i under the loop's own vctrl waveform.

The whole transistor run gives 624 MHz/V read in the same way, close to the first transistor loop's 628 MHz/V. That figure is the gain under the loop's own vctrl waveform, with the ring's lag and its start drift in it, and not a fault of the sweep.

## Agreement with the model

The model (the sampled loop of the model's phase_step) is built from the pump current of the cp_bias deck (two operating points with the bias cell), R, C1 and C2 of the filter_ac deck with the vctrl_load capacitance added to C2, the detector and pump's charge per cycle and enable kick from the cp_transfer deck at the lock point's vctrl (model note, Detector and pump charge) and the pump-pulse Kvco. The kick enters vctrl when the pump starts, 20 ns before the first edge. The locked pump deck's offset, interpolated at the lock voltage between its locks at vdd/3, vdd/2 and 2vdd/3, is printed beside the transfer's zero. Before the drawn pump the model took ideal up and down currents with the locked pump deck's offset at vdd/2 and no kick, and every table of this note before the section Agreement on the drawn pump was made with that model. The settling run's comparison starts the model from the run's own start frequency and first phase error. The ten cycles' comparison starts it from their first phase error and drives it with the ring's free phase, cycle by cycle. agreement_pct is the largest difference between the measured and modelled phase error of any cycle, as a share of the run's step. The sign-off figure is the larger of the settling run's (1 ns step, 3 us) and the ten cycles' (200 ps step).

Figures from `signoff sim signoff/assure_lock.toml loop --corner tt` on the schematics. The first run took the model's Kvco from the step, the second from the pump pulse.

| Figure | First run (step Kvco) | Second run (pump-pulse Kvco) | Limit |
|---|---|---|---|
| locked | 1 | 1 | 1 |
| static_phase_error_ps (settling run) | 12.5 | 12.5 | 120 |
| settling_agreement_pct | 15.6 | 16.0 | |
| cycles_agreement_pct | 57.7 | 60.4 | |
| agreement_pct | 57.7 | 60.4 | 20 |
| power_mw (ten cycles) | 2.63 | 2.63 | 28 |
| settling start frequency (MHz) | 992.0 | 992.0 | |
| cycles trial and start frequency (MHz) | 985.2, 991.8 | 985.2, 991.4 | |
| cycles mean error (ps), vctrl change (mV) | -168.5, -1.78 | -134.0, -1.26 | |
| settling run CPU (s) | 747 | 877 | |
| ten cycles CPU, with the trial run (s) | 1062 | 1061 | |
| whole bench CPU, wall (s) | 2318, 2378 | 2508, 2534 | |

These runs were made before the pump's enable kick was removed (doc/failures/pump-enable-kick.md) and before the V-to-I's segmented trim, and the table keeps them as they were. The sign-off run's figures on the final cells are in the README.

In these runs model_agreement was missed at tt. Both comparisons are largest in the cycles just after the detector and pump are enabled, where vctrl moves before any detector pulse and the first cycle acts long. The failure note on the pump-enable disagreement has the waveforms. After those cycles the settling run follows the model within about 20 ps.

In these runs the bench held one ngspice process at a time. Its CPU was about 40 minutes a corner at tt, of which the settling run is 12 to 15 and the ten cycles with their trial run 18. ss and ff were not run in this round.

With the free-running phase as the model's disturbance (doc/attempts/model_agreement.md), `signoff sim` of the loop bench on commit ec78c6e gave the figures below. That bench stopped on a missing attribute after every run had finished, and the figures were computed from its run folders with the repaired bench. The sign-off figures are in the README.

| Figure | tt | ss | ff |
|---|---|---|---|
| locked | 1 | 1 | 1 |
| static_phase_error_ps (settling run) | 11.7 | 23.0 | 7.0 |
| settling_agreement_pct | 4.4 | 5.6 | 4.5 |
| cycles_agreement_pct | 7.5 | 4.3 | 7.1 |
| free drift over the ten cycles (ps) | -297 | -469 | -119 |
| first error of the ten cycles (ps) | -220 | -232 | -201 |
| Kvco from the pump pulse (MHz/V) | 686 | 531 | 733 |
| power_mw (ten cycles) | 2.71 | 2.28 | 3.43 |
| wall time with three processes, beside other runs (min) | 21 | 18 | 21 |

The CPU of a corner is about 50 minutes: settling run 10, each 475 ns transistor run 15 to 17, trial run 4, the model's measurements 8. This is twice the plan's 25 minutes.

That CPU was read on a machine that ran far more processes than cores. In a `signoff run` on a clone of commit 68efeb9, where every ngspice run of every bench waits for a core of one shared pool of 8, the loop bench's runs added up to 1499, 1416 and 1692 s of CPU at tt, ss and ff (each 475 ns transistor run 410 to 515 s, the settling run 278 to 311 s, the trial run 94 to 123 s, the locked pump deck 96 to 103 s), and the bench's wall time was 1470, 1370 and 1599 s from the start of the sign-off. A `make loop-transistors` run on one more core went on beside it. The figures were those of the 5be016b run.

## Whole transistor run

`make loop-transistors CORNER=tt` runs the same lock point and model measurements on the development headers, then the loop with every block on transistors, 3 us, trap with a 20 ps step, reference 1 ns late. It writes its figures to build/loop/CORNER/transistors.txt.

It was run once at tt, on the schematics, with the model's Kvco still taken from the step. The agreement with the pump-pulse Kvco was then computed from the same waveform.

| Figure (make loop-transistors CORNER=tt) | Value |
|---|---|
| band, start vctrl | 2, 1.0099 V |
| start frequency from the free run, first phase error | 985.19 MHz, -1026 ps |
| locked (counts and errors under 100 ps over the last 0.5 us) | 1 |
| static phase error, mean of the last 16 cycles | -8.3 ps (8.3 ps as printed) |
| power over the last 0.5 us | 2.63 mW |
| agreement with the model, Kvco 536.5 MHz/V from the step (as printed) | 24.6 %, at cycle 19 |
| agreement with the model, Kvco 565.7 MHz/V from the pump pulse | 18.4 %, at cycle 19 |
| Kvco from fdiv periods against their mean vctrl | 624 MHz/V |
| CPU of the 3 us run, of the whole target | 5200 s, 5900 s |

The loop locked. It peaked at +914 ps after 12 cycles, where the model with the pump-pulse Kvco peaks at +1078 ps, and the largest difference (184 ps) falls on the way down. The first cycle moved less than the model (from -1026 to -892 ps against -715 ps), as in the first transistor loop. The run's CPU was 1.5 times that of the first transistor loop on a machine loaded near 11 on 8 cores.

The target was run again at tt on commit 5f33af1, on the same schematics as the sign-off runs of that day (segmented trim, no enable kick, multi-unit starve mirrors), on the development headers:

| Figure (make loop-transistors CORNER=tt, 5f33af1) | Value |
|---|---|
| band, start vctrl | 1, 0.7843 V |
| start frequency from the free run, first phase error | 990.63 MHz, -1014 ps |
| locked (counts and errors under 100 ps over the last 0.5 us) | 1 |
| static phase error, mean of the last 16 cycles (as printed) | 19.1 ps |
| power over the last 0.5 us | 2.71 mW |
| agreement with the model, Kvco 686.2 MHz/V from the pump pulse | 17.8 % |
| Kvco from the 5 mV step (up, down), from the DC sweep | 672.5 (776.4, 568.6), 641.9 MHz/V |
| CPU of the 3 us run, of the whole target | 2495 s, 2791 s |

The loop locked. Its agreement with a model started from one constant frequency is 17.8 %, inside the 20 % of model_agreement, though the sign-off row takes the bench's two runs and not this one. Its static phase error is 19.1 ps against 11.7 ps in the settling run, where the ring and the divider are stand-ins. For its first 25 minutes the run shared the machine with a `signoff run` on 8 cores.

## On the drawn ring

Every run below has the ring from its extracted layout (signoff/ring.toml, Magic extraction with capacitance only), with the bank plates tied to their nodes by the followers, the 19.5 kOhm filter, and every other block on its schematic.

`make loop-transistors CORNER=...` on commit 6cd6a25 (the same cells as the sign-off run in the README), one core each, the three corners side by side with a `signoff sim` of the loop bench:

| Figure (make loop-transistors) | tt | ss | ff |
|---|---|---|---|
| band, start vctrl (V) | 2, 0.9923 | 0, 0.8008 | 4, 0.9774 |
| start frequency from the free run (MHz), first phase error (ps) | 992.36, -1000 | 990.61, -999 | 991.81, -998 |
| locked (counts and errors under 100 ps over the last 0.5 us) | 1 | 1 | 1 |
| static phase error, mean of the last 16 cycles (ps) | 4.6 | 23.3 | 1.5 |
| power over the last 0.5 us (mW) | 3.23 | 2.55 | 3.99 |
| agreement with the model, started from the run's own start frequency (%) | 2.7 | 3.6 | 3.1 |
| Kvco from the pump pulse, up and down (MHz/V) | 502.4, 502.4 | 432.0, 434.1 | 598.6, 600.4 |
| Kvco from the 5 mV step, up and down, and from the DC sweep (MHz/V) | 493.2, 492.2, 467.6 | 415.2, 412.6, 408.9 | 590.2, 592.2, 553.1 |
| CPU of the 3 us run, of the whole target (s) | 2498, 2871 | 2324, 2676 | 2720, 3143 |

The whole loop locks at every corner and agrees with the model within 3.6 %. At ss, where the floating plates had let it overshoot to +459 ps and agree only to 43.6 %, it now follows the model started from one constant frequency. The step gains up and down agree within 0.7 %, where they had differed by 37 % at tt, because the ring no longer drifts after its start. The whole transistor run takes 45 to 52 minutes of CPU a corner, over the 30 minutes that the specification allows, so the sign-off keeps the two-run form.

## On the split oscillator

`make loop-transistors CORNER=...` on commit d220db5, one core each, the three corners side by side on the development headers. The cells are the split V-to-I with the stacked fast nfet diode and the split ring (extracted), with C1 still at 75 units. C1 went to 68 units in the next commit, and the whole loop was not rerun on that. The runs shared the 8 cores with blocks bench runs, so the CPU figures are high.

| Figure (make loop-transistors, d220db5) | tt | ss | ff |
|---|---|---|---|
| band, start vctrl (V) | 2, 1.0030 | 0, 0.8090 | 4, 1.0265 |
| start frequency from the free run (MHz), first phase error (ps) | 1002.41, -1000 | 996.73, -999 | 999.77, -998 |
| locked (counts and errors under 100 ps over the last 0.5 us) | 1 | 1 | 1 |
| static phase error, mean of the last 16 cycles (ps) | 5.8 | 13.2 | 10.5 |
| power over the last 0.5 us (mW) | 5.36 | 3.96 | 6.73 |
| agreement with the model, started from the run's own start frequency (%) | 3.8 | 4.5 | 3.2 |
| Kvco from the pump pulse, up and down (MHz/V) | 633.5, 637.6 | 551.7, 552.9 | 825.8, 828.9 |
| Kvco from the 5 mV step, up and down, and from the DC sweep (MHz/V) | 629.7, 623.0, 632.8 | 534.7, 528.6, 569.9 | 822.4, 818.0, 821.4 |
| CPU of the 3 us run, of the whole target (s) | 3492, 3990 | 3122, 3631 | 3642, 4246 |

The whole loop locks at every corner and agrees with the model within 4.5 %. The start frequency lies up to 1 % above N x 32 MHz, because the target starts at the bench curve's vctrl, and the loop pulls it in within the run. At tt the loop bench's settling run, whose ring is the fitted stand-in, gave 8.7 ps of static phase error and its ten transistor cycles 5.46 mW (signoff sim on the tree after daef215, cells before the stacked diode), against 5.8 ps and 5.36 mW here.

## On the final cells

`make loop-transistors CORNER=...` on the final cells (the split oscillator with the stacked fast nfet diode, C1 at 68 units, 55 pF), ring extracted, one core each: ss on commit 4b4b3b0 beside the loop crossings (run H), tt and ff on commit e275ffc side by side, beside loop bench runs. Later commits changed no cell.

| Figure (make loop-transistors, final cells) | tt | ss | ff |
|---|---|---|---|
| band, start vctrl (V) | 2, 1.0030 | 0, 0.8090 | 4, 1.0265 |
| start frequency from the free run (MHz), first phase error (ps) | 1002.41, -1000 | 996.73, -999 | 999.77, -998 |
| locked (counts and errors under 100 ps over the last 0.5 us) | 1 | 1 | 1 |
| static phase error, mean of the last 16 cycles (ps) | 11.4 | 4.0 | 10.3 |
| power over the last 0.5 us (mW) | 5.36 | 3.96 | 6.73 |
| agreement with the model, started from the run's own start frequency (%) | 3.65 | 4.40 | 3.18 |
| Kvco from the pump pulse, up and down (MHz/V) | 633.1, 637.4 | 551.7, 552.9 | 824.6, 828.2 |
| Kvco from the 5 mV step, up and down, and from the DC sweep (MHz/V) | 629.6, 622.9, 632.8 | 534.7, 528.6, 569.9 | 822.3, 818.0, 821.4 |
| CPU of the 3 us run, of the whole target (s) | 3685, 4112 | 3078, 3420 | 4086, 4558 |

The whole loop locks at every corner and agrees with the model within 4.4 %. It takes 51 to 68 minutes of CPU for the 3 us run on a loaded machine, over the 30 minutes that the specification allows, so the sign-off keeps the two-run form. The loop bench's settling run, with two ring curve points beside the lock point (failure note on the settling run's stand-in), gives 11.0, 8.95 and 8.58 ps of static phase error and agrees with the model to 3.32, 4.99 and 2.64 % (signoff sim of the loop bench on e69daa5, same cells), and its ten transistor cycles take 5.36, 3.96 and 6.73 mW, against the whole loop's figures above. The settling run's static phase error is within 1.7 ps of the whole loop's at tt and ff. At ss the settling run gives 8.95 ps where the whole loop gives 4.0 ps; that difference was not traced.

## On the drawn pump

`make loop-transistors CORNER=...` on commit 215d55d, which builds the whole loop with the extracted ring and the extracted pump (every other cell on its schematic), one core each, on cores of their own beside the two-core clean-clone CI run: tt first, then ss and ff side by side, ff ending after the CI run.

| Figure (make loop-transistors, 215d55d, extracted ring and pump) | tt | ss | ff |
|---|---|---|---|
| band, start vctrl (V) | 2, 1.0030 | 0, 0.8090 | 4, 1.0265 |
| start frequency from the free run (MHz), first phase error (ps) | 1002.41, -1030 | 996.73, -1022 | 999.77, -1040 |
| locked (counts and errors under 100 ps over the last 0.5 us) | 1 | 1 | 1 |
| static phase error, mean of the last 16 cycles (ps) | 3.65 | 17.8 | 13.1 |
| power over the last 0.5 us (mW) | 5.37 | 3.96 | 6.74 |
| agreement with the model, started from the run's own start frequency (%) | 11.2 | 11.9 | 7.96 |
| the model's pump offset (ps) | -2.12 | -10.7 | 6.20 |
| Kvco from the pump pulse, up and down (MHz/V) | 633.1, 637.3 | 551.6, 552.6 | 825.0, 827.9 |
| Kvco from the 5 mV step, up and down, and from the DC sweep (MHz/V) | 629.6, 622.9, 632.8 | 534.9, 528.6, 569.8 | 822.3, 818.0, 821.4 |
| CPU of the 3 us run, of the whole target (s) | 2366, 2667 | 2351, 2642 | 2586, 2951 |

The whole loop locks at every corner on the drawn pump. Against the same runs on the schematic pump (On the final cells) the static phase error fell at tt (11.4 to 3.65 ps) and rose at ss (4.0 to 17.8 ps) and ff (10.3 to 13.1 ps), the power moved by at most 0.01 mW, and the agreement with the model fell from 3.18 to 4.40 % to 7.96 to 11.9 %. The design review (RV24) puts that fall down to the charge that each short pulse of the drawn pump delivers through its extracted steering and switch-gate nodes, which the model's ideal currents did not describe. The model now takes the pump's measured transfer (Agreement on the drawn pump). The sign-off's settling run on the same cells (clean-clone CI runs on 5efd3d5 and 215d55d) gives 3.63, 24.3 and 12.0 ps, within 1.1 ps of the whole loop at tt and ff and 6.5 ps above it at ss; that difference was not traced. The 3 us run took 39 to 43 minutes of CPU on a core of its own, still over the 30 minutes that the specification allows, so the sign-off keeps the two-run form.

## Agreement on the drawn pump

The model takes the drawn pump's charge per cycle and its enable kick (model note, Detector and pump charge). The runs below are `taskset -c 3-5 signoff sim signoff/assure_lock.toml loop --corner ss` and the same with `--corner tt,ff --out build/signoff/loop_ttff`, on commit f627927, with every bench on the extracted ring and the extracted pump and the 4 fF route from the detector on each drive in the top level and the decks. They ran side by side on three cores beside other runs.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| locked | 1 | 1 | 1 | 1 |
| agreement_pct | 3.96 | 2.48 | 3.46 | 20 |
| settling_agreement_pct | 1.54 | 1.71 | 1.82 | |
| cycles_agreement_pct | 3.96 | 2.48 | 3.46 | |
| cycles_agreement_constant_pct | 6.31 | 3.24 | 6.78 | |
| ten cycles, first and mean error (ps) | -234.3, -134.9 | -225.8, -164.4 | -244.3, -99.6 | |
| static_phase_error_ps (settling run) | 2.08 | 25.2 | 9.53 | 120 |
| pump current icp, the transfer's slope at lock (uA) | 20.03, 28.89 | 16.29, 24.10 | 24.55, 32.26 | |
| transfer's zero, locked pump deck at the lock voltage (ps) | -2.20, -1.82 | -14.59, -14.00 | 4.16, 4.87 | |
| enable kick (fC) | 11.80 | 11.49 | 12.04 | |
| power_mw (ten cycles) | 5.36 | 3.96 | 6.73 | 28 |
| bench CPU (s) | 1052 | 968 | 1122 | |

In the clean-clone CI run on 82c2c80, with the ideal pump in the model, the same bench gave 15.66, 19.18 and 16.06 % for the ten cycles and 10.6, 13.5 and 7.4 % for the settling run. The same model applied to the run folders of the clean-clone CI run on 215d55d (the same cells without the route capacitance), with the transfer of the runs above, gives 3.60, 2.15 and 4.21 % for the ten cycles and 1.59, 1.97 and 1.44 % for the settling run. The failure note on the disagreement on the drawn pump traces the ten cycles' mean error and the settling run's static phase error at ss.

The settling run's static phase error is not what the model's last 16 cycles give. At ss the model gives -38.6 ps against the measured -25.2 ps. The difference lies in the tail of the start frequency step (the settling run starts at 999.2 MHz). With the transfer moved to zero offset the model's last 16 cycles give about -23 ps, while the measured error less the transfer's zero is about -11 ps, so the transistor loop pulls the tail in faster than the model. The difference stays inside the agreement figure.

The clean-clone CI run on b3496db, with the same model, cells and route, gave 4.15, 2.48 and 2.89 % for the ten cycles and 1.54, 1.65 and 1.82 % for the settling run at tt, ss and ff, and the settling run's static phase error was 2.08, 25.2 and 9.53 ps. The loop bench's static_phase_error is now the larger of that and the locked pump deck's offsets at vdd/3, vdd/2 and 2vdd/3 (-13.9, -3.6 and 1.6 ps at tt, -22.9, -12.3 and -10.4 ps at ss, -10.0, 3.4 and 9.0 ps at ff), which gives 13.9, 25.2 and 10.0 ps.

The whole transistor run (`make loop-transistors CORNER=tt` and `CORNER=ss` on b3496db, extracted ring and pump, one core each) locked at both corners with 2.17 and 18.2 ps of static phase error and 5.37 and 3.96 mW, and agreed with this model to 2.52 and 2.67 %, against 11.2 and 11.9 % on 215d55d with the ideal pump. Its 3 us run took 2425 and 2162 s of CPU. ff was not rerun.

With the pump's switch drivers (3b24a88), the whole transistor run on c797a37 (same commands) locked at tt and ss with 8.12 and 7.10 ps of static phase error and 5.40 and 3.99 mW, and agreed with the model to 2.50 and 2.41 %. Its 3 us run took 2388 and 2310 s of CPU. The sign-off run on the same commit gave 2.44, 2.23 and 1.25 % for the ten cycles and 1.53, 1.78 and 1.04 % for the settling run at tt, ss and ff, with the settling run's static phase error at 6.57, 14.18 and 5.95 ps. At ff the whole run on 7409200 (the same cells) locked with 7.23 ps and 6.77 mW and agreed with the model to 1.64 %, in 2199 s of CPU.

## On the delayed reset

With the detector's delayed reset (RV25) and the pump's shielded risers (RV26), `make loop-transistors CORNER=ss` on commit 66e28a5, whose cells are those of the clean-clone CI run on 39b0185, ran with the extracted ring and pump on one core beside the tt, ss and ff blocks benches and then beside that CI run. It started from band 0 at 0.809 V and 996.7 MHz with a first phase error of -999 ps, locked, and gave 8.90 ps of static phase error and 4.00 mW. It agreed with the model to 3.25 %, where the model took the transfer's slope at lock, 16.4 uA on a current of 16.3 uA. Its 3 us run took 2061 s of CPU and the whole target 2503 s. The sign-off's settling run at ss on the same cells gives 7.59 ps and agrees with the model to 2.28 %, and its ten cycles to 3.90 %. tt and ff were not rerun on these cells.

With the V-to-I's transmission-gate bypasses and the search's codes loaded as settle starts (RV20), `make loop-transistors CORNER=tt` on commit c04ec8a, whose cells are those of the clean-clone CI run on the same commit, ran on one core beside that run. It started from band 2 at 1.003 V and 1002.4 MHz with a first phase error of -1000 ps, locked, and gave 22.83 ps of static phase error and 5.41 mW. It agreed with the model to 1.95 %. Its 3 us run took 4574 s of CPU and the whole target 5229 s, about twice the CPU of the same target on the earlier machine. The sign-off's settling run at tt on the same cells gives 20.17 ps and agrees with the model to 1.31 %, and its ten cycles to 3.39 %. The run starts from DC with pd and settle low, so it does not pass through a release of pd. ss and ff were not rerun on these cells.

## Open items

- The whole transistor runs are make targets, recorded here and in the README, and not part of the sign-off.
