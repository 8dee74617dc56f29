# assure-lock datasheet

assure-lock is a clock generator for a SoC on SKY130. It is an integer-N charge-pump PLL that multiplies a 32 MHz reference by N = 16 to 31 and delivers 512 to 992 MHz into 100 fF. It runs from one 1.8 V supply (1.71 to 1.89 V) over -40 to 125 C. The oscillator is a three-stage current-starved ring with a 4-bit MIM bank on every stage, tuned finely by the control voltage through a V-to-I converter with a 7-bit offset-current trim. One pump current serves every N, because each band's gain is proportional to its frequency and the loop bandwidth therefore does not depend on N.

The IP has two views, joined by the internal interface below: the analog top level `assure_lock_pll` (SPICE, with xschem leaf cells and the drawn ring) and the logic `assure_lock_logic` (synthesisable SystemVerilog, clocked by the reference). The project holds no netlist that joins the two, so the integrator connects them.

## Operation

In normal use the user sets the ratio, enables the loop and waits for lock:

- Write DIV with n_code = N - 16. PUMP keeps its reset code 1 (20 uA) unless the loop is to be re-centred.
- Write CTRL with enable and track_en set. The logic powers up the bias, waits 1.5 us, runs the ring for 406 ns with the V-to-I filters bypassed, the search's first band and mid trim loaded and vctrl preset to mid-rail, and then runs a binary band search over 16 bands. The search counts fdiv edges for 64 reference cycles on each trial band, with vctrl held at mid-rail.
- The detector and pump are released on a reference edge together with the divider. Lock is declared after 16 cycles in a row with phase_ok high and matching counts, and `locked` rises. A cold start takes about 15 us.
- While locked, drift tracking watches vctrl with the tracking comparators (0.45 vdd and 0.55 vdd). When vctrl leaves that window, the trim steps one LSB toward mid-rail and the logic waits 64 cycles. The loop follows temperature from -40 to 125 C in this way without a new search.

Special cases:

- Standby (CTRL.standby) powers down the ring, divider and buffer, turns the pump off and keeps band and trim. The bias stays on. On exit vctrl is preset to mid-rail and the loop relocks on the held codes in under 3 us.
- A loss of lock (count difference of 2, phase_ok low for 4 cycles, or a range comparator asserted with the trim at its end) clears `locked` and sets the sticky `lock_lost`. A loss at the trim end starts a new band search.
- If the reference stops for 8 fdiv cycles, ref_lost turns the pump off and clears `locked` at once.
- A search whose best band misses the target by more than half a band step sets cal_fail and leaves the loop open. A new enable clears it.
- With CTRL.force_codes set, band and trim are taken from the BAND and TRIM registers and no search runs.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.8 V, 1.71 to 1.89 V |
| ref | in | 32 MHz CMOS reference, also the logic's clock |
| clk_out | out | 512 to 992 MHz into 100 fF |
| rst_n | in | asynchronous reset of the logic, released synchronously to ref |
| reg_we, reg_addr[2:0], reg_wdata[7:0] | in | register write port, ref domain |
| reg_rdata[7:0] | out | register read data, combinational from reg_addr |
| locked, lock_lost | out | lock status, also in STATUS |

The internal interface runs at vdd without level shifters. The logic drives band[3:0], trim[6:0], icp[1:0], n_code[3:0], pd, bias_pd, settle, cp_en, pfd_en, preset_mid and div_rst_n, and the analog top returns fdiv, phase_ok, track_lo, track_hi, range_lo and range_hi. The analog top also brings out vctrl.

## Registers

Every register is 8 bits wide. Unused bits read 0 and writes to them are ignored.

