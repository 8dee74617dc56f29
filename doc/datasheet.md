# assure-lock datasheet

assure-lock is a clock generator for a SoC on SKY130. It is an integer-N charge-pump PLL that multiplies a 32 MHz reference by N = 16 to 31 and delivers 512 to 992 MHz into 100 fF. It runs from one 1.8 V supply (1.71 to 1.89 V) over -40 to 125 C. The oscillator is a three-stage current-starved ring with a 4-bit MIM bank on every stage, tuned finely by the control voltage through a V-to-I converter with a 7-bit offset-current trim. One pump current serves every N, because each band's gain is proportional to its frequency and the loop bandwidth therefore does not depend on N.

The IP has two views, joined by the internal interface below: the analog top level `assure_lock_pll` (SPICE, with xschem leaf cells and the drawn ring) and the logic `assure_lock_logic` (synthesisable SystemVerilog, clocked by the reference). The project holds no netlist that joins the two, so the integrator connects them.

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

Unless a row names another run, every figure comes from the `signoff run` of the CI job on a clean clone of commit 79c30ab (empty HOME, 8 cores, 2556 s, SIGNOFF PASS for assure_lock and for the ring). In that run every loop bench simulated the ring from its extracted layout (capacitance only) and every other analog block from its schematic. The model rows come from the sampled loop model and plant, whose parameters are measured at the same corner by the blocks bench. Corners are tt (1.80 V, 27 C), ss (1.71 V, 125 C) and ff (1.89 V, -40 C).

| Figure | Limit | tt | ss | ff | Run and source |
|---|---|---|---|---|---|
| Lowest frequency of band 15 at vdd/3, worst of -40, 27, 125 C (MHz) | at most 512 | 267.5 | 193.4 | 370.0 | blocks bench ring sweep, extracted ring |
| Highest frequency of band 0 at 2vdd/3, worst of -40, 27, 125 C (MHz) | at least 992 | 1335 | 1081 | 1647 | blocks bench ring sweep, extracted ring |
| Band overlap (% of the narrower span) | at least 10 | 53.2 | 40.7 | 64.7 | blocks bench ring sweep, extracted ring |
| Trim step (% of f) | at most 1 | 0.71 | 0.64 | 0.74 | blocks bench ring sweep, extracted ring |
| Trim step under mismatch, mean + 3 sigma of the largest carry (% of current) | at most 1 | 0.71 | | | trim deck, 12 fixed-seed samples, V-to-I schematic |
| Divide ratios miscounted at 1.2 times the clamped ring maximum | 0 | 0 at 2212 MHz | 0 at 1662 MHz | 0 at 2823 MHz | divider bench, divider schematic |
| Closed-loop bandwidth over N, temperature and codes reached (MHz) | 0.8 to 2.2 | 1.40 to 1.91 | 1.22 to 1.79 | 1.59 to 2.03 | model, fitted to the extracted ring |
| Peaking (dB) | at most 2.5 | 1.75 | 1.57 | 2.00 | model, fitted to the extracted ring |
| Cold start, enable to locked, slower of N = 16 and 31 (us) | at most 30 | 14.7 | 13.8 | 14.4 | logic RTL around the model |
| Relock after 10 ms of standby, slowest (us) | at most 3 | 2.34 | 2.22 | 2.22 | logic RTL around the model |
| Losses of lock in four temperature ramps of 1 ms | 0 | 0 | 0 | 0 | logic RTL around the model |
| Reference spur (dBc) | at most -32 at ss | -89.2 | -90.6 | -94.6 | locked detector and pump bench, schematic, with the extracted ring's Kvco |
| Integrated jitter, 10 kHz to 16 MHz, at 992 MHz (ps rms) | at most 15 at ss | 14.3 | 13.8 | 13.1 | blocks bench, estimate (see Jitter) |
| Static phase error (ps) | at most 120 | 13.7 | 24.7 | 5.2 | loop bench settling run, transistors with a ring stand-in fitted to the extracted ring |
| Static phase error under mismatch, mean -3 sigma to mean +3 sigma (ps) | within +-120 | -36.2 to 36.8 | | | pump deck, 12 fixed-seed samples, schematic |
| Transistor loop locks | yes | yes | yes | yes | loop bench, settling run and ten cycles on the extracted ring |
| Model agreement on the phase step (% of the step) | at most 20 | 7.2 | 9.1 | 6.2 | loop bench, transistors against the model |
| Supply power at 992 MHz (mW) | at most 28 at tt | 19.1 | 16.9 | 24.9 | loop bench, ten transistor cycles with the extracted ring |
| Default pump current (uA) | | 20.05 | 16.30 | 24.57 | blocks bench, pump schematic fed by the bias cell |
| Output duty cycle at 992 MHz into 100 fF (%) | | 51.2 | 50.9 | 51.6 | out_buffer cell note (Results), schematic |
| Logic setup slack, hold slack (ns), route violations | at least 0, at least 0, 0 | 2.087, 0.120, 0 | | | logic flow, stock OpenROAD flow on sky130hd, worst of slow and fast |

