# pfd

The detector is a tri-state phase-frequency detector built from two static edge-triggered flip-flops with D tied high (the six-NAND 7474 form with an active-low clear). The flops are drawn at twice the minimum widths, so that their mismatch adds only about 5 ps (sigma) to the lock offset.

Each flop drives a pair of outputs for one half of the steering pump: the true output through two inverters, the complement through a pass gate and an inverter, so that the pair crosses together. The four last inverters are alike and unskewed, and swing rail to rail into the route and the first gates of the pump's switch drivers. The overlap that keeps both switches of a pump half on while they cross is made by the pump's own drivers beside the switch gates, so the route to the pump only moves the edges at those first gates. We judge the path match by the charge taken at the pump output.

## Reset

When both flops are set, a NAND of their outputs starts the reset. It runs through one inverter at L = 0.3 um and a NOR with en_b, whose output clears both flops. The inverter is built from the same device types and length as the weak devices of the pump's switch drivers, so the reset stretches and shrinks with the switch edges over process, supply and temperature.

The reset sets how long both pump halves are on in lock, and so the width at which each half's charge is read when the phase error is small. The loop's small-signal gain is the slope of the charge per cycle at the lock point, which is the dQ/dw of the later half at the end of the reset. A half's dQ/dw peaks at 2 to 3 times its current about 150 to 200 ps into a pulse and is within 5 % of its current from 250 to 300 ps at ff, 300 to 500 ps at tt and 400 to 500 ps at ss, or 700 ps at code 00 (width sweep in the charge_pump note). The reset is therefore 0.42, 0.53 and 0.66 ns at ff, tt and ss. A longer reset turns more of the pump's up and dn mismatch into lock offset, and at 0.54, 0.68 and 0.84 ns the mismatch row at ss was missed (failure note on the long reset at the slow corner).

en reaches the NOR directly, so en low clears the flops at once, without the delay.

## Phase window

phase_ok is 1 when neither pump half stays on longer than the window, which is the reset plus 1.0 to 1.8 ns, whichever input leads. The rising edge of up OR dn sets a one-shot flop. Its output runs through eight inverters and clocks a sample flop whose data is up OR dn, and the same edge clears the one-shot. A narrow pulse can therefore never be lost in the delay line. phase_ok is the inverted output of the sample flop.

The eight inverters are the reset's inverter, each loaded by three more of its gates, so the window follows the reset. In lock the pulses are the reset plus a few picoseconds and have ended at the sample, so phase_ok = 1. A pulse that outlasts the window is still high at the sample, so phase_ok = 0.

## Enable

en low clears both detector flops and the one-shot, and presets the sample flop, so up = dn = 0 and phase_ok = 0. Because en acts on the clear, a flop whose clock is high when en rises does not capture. Only the next rising edge of ref or fdiv sets it, so the first ref and fdiv edges after en rises pair correctly.

## Ports

| Port | Direction | Description |
|---|---|---|
| ref | in | reference clock |
| fdiv | in | divided clock |
| en | in | 0 holds both flops clear (up = dn = 0) and phase_ok at 0 |
| up, up_b | out | drives of the pump's p steering pair (up_b low sends current to out) |
| dn, dn_b | out | drives of the pump's n steering pair (dn high sends current to out) |
| phase_ok | out | 1 when up or dn was low again at the sample, one window after the first of the two edges |
| vdd, vss | supply | |

## Sizes

- Flop NANDs 1.68 to 3.36 um wide, twice the first cut, for matching.
- Reset NAND W 1.68, L 0.15 for all four devices.
- Reset inverter pfet W 0.84, nfet W 0.42, L 0.3. With a gate load of three more inverters the reset was 0.54 to 0.84 ns and too long for the mismatch rows.
- Clear NOR nfets W 1.68 and series pfets W 6.72, L 0.15, since clr_n drives twelve flop inputs.
- Last inverters of up, up_b, dn and dn_b: pfet W 3.36 and nfet W 1.68, L 0.15, for equal rising and falling edges. Each drives about 35 fF: the 5 fF estimate below, the 4 fF route of the pump testbench, about 16 fF of the pump's own drawn wire to its driver and a NAND or NOR input of W 6 or 7.5 in all.
- Phase window inverters pfet W 0.84, nfet W 0.42, L 0.3, each with a pfet W 2.52 and an nfet W 1.26 as gate load.
- 5 fF wire load estimates on up, up_b, dn and dn_b.

## Measured figures