| Addr | Register | Bits | Field | Access | Reset |
|---|---|---|---|---|---|
| 0 | CTRL | 0 | enable | read/write | 0 |
| | | 1 | standby | read/write | 0 |
| | | 2 | calibrate, starts a band search | write, self-clearing, reads 0 | 0 |
| | | 3 | track_en | read/write | 0 |
| | | 4 | force_codes | read/write | 0 |
| 1 | DIV | 3:0 | n_code, N = 16 + n_code | read/write | 0 |
| 2 | PUMP | 1:0 | icp, 10, 20, 30 or 40 uA in lock | read/write | 1 |
| 3 | BAND | 3:0 | band, 0 is the fastest | read, write while force_codes is set | 8 |
| 4 | TRIM | 6:0 | trim | read, write while force_codes is set | 64 |
| 5 | STATUS | 0 | locked | read | 0 |
| | | 1 | lock_lost, sticky | read, write 1 to clear | 0 |
| | | 2 | cal_fail | read | 0 |
| | | 3 | trim_end | read | 0 |
| | | 4 | ref_lost | read | 0 |
| | | 7:5 | state (0 off, 1 bias, 2 settle, 3 search, 4 arm or acquire, 5 locked, 6 standby, 7 fail) | read | 0 |

A DIV write that changes n_code while the loop runs starts a new search. A write of the value already held does nothing. While acquiring, the pump runs at its top code and returns to the PUMP code when lock is declared.

## Performance

Unless a row names another run, every figure comes from the clean-clone `.ci/run` on commit e7416ba, with the ring and the charge pump from their extracted layouts (capacitance only) and every other analog block from its schematic. The model rows come from the sampled loop model and plant, whose parameters the blocks bench measures at the same corner. Corners are tt (1.80 V, 27 C), ss (1.71 V, 125 C) and ff (1.89 V, -40 C).

| Figure | Limit | tt | ss | ff | Run and source |
|---|---|---|---|---|---|
| Lowest frequency of band 15 at vdd/3, worst of -40, 27, 125 C (MHz) | at most 512 | 218.2 | 159.4 | 300.3 | blocks bench ring sweep, extracted ring |
| Highest frequency of band 0 at 2vdd/3, worst of -40, 27, 125 C (MHz) | at least 992 | 1449 | 1151 | 1804 | blocks bench ring sweep, extracted ring |
| Band overlap (% of the narrower span) | at least 10 | 57.8 | 50.2 | 63.4 | blocks bench ring sweep, extracted ring |
| Trim step (% of f) | at most 1 | 0.48 | 0.39 | 0.54 | blocks bench ring sweep, extracted ring |
| Divide ratios miscounted at 1.2 times the clamped ring maximum | 0 | 0 at 2158 MHz | 0 at 1629 MHz | 0 at 2754 MHz | blocks bench, divider schematic |
| Closed-loop bandwidth over N at every resting lock point, after a search and at the codes reached (MHz) | 0.8 to 2.2 | 1.39 to 1.82 | 0.916 to 1.85 | 1.57 to 1.90 | model, Kvco measured on the extracted ring at each lock point, gain from the extracted pump's transfer there |
| Peaking at the same points (dB) | at most 2.5 | 1.88 | 1.93 | 2.18 | the same |
| Cold start, enable to locked, slower of N = 16 and 31 (us) | at most 30 | 14.7 | 14.2 | 14.3 | logic RTL around the model |
| Relock after 10 ms of standby, slowest (us) | at most 3 | 2.41 | 2.84 | 2.25 | logic RTL around the model |
| Losses of lock in four temperature ramps of 1 ms | 0 | 0 | 0 | 0 | logic RTL around the model |
| Reference spur (dBc) | at most -32 at ss | -71.9 | -73.0 | -72.1 | locked detector and pump bench, extracted pump, with the extracted ring's Kvco |
| Integrated jitter, 10 kHz to 16 MHz, at 992 MHz (ps rms) | at most 15 at ss | 9.21 | 9.20 | 8.41 | blocks bench, estimate (see Jitter) |
| Oscillator figure of merit at 1 MHz (dB) | stretch, at most -140 | -147.4 | -149.9 | -146.1 | blocks bench, estimate (see Jitter) |
| Sum of the blocks' power at 992 MHz (mW) | | 4.64 | 3.95 | 6.03 | blocks bench power by block, extracted ring and pump |
| Default pump current (uA) | | 20.03 | 16.29 | 24.55 | blocks bench, extracted pump fed by the bias cell |
| Transfer's slope at lock, code 01 and vdd/2 (uA) | | 20.35 | 16.26 | 25.48 | blocks bench, detector schematic and extracted pump (cp_transfer) |
| Detector reset pulse (ps) | | 527 | 654 | 416 | blocks bench, detector schematic on the extracted pump (pfd_timing) |
| Enable kick into the filter (fC) | | 0.130 | 0.011 | 0.030 | blocks bench, cp_kick, extracted pump |
| Output duty cycle at 992 MHz into 100 fF (%) | | 51.2 | 50.9 | 51.6 | out_buffer cell note (Results), schematic, cells before |
| Logic setup slack, hold slack (ns), route violations | at least 0, at least 0, 0 | 2.084, 0.077, 0 | | | logic flow, stock OpenROAD flow on sky130hd, worst of slow and fast |

