# assure-lock datasheet

assure-lock is a clock generator for a SoC on SKY130. It is an integer-N charge-pump PLL that multiplies a 32 MHz reference by N = 16 to 31 and delivers 512 to 992 MHz into 100 fF. It runs from one 1.8 V supply (1.71 to 1.89 V) over -40 to 125 C. The oscillator is a three-stage current-starved ring with a 4-bit MIM bank on every stage, tuned finely by the control voltage through a V-to-I converter with a 7-bit offset-current trim. One pump current serves every N, because each band's gain is proportional to its frequency and the loop bandwidth therefore does not depend on N.

The IP has two views, joined by the internal interface below: the analog top level `assure_lock_pll` (SPICE, with xschem leaf cells and the drawn ring) and the logic `assure_lock_logic` (synthesisable SystemVerilog, clocked by the reference). The project holds no netlist that joins the two, so the integrator connects them.

This is a draft. Its figures come from the runs named beside them, and the jitter figures are still open.

## Operation

In normal use the user sets the ratio, enables the loop and waits for lock:

- Write DIV with n_code = N - 16. PUMP keeps its reset code 1 (20 uA) unless the loop is to be re-centred.
- Write CTRL with enable and track_en set. The logic powers up the bias, waits 1.5 us, runs the ring with the V-to-I filters bypassed and vctrl preset to mid-rail, and then runs a binary band search over 16 bands. The search counts fdiv edges for 64 reference cycles on each trial band, with vctrl held at mid-rail.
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

Unless a row names another run, every figure comes from the `signoff run` of the CI job on a clean clone of commit f6dd44b. In that run every loop bench simulated the ring from its extracted layout (capacitance only) and every other analog block from its schematic. The model rows come from the sampled loop model and plant, whose parameters are measured at the same corner by the blocks bench. Corners are tt (1.80 V, 27 C), ss (1.71 V, 125 C) and ff (1.89 V, -40 C).

| Figure | Limit | tt | ss | ff | Run and source |
|---|---|---|---|---|---|
| Lowest frequency of band 15 at vdd/3, worst of -40, 27, 125 C (MHz) | at most 512 | 290.7 | 211.7 | 399.8 | blocks bench ring sweep, extracted ring |
| Highest frequency of band 0 at 2vdd/3, worst of -40, 27, 125 C (MHz) | at least 992 | 1378 | 1119 | 1693 | blocks bench ring sweep, extracted ring |
| Band overlap (% of the narrower span) | at least 10 | 48.4 | 35.2 | 59.6 | blocks bench ring sweep, extracted ring |
| Trim step (% of f) | at most 1 | 0.66 | 0.58 | 0.69 | blocks bench ring sweep, extracted ring |
| Trim step under mismatch, mean + 3 sigma of the largest carry (% of current) | at most 1 | 0.82 | | | trim deck, 12 fixed-seed samples, V-to-I schematic |
| Divide ratios miscounted at 1.2 times the clamped ring maximum | 0 | 0 at 2235 MHz | 0 at 1698 MHz | 0 at 2824 MHz | divider bench, divider schematic |
| Closed-loop bandwidth over N, temperature and codes reached (MHz) | 0.8 to 2.2 | 1.25 to 1.80 | 1.09 to 1.69 | 1.40 to 1.86 | model, fitted to the extracted ring |
| Peaking (dB) | at most 2.5 | 1.70 | 1.51 | 1.96 | model, fitted to the extracted ring |
| Cold start, enable to locked, slower of N = 16 and 31 (us) | at most 30 | 14.3 | 14.8 | 14.4 | logic RTL around the model |
| Relock after 10 ms of standby, slowest (us) | at most 3 | 2.44 | 2.47 | 2.28 | logic RTL around the model |
| Losses of lock in four temperature ramps of 1 ms | 0 | 0 | 0 | 0 | logic RTL around the model |
| Reference spur (dBc) | at most -32 at ss | -90.6 | -91.4 | -95.9 | locked detector and pump bench, schematic, with the extracted ring's Kvco |
| Static phase error (ps) | at most 120 | 15.6 | 23.1 | 8.7 | loop bench settling run, transistors with a ring stand-in fitted to the extracted ring |
| Static phase error under mismatch, mean -3 sigma to mean +3 sigma (ps) | within +-120 | -36.2 to 36.8 | | | pump deck, 12 fixed-seed samples, schematic |
| Transistor loop locks | yes | yes | yes | yes | loop bench, settling run and ten cycles on the extracted ring |
| Model agreement on the phase step (% of the step) | at most 20 | 8.0 | 8.4 | 7.6 | loop bench, transistors against the model |
| Supply power at 992 MHz (mW) | at most 28 at tt | 3.23 | 2.55 | 3.99 | loop bench, ten transistor cycles with the extracted ring |
| Default pump current (uA) | | 20.05 | 16.30 | 24.57 | blocks bench, pump schematic fed by the bias cell |
| Output duty cycle at 992 MHz into 100 fF (%) | | 51.2 | 50.9 | 51.6 | out_buffer cell note (Results), schematic |
| Logic setup slack, hold slack (ns), route violations | at least 0, at least 0, 0 | 2.087, 0.120, 0 | | | logic flow, stock OpenROAD flow on sky130hd, worst of slow and fast |

The stretch goal of 1.5 us for relock is not met (2.28 to 2.47 us over the corners). The whole transistor loop, run as a make target on the cells of the sign-off run on 7e23d37, locked at every corner with a static phase error of 4.6, 23.3 and 1.5 ps (tt, ss, ff). It has not been rerun since the pump's cascodes and the detector's wider phase window were added.

No offset is trimmed. The static phase error and both mismatch rows above are untrimmed figures. The 7-bit trim sets the V-to-I's offset current, which moves the ring's frequency, and drift tracking drives it to keep vctrl near mid-rail. It does not correct an offset.