The stretch goal of 1.5 us for relock is not met (2.22 to 2.34 us over the corners). The whole transistor loop (`make loop-transistors`, every block on transistors with the extracted ring), run on commit c79e254 whose cells are those of the sign-off run, locked at every corner with a static phase error of 2.4, 9.5 and 1.4 ps (tt, ss, ff), at 19.16, 16.89 and 24.90 mW, and agreed with the model to 3.6, 3.9 and 3.6 %.

Band 0 at mid-rail and trim 64 runs at 965.5 MHz at ss and 125 C, below 992 MHz. At ss the loop therefore locks N = 31 on band 0 with vctrl at 0.92 V (0.54 vdd), inside the tracking window, and tracking raises the trim as the temperature moves. The rows that depend on it (range_high, cold_start, temperature_ramp) are met at ss.

No offset is trimmed. The static phase error and both mismatch rows above are untrimmed figures. The 7-bit trim sets the V-to-I's offset current, which moves the ring's frequency, and drift tracking drives it to keep vctrl near mid-rail. It does not correct an offset.

## Jitter

Jitter and phase noise are estimates from simulated sensitivities and device noise. ngspice has no periodic noise analysis, and its devices are silent in transient, so no figure here comes from a noiseless transient. The ring's noise comes from its impulse sensitivity, measured with 24 small charge kicks over one cycle of the extracted ring (and four kicks of twice the charge to show the response is linear), and from .noise of the extracted ring at 24 bias points of its cycle. The bias, V-to-I, pump, filter resistor and reference driver come from .noise of their schematics. The model's loop shapes each source, and the sum is integrated from 10 kHz to 16 MHz at 992 MHz (N = 31). The jitter row is judged at ss.

| Figure (estimate, ps rms unless stated) | Limit | tt | ss | ff |
|---|---|---|---|---|
| Integrated jitter, 10 kHz to 16 MHz | at most 15 at ss | 14.25 | 13.84 | 13.06 |
| Ring, its own devices | | 10.32 | 9.87 | 9.42 |
| V-to-I | | 9.42 | 9.19 | 8.74 |
| of which starve mirrors and output diodes | | 8.01 | 7.75 | 7.62 |
| of which offset and trim units | | 4.90 | 4.89 | 4.25 |
| of which input and Rd | | 0.65 | 0.67 | 0.52 |
| Bias | | 0.44 | 0.50 | 0.37 |
| Pump | | 1.30 | 1.56 | 1.00 |
| Filter resistor | | 1.95 | 2.15 | 1.65 |
| Reference driver | | 1.48 | 1.51 | 1.26 |
| Ring phase noise at 1 MHz, its own devices, free-running (dBc/Hz) | | -90.7 | -93.0 | -90.2 |
| Oscillator phase noise at 1 MHz, ring, V-to-I and bias, free-running (dBc/Hz) | | -88.1 | -90.3 | -87.6 |
| Oscillator figure of merit at 1 MHz (dB) | stretch, at most -140 | -135.5 | -138.3 | -133.8 |
| Band and vctrl of the estimate, trim 64 | | band 1, 0.811 V | band 0, 0.922 V | band 3, 0.873 V |

The figure of merit uses the oscillator's phase noise and the supply power of the V-to-I and ring, and the stretch goal is not met. The jitter row was first missed by a factor of four, because the V-to-I's output diodes passed their noise to the ring with a large current gain. The V-to-I now runs at 16 times the reference, with output diodes of nine ring stages' worth on the n line and four on the p line, which costs about 16 mW at tt. The three attempts and their figures are in the attempts record on the jitter row.