The static phase error, its mismatch spread, lock on transistors, the model's agreement, the trim step under mismatch and the supply power on transistors are judged by the loop, pump and trim benches of the sign-off, and their figures are those of the same run (README, The loop on transistors). The static phase error is 10.38, 12.49 and 12.05 ps at tt, ss and ff, and with 12 mismatch samples it spans -57.1 to 80.3, -87.6 to 109.7 and -34.9 to 67.8 ps (mean and 3 sigma, worst of vdd/3, vdd/2 and 2vdd/3). The model agrees with the loop bench's runs to 3.25, 5.04 and 3.59 %, and the ten transistor cycles take 4.63, 3.93 and 6.01 mW. The whole transistor loop on the cells before the delayed reset (`make loop-transistors` on commit c797a37 at tt and ss and on 7409200 at ff, with the extracted ring and pump) locked with 8.12, 7.10 and 7.23 ps of static phase error, 5.40, 3.99 and 6.77 mW, and 2.50, 2.41 and 1.64 % agreement with the model. On the cells before the V-to-I's second input the whole loop at tt (`make loop-transistors CORNER=tt` on c04ec8a) locked with 22.83 ps, 5.41 mW and 1.95 % agreement, and at ss on the cells before the transmission-gate bypasses (66e28a5) with 8.90 ps, 4.00 mW and 3.25 %; ff was not rerun on either (README, The loop on transistors). On the present cells the whole transistor loop was not run to its end; the loop bench's ten transistor cycles above are the whole-loop figures on them.

The model's small-signal gain is the slope of the pump's measured charge per cycle at lock, 20.4, 16.3 and 25.5 uA at tt, ss and ff, where the pump's current is 20.0, 16.3 and 24.5 uA. The detector's reset is long enough that each pump half's current has settled by its end (detector note). Over every pump code and control voltage the slope is 0.99 to 1.13 times the code's current, against the plan's 5 %, which stands in signoff/pending as pump_transfer_slope. The bandwidth and peaking rows are judged at every lock point the loop rests in at the corner's own temperature, right after a band search (trim 64, tracking off) and at the codes that tracking reaches, with the ring's slope measured there. They hold at every corner. The least is 0.916 MHz at ss, right after a search for N = 29 with the lock point at 0.586 vdd, where the V-to-I's second input holds the oscillator's gain as the fast bands' own exponent falls at 125 C, and the most is 1.90 MHz at ff (design review RV28).

The stretch goal of 1.5 us for relock is not met (2.25 to 2.84 us over the corners).

Outside the sign-off corners, the loop model at the corner crossings misses three rows: peaking reaches 3.11 dB at ss_passives_low (ss transistors, low resistors and capacitors, 1.71 V, 125 C) and 2.59 dB at ff_hot_low, the lowest bandwidth is 0.770 MHz at ss_passives_low and the highest 2.211 MHz at ff_passives_high (run H of the corner crossings note, model). The three stand on signoff/pending.