## Jitter

Jitter and phase noise are estimates. ngspice has no periodic noise analysis, so the ring's noise comes from its impulse sensitivity function and .noise at bias points of its cycle, the other sources from .noise of their blocks, and the loop's shaping from the model. The figures are taken at 992 MHz.

| Figure | Limit | Value | Run and source |
|---|---|---|---|
| Integrated jitter, 10 kHz to 16 MHz, ss (ps rms) | at most 15 | see the sign-off run | blocks bench, estimate |
| Share of the ring, V-to-I, bias, pump, filter resistor and reference, ss | | see the sign-off run | blocks bench, estimate |
| Free-running ring phase noise at 1 MHz offset (dBc/Hz) | | see the sign-off run | blocks bench, estimate, extracted ring |
| Oscillator figure of merit at 1 MHz offset (dB) | stretch, at most -140 | see the sign-off run | blocks bench, estimate |

## Power by block

The table gives the supply power of each block at 992 MHz (N = 31), each from its own deck at its operating point and loaded by its next stage. It was run with `python3 -m benches.power --corner tt` (and ss, ff) on commit 55faaed, on the corner headers that signoff hands a bench, with the ring from its extracted layout and every other block from its schematic. The V-to-I and ring run at trim 64 on the band nearest 992 MHz, at the control voltage where the ring runs at 992 MHz. Each reference current is counted in the block that receives it.

| Block | tt (uW) | ss (uW) | ff (uW) | Deck and operating point |
|---|---|---|---|---|
| V-to-I and ring | 1943 | 1388 | 2538 | power_v2i_ring, band 2 at 0.990 V (tt), band 0 at 0.798 V (ss), band 4 at 0.977 V (ff) |
| Output buffer | 700 | 643 | 763 | out_buffer_duty, 992 MHz into 100 fF |
| Divider | 309 | 293 | 333 | divider_count, 992 MHz input, N = 31 |
| Detector and pump | 177 | 145 | 217 | spur, in lock with the filter, default code |
| Window comparators, both | 77.8 | 60.8 | 99.4 | power_window_comparators, vctrl at mid-rail, bias cell currents |
| Bias | 35.6 | 29.5 | 44.0 | bias_dc, outputs into receiver diodes |
| control_ref ladder | 9.1 | 6.9 | 11.9 | power_window_comparators, preset released |
| Sum | 3251 | 2567 | 4006 | |
| Whole loop, loop bench | 3230 | 2550 | 3990 | ten transistor cycles, CI run on f6dd44b |

The sum lies within 1 % of the whole loop's figure at every corner. The V-to-I and ring draw nearly the same power on every band (1.76 mW on band 15 and 1.89 mW on band 0 at mid-rail, tt, in the band search of the same bench on commit c7c510b), because the starve current sets their supply current and the bank sets the frequency. The loop filter draws no supply current. The run took 145, 137 and 168 s of ngspice CPU (tt, ss, ff) on two cores.

The logic was not simulated for power. The final report of `make flow` on the RTL of commit 70940e7, which gives the same slacks as the logic flow note (Results), holds a vectorless estimate of 0.83 mW at slow and 1.24 mW at fast, at the flow's default activity and with fdiv at its 148 MHz constraint. In lock fdiv runs at 32 MHz, so this is an upper estimate. Standby power was not measured.

## Area

| Part | Area (um2) | Source |
|---|---|---|
| Ring with its bank | 3149 | drawn layout, 69.8 x 45.1 um, lvs check of the ring's sign-off in the CI run on f6dd44b |
| Loop filter | 23200 | estimate from the schematic |
| V-to-I | 17400 | estimate from the schematic |
| control_ref | 8600 | estimate from the schematic |
| Bias | 4000 | estimate from the schematic |
| Charge pump | 3100 | estimate from the schematic |
| Window comparators, both | 2500 | estimate from the schematic |
| Detector, divider, output buffer and its dummy | 500 | estimate from the schematics |
| Logic | 32202 (11790 of cells) | die of the logic flow, routed on sky130hd |
| Total | about 94600 (0.095 mm2) | |

The estimate sums W x L over every device of each schematic, with every instance counted (two window comparators, two buffers, four divider cells). MIM capacitors are multiplied by 1.15 for their spacing in an array. Transistors and resistors are multiplied by 5. That allows a factor of about 3 from W x L to each device's footprint (3.0 over these schematics, with 0.55 um of contacted diffusion beside every gate, 0.9 um across every finger and 2 um at each resistor head), and 1.75 for wiring, which is the drawn ring's area over the summed footprints of its own devices. The same method gives 1240 um2 for the ring against its drawn 3149 um2, because its minimum-length switches and small bank units carry the most overhead. The estimate is therefore low for the small cells, which add up to under 1 % of it. No analog block but the ring has been drawn, and the joined floorplan of the analog blocks and the logic has not been made.

## Plots

The plots are drawn by `make plots` from the folders of one sign-off run and from the built layout. The tuning and lock plots below come from the sign-off run on commit 7e23d37. The phase-noise plot has not been drawn yet, because no sign-off run has written the jitter spectrum.

![Ring tuning at tt](plots/tuning_tt.png)

![Lock after the phase step at tt](plots/lock_tt.png)

![Phase noise by source at ss](plots/phase_noise_ss.png)

![Ring layout](plots/ring_layout.png)

## Not run

- The jitter estimate and the figure of merit (pending in this draft).
- The whole transistor loop on the current pump and detector.
- Mismatch at any corner but tt, and with more than 12 samples.
- Layout, extraction and area of every analog block but the ring, and of the joined IP.
- Power of the logic in simulation, and standby power.