With the pump's shielded risers (the cells of the clean-clone `.ci/run` on 39b0185, blocks, loop and pump benches, extracted pump) the detector reads a reset of 527, 654 and 416 ps, a phase window of 1.88, 2.43 and 1.45 ns, no dead zone and a path skew of 5.5, 3.4 and 7.7 ps at tt, ss and ff, with every phase_ok verdict and the release right. The transfer's slope at lock over the pump's current is 0.987 to 1.096, 0.998 to 1.076 and 1.029 to 1.126 over every code and control voltage, and 1.02, 1.00 and 1.04 at code 01 and vdd/2. The locked offsets at vdd/3, vdd/2 and 2vdd/3 are -0.7, 4.2 and 4.3 ps at tt, -0.9, 6.3 and 1.7 ps at ss and 2.0, 6.2 and 12.2 ps at ff, and the 12 mismatch samples span -55.3 to 80.9, -83.0 to 110.4 and -33.8 to 68.5 ps (mean and 3 sigma). The detector and pump draw 224 uW at tt. The figures below are from the drawing before the shields.

From the schematic detector on the extracted pump at commit 1d6aa5c, testbenches pfd_timing and pfd_enable (edges through two bench inverters, the charge_pump's extraction as load with its output held at vdd/2, a bench iref sink of 20 uA times vdd/1.8 and 4 fF of route on each drive), run through the pump bench's detector() on the development simulator (`simulator(corner, folder, build/extracted/charge_pump.spice)`). The path skew is the net charge into the held output over two cycles at zero phase error, per cycle, over the pump current, positive where up delivers more. The dead zone is 5 ps minus the width response to a +-5 ps step.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Reset pulse (ps) | 526.9 | 654.0 | 415.6 | 350 to 700 at the crossings |
| Dead zone (ps) | 0 | 0 | 0 | under 5 |
| Path skew, charge-based (ps) | 11.0 | 4.4 | 14.3 | within +-10 |
| Phase window, first edge to sample (ns) | 1.88 | 2.43 | 1.45 | |
| Window less reset (ns) | 1.35 | 1.77 | 1.03 | about 1 |
| phase_ok at zero error, 2 ns lag, 0.4 ns lag, 2 ns lead, 0.4 ns lead | 1 0 1 0 1 | 1 0 1 0 1 | 1 0 1 0 1 | 1 0 1 0 1 |
| First pulse after en, minus the 3 ns error (ps) | 554.4 | 682.9 | 441.2 | error plus reset |
| up and dn held while en is low, phase_ok held at 0 | yes | yes | yes | |

The path skew misses its 10 ps at tt and ff, with up delivering more. The reset of 1d43d36 (684, 837 and 541 ps) gave 5.3, 2.3 and 9.8 ps in the same runs, and the old one 3.2, 2.6 and 4.9 ps, so the charge at zero error moves with the reset's length, and not in one direction. The detector's two paths did not change, so this is the pump's charge while both halves are on, which the lock offset below also carries. It is open. The crossing points have not been rerun.

The loop's gain is the transfer's slope at lock. It comes from a copy of the cp_transfer testbench with the code set and a 20 ps maximum time step (the committed 200 ps step moves the slope by several percent), on the extracted pump with its bias cell, at the zero of the charge, as the loop model takes it. The pump current is the settled current of the up half in the width sweep at the same corner and code. The slope at lock is 0.98 to 1.09 times the current at tt, 0.97 to 1.06 at ss and 1.04 to 1.10 at ff, against 1.39, 1.36 and 1.54 at code 01 and vdd/2 with the old reset in the same testbench copy (27.8, 22.1 and 37.8 uA, detector of 345f12c). It is at most 1.05 at 22 of the 36 points, at every vdd/2 point at tt and ss, and at ff only at code 01, vdd/2 and 2vdd/3. Read in a deck with one control voltage the same circuit gave up to 3 % more or less, which is the resolution of these figures.

| Corner, code | current at vdd/3, vdd/2, 2vdd/3 (uA) | slope at lock (uA) | slope over current | lock offset of the transfer (ps) | secant over +-100 ps over current |
|---|---|---|---|---|---|
| tt, 00 | 10.0, 10.1, 10.0 | 9.9, 10.1, 11.0 | 0.98, 1.00, 1.09 | -5.5, -1.2, 31.3 | 1.04, 1.05, 1.04 |
| tt, 01 | 20.1, 20.1, 20.0 | 20.5, 19.9, 20.4 | 1.02, 0.99, 1.02 | -15.3, -11.4, 9.2 | 1.02, 1.03, 1.03 |
| tt, 10 | 30.1, 30.1, 30.0 | 30.9, 30.8, 31.0 | 1.03, 1.03, 1.03 | -23.6, -17.8, 4.0 | 1.04, 1.05, 1.04 |
| tt, 11 | 40.1, 40.1, 39.9 | 42.1, 42.3, 42.2 | 1.05, 1.05, 1.06 | -21.9, -15.8, -0.2 | 1.03, 1.04, 1.03 |
| ss, 00 | 8.2, 8.2, 8.2 | 8.5, 7.9, 8.6 | 1.04, 0.97, 1.06 | -8.7, -1.6, 37.5 | 1.08, 1.02, 0.99 |
| ss, 01 | 16.3, 16.3, 16.3 | 17.0, 16.0, 16.6 | 1.04, 0.98, 1.02 | -17.2, -7.7, 14.5 | 1.05, 1.02, 1.03 |
| ss, 10 | 24.5, 24.5, 24.3 | 25.8, 24.4, 24.9 | 1.06, 1.00, 1.02 | -26.0, -12.7, 8.3 | 1.07, 1.04, 1.06 |
| ss, 11 | 32.6, 32.6, 32.3 | 34.1, 32.4, 32.9 | 1.05, 0.99, 1.02 | -23.9, -10.4, 3.7 | 1.06, 1.03, 1.06 |
| ff, 00 | 12.3, 12.3, 12.3 | 13.5, 13.5, 13.0 | 1.10, 1.09, 1.06 | 0.6, 0.4, 19.0 | 1.05, 1.08, 1.04 |
| ff, 01 | 24.6, 24.6, 24.6 | 26.4, 25.9, 25.7 | 1.07, 1.05, 1.04 | -9.3, -8.1, 5.6 | 1.04, 1.05, 1.04 |
| ff, 10 | 36.9, 36.9, 36.8 | 39.9, 39.9, 39.4 | 1.08, 1.08, 1.07 | -15.7, -12.7, 1.9 | 1.05, 1.06, 1.04 |
| ff, 11 | 49.1, 49.1, 49.0 | 52.7, 52.8, 51.9 | 1.07, 1.08, 1.06 | -15.5, -13.1, -0.5 | 1.04, 1.05, 1.03 |

The transfer's own zero moves the lock point with the code, most at code 00 and 2vdd/3 (31.3 ps at tt and 37.5 ps at ss). The locked offset and mismatch rows below run at code 01 alone.

Beyond about 100 ps of error the transfer follows the current at every corner. The part that stays is a step of a few tenths of a femtocoulomb within about 60 ps of zero error, where the two halves turn on within one switch edge of each other. It did not shrink with a longer reset (at ff, vdd/2 and code 01 the slope was 1.07, 1.04, 1.11 and 1.09 times the current with resets of 0.46, 0.54, 0.65 and 0.84 ns), so it is not the unsettled current that the reset addresses. Its source in the pump has not been traced.

In lock with the drawn pump (`signoff run signoff/charge_pump.toml` on 1d6aa5c, SIGNOFF PASS with its fault caught, 4 fF of route, no mismatch) and with 12 fixed-seed mismatch samples (`signoff sim signoff/assure_lock.toml pump --corner C` on 1d6aa5c, each corner alone):

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Static phase offset at vdd/3, vdd/2 and 2vdd/3 (ps) | -12.7, -9.9, 4.5 | -16.1, -8.8, 7.1 | -8.4, -8.2, 4.5 | +-120 |
| With mismatch, mean (ps) | 4.3 | 6.9 | 4.0 | |
| With mismatch, sigma (ps) | 25.8 | 34.7 | 19.7 | |
| With mismatch, mean - 3 sigma to mean + 3 sigma (ps) | -73.2 to 81.8 | -97.1 to 111.0 | -55.0 to 63.1 | +-120 |
| Power of detector and pump (uW) | 222.9 | 187.8 | 267.0 | 250 at tt |

With the old reset (345f12c) these were -6.1, -2.0 and 5.9 ps at tt, -8.4, -4.0 and 0.2 ps at ss and -3.5, -1.5 and 8.5 ps at ff, 3 sigma spans of -46.5 to 54.9, -69.0 to 62.7 and -29.1 to 43.3 ps, and 212.0, 177.9 and 254.6 uW. The longer reset widens the spread by about half and leaves 9 ps of margin at ss. The mismatch rows take the worst of the three lock points in each sample, which is 2vdd/3 in most. The power rises by 11 uW at tt. The phase window's loaded inverters account for about 8 uW of it by a hand estimate (about 80 fF charged and discharged once a cycle).

## History

With the AOI21 clear gate at L = 0.18 um and four L = 0.7 um window inverters (345f12c), the same detector() runs on the extracted pump gave a reset of 237, 306 and 183 ps and a window of 1.33, 1.77 and 1.01 ns at tt, ss and ff, a path skew of 3.2, 2.6 and 4.9 ps, no dead zone and every verdict right. The transfer's slope at lock was 28.9, 22.3 and 38.2 uA, 1.44, 1.37 and 1.56 times the code 01 current, which took the bandwidth over the specification's 2.2 MHz at every corner (attempts record on the loop gain). On the schematic pump (3b24a88) the path skew at the corner crossings was 2.2 ps at ss, 1.71 V, -40 C and 10.25 ps at ff, 1.71 V, 125 C.

With 12 fixed-seed mismatch samples at tt, mismatch in the detector alone spread the lock offset by 4.8 ps (sigma, charge balance testbench cp_offset's circuit), on the circuit before the pump's pass gates. This has not been rerun. The supply current of the detector is included in the pump's power figure.