No offset is trimmed. The static phase error and both mismatch rows are untrimmed figures. The 7-bit trim sets the V-to-I's offset current, which moves the ring's frequency, and drift tracking drives it to keep vctrl near mid-rail. It does not correct an offset.

## Jitter

Jitter and phase noise are estimates from simulated sensitivities and device noise. ngspice has no periodic noise analysis, and its devices are silent in transient, so no figure here comes from a noiseless transient. The ring's noise comes from its impulse sensitivity, measured with 24 small charge kicks over one cycle of the extracted ring, each timed on the ring's own edges (and four kicks of twice the charge to show the response is linear), and from .noise of the extracted ring at 24 bias points of its cycle. The bias, V-to-I, pump, filter resistor and reference driver come from .noise of their schematics, and the V-to-I reaches the ring through the gains of its four starve lines. The model's loop shapes each source, and the sum is integrated from 10 kHz to 16 MHz at 992 MHz (N = 31). The jitter row is judged at ss.

| Figure (estimate, ps rms unless stated) | Limit | tt | ss | ff |
|---|---|---|---|---|
| Integrated jitter, 10 kHz to 16 MHz | at most 15 at ss (the project's goal 10) | 9.21 | 9.20 | 8.41 |
| Ring, its own devices | | 7.50 | 7.50 | 6.88 |
| V-to-I | | 3.78 | 3.39 | 3.71 |
| of which the fast diodes | | 3.00 | 2.66 | 2.99 |
| of which the static path (offset, trim, reference, static diodes and filter) | | 1.83 | 1.59 | 1.89 |
| of which the two inputs, Rd and the second input's resistors and clamp | | 1.40 | 1.38 | 1.12 |
| Bias | | 1.73 | 1.73 | 1.71 |
| Pump (extracted) | | 1.84 | 2.19 | 1.35 |
| Filter resistor | | 2.34 | 2.58 | 1.86 |
| Reference driver | | 1.52 | 1.58 | 1.18 |
| Ring phase noise at 1 MHz, its own devices, free-running (dBc/Hz) | | -93.5 | -95.1 | -93.7 |
| Oscillator phase noise at 1 MHz, ring, V-to-I and bias, free-running (dBc/Hz) | | -92.6 | -94.4 | -92.7 |
| Oscillator figure of merit at 1 MHz (dB) | stretch, at most -140 | -147.4 | -149.9 | -146.1 |
| ISF run frequency (MHz), largest gap between kick phases (cycle) | at most 1.5/24 | 992.5, 0.048 | 991.9, 0.048 | 992.4, 0.046 |
| Band and vctrl of the estimate | | band 1, trim 61, 0.812 V | band 0, trim 64, 0.809 V | band 3, trim 64, 0.920 V |

The figure of merit uses the oscillator's phase noise and the supply power of the V-to-I and ring. The V-to-I feeds the ring along two paths: the offset and trim current on static lines filtered after their last noisy device, and only the inputs' current on fast lines with diodes of one stage's W/L. The fast nfet diode is a stack of three at nine times the area, because its flicker reaches the three stages at once. Before, all of the current ran through output diodes of nine and four stages' worth, which gave 13.8 ps at ss for about 16 mW more at tt. The attempts on the project's goal of 10 ps are in the attempts record on the jitter goal.

Doubling one kick's charge changed the response by up to 5.1 % at tt, 1.1 % at ss and 3.3 % at ff.

## Power by block

The table gives the supply power of each block at 992 MHz (N = 31) from the blocks bench of the same runs, each from its own deck at its operating point and loaded by its next stage. The V-to-I and ring run at trim 64 on the band nearest 992 MHz, at the control voltage where the ring runs at 992 MHz. Each reference current is counted in the block that receives it.

| Block | tt (uW) | ss (uW) | ff (uW) |
|---|---|---|---|
| V-to-I and ring | 3286 | 2727 | 4509 |
| Output buffer | 700 | 643 | 763 |
| Divider | 309 | 293 | 333 |
| Detector and pump (extracted pump, with its switch drivers and shielded risers) | 224 | 189 | 268 |
| Window comparators, both | 77.8 | 60.8 | 99.4 |
| Bias | 35.6 | 29.5 | 44.0 |
| control_ref ladder | 9.1 | 6.9 | 11.9 |
| Sum | 4642 | 3949 | 6028 |

The V-to-I and ring take about 69 to 75 % of the power. With the V-to-I's second input the plant's nearest band for 992 MHz is band 1 at tt and band 3 at ff (band 2 and band 4 before), where the ring needs less current. The loop filter draws no supply current.

The logic was not simulated for power. The final report of `make flow` on the RTL of commit 70940e7 holds a vectorless estimate of 0.83 mW at slow and 1.24 mW at fast, at the flow's default activity and with fdiv at its 148 MHz constraint. In lock fdiv runs at 32 MHz, so this is an upper estimate. Standby power was not measured.

## Area

| Part | Area (um2) | Source |
|---|---|---|
| Ring with its bank | 3676 | drawn layout, 69.8 x 52.7 um, lvs check of signoff/ring.toml |
| Loop filter | 32500 | estimate from the schematic |
| V-to-I | 74400 | estimate from the schematic |
| control_ref | 8600 | estimate from the schematic |
| Bias | 4000 | estimate from the schematic |
| Charge pump | 12924 | drawn layout, 123.0 x 105.1 um, with its switch drivers and out and dump shielded by supply lines, area figure of `signoff run signoff/charge_pump.toml` in the clean-clone `.ci/run` on 39b0185 (11743 before the shields, 8090 with pass gates, and 3100 estimated from the schematic) |
| Window comparators, both | 2500 | estimate from the schematic |
| Detector, divider, output buffer and its dummy | 500 | estimate from the schematics |
| Logic | 32618 (11878 of cells) | die of the logic flow, routed on sky130hd |
| Total | about 171800 (0.172 mm2) | |

The estimate sums W x L over every device of each schematic, with every instance counted (two window comparators, two buffers, four divider cells). MIM capacitors are multiplied by 1.15 for their spacing in an array. Transistors, the V-to-I's MOS filter capacitors among them, and resistors are multiplied by 5. That allows a factor of about 3 from W x L to each device's footprint and 1.75 for wiring, which is the drawn ring's area over the summed footprints of its own devices. The same method gives 1950 um2 for the ring against its drawn 3676 um2. The V-to-I's estimate is dominated by its trim units and its static filter capacitors, and the loop filter's by C1, which grew from 38 to 55 pF with the split oscillator's higher gain. The ring and the charge pump are drawn; no other analog block has been, and the joined floorplan of the analog blocks and the logic has not been made.

## Plots

The tuning, lock and phase-noise plots are drawn by `make plots` from the folders of the sign-off run of the clean-clone `.ci/run` on commit 39b0185, and the layout pictures by the same target from that commit's layouts. They show the extracted ring's tuning at tt, the settling run's lock after a 1 ns step at tt, the phase noise at the output by source at ss (estimate, shown up to 16 MHz, where the integration ends) and the drawn ring and pump.

![Ring tuning at tt](plots/tuning_tt.png)

![Lock after the phase step at tt](plots/lock_tt.png)

![Phase noise by source at ss](plots/phase_noise_ss.png)

![Ring layout](plots/ring_layout.png)

![Charge pump layout](plots/charge_pump_layout.png)

## Not run

- Mismatch with more than 12 samples.
- Layout, extraction and area of every analog block but the ring and the charge pump, and of the joined IP.
- Power of the logic in simulation, and standby power.