In the run above, doubling one kick's charge changed the response by up to 2.9 % at tt, 8.9 % at ss and 3.1 % at ff. The single and doubled kicks scatter by a few percent at every phase, which is the resolution of the delay measurement on a ring whose period drifts by a few hundred ppm during the run, so the ring's share carries an uncertainty of that order.

## Power by block

The table gives the supply power of each block at 992 MHz (N = 31) from the blocks bench of the same run, each from its own deck at its operating point and loaded by its next stage. The V-to-I and ring run at trim 64 on the band nearest 992 MHz, at the control voltage where the ring runs at 992 MHz. Each reference current is counted in the block that receives it.

| Block | tt (uW) | ss (uW) | ff (uW) |
|---|---|---|---|
| V-to-I and ring | 17835 | 15683 | 23427 |
| Output buffer | 700 | 643 | 763 |
| Divider | 309 | 293 | 333 |
| Detector and pump | 177 | 145 | 217 |
| Window comparators, both | 77.8 | 60.8 | 99.4 |
| Bias | 35.6 | 29.5 | 44.0 |
| control_ref ladder | 9.1 | 6.9 | 11.9 |
| Sum | 19143 | 16861 | 24895 |
| Whole loop, loop bench | 19145 | 16870 | 24876 |

The sum lies within 0.1 % of the whole loop's figure at every corner. The V-to-I and ring take over 90 % of the power. Most of it is the V-to-I's output diodes, which carry nine and four times a ring stage's starve current to keep their noise below the ring's own (Jitter). The loop filter draws no supply current.

The logic was not simulated for power. The final report of `make flow` on the RTL of commit 70940e7, which gives the same slacks as the logic flow note (Results), holds a vectorless estimate of 0.83 mW at slow and 1.24 mW at fast, at the flow's default activity and with fdiv at its 148 MHz constraint. In lock fdiv runs at 32 MHz, so this is an upper estimate. Standby power was not measured.

## Area

| Part | Area (um2) | Source |
|---|---|---|
| Ring with its bank | 3149 | drawn layout, 69.8 x 45.1 um, ring sign-off in the CI run on 79c30ab |
| Loop filter | 23200 | estimate from the schematic |
| V-to-I | 79400 | estimate from the schematic |
| control_ref | 8600 | estimate from the schematic |
| Bias | 4000 | estimate from the schematic |
| Charge pump | 3100 | estimate from the schematic |
| Window comparators, both | 2500 | estimate from the schematic |
| Detector, divider, output buffer and its dummy | 500 | estimate from the schematics |
| Logic | 32202 (11790 of cells) | die of the logic flow, routed on sky130hd |
| Total | about 156700 (0.157 mm2) | |

The estimate sums W x L over every device of each schematic, with every instance counted (two window comparators, two buffers, four divider cells). MIM capacitors are multiplied by 1.15 for their spacing in an array. Transistors and resistors are multiplied by 5. That allows a factor of about 3 from W x L to each device's footprint (3.0 over these schematics, with 0.55 um of contacted diffusion beside every gate, 0.9 um across every finger and 2 um at each resistor head), and 1.75 for wiring, which is the drawn ring's area over the summed footprints of its own devices. The same method gives 1240 um2 for the ring against its drawn 3149 um2, because its minimum-length switches and small bank units carry the most overhead. The estimate is therefore low for the small cells, which add up to under 1 % of it. No analog block but the ring has been drawn, and the joined floorplan of the analog blocks and the logic has not been made.

## Plots

The plots are drawn by `make plots` from the folders of the sign-off run on commit 79c30ab named above and from the layout that its clone built: the extracted ring's tuning at tt, the settling run's lock after a 1 ns step at tt, the phase noise at the output by source at ss (estimate, shown up to 16 MHz, where the integration ends) and the drawn ring. The plotting script drew them with its phase-noise range of the following commit.

![Ring tuning at tt](plots/tuning_tt.png)

![Lock after the phase step at tt](plots/lock_tt.png)

![Phase noise by source at ss](plots/phase_noise_ss.png)

![Ring layout](plots/ring_layout.png)

## Not run

- The V-to-I cell's own testbenches (v2i_dc, v2i_settle) on the cell at 16 times the reference (the V-to-I cell note).
- Mismatch at any corner but tt, and with more than 12 samples.
- Layout, extraction and area of every analog block but the ring, and of the joined IP.
- Power of the logic in simulation, and standby power.
