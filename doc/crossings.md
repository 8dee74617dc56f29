# Corner crossings

The sign-off corners pair slow transistors with a hot, low supply and fast transistors with a cold, high supply, with the resistors and capacitors following the transistors. The specification's ranges (1.71 to 1.89 V, -40 to 125 C) allow other combinations, and some of them are harder for a single block. We run each leaf block's shortest bench once at four such crossings, outside CI, with `make crossings`. The target runs two ngspice processes at a time and writes build/crossings/POINT/results.txt and results.json. `BLOCKS` and `POINTS` pick a subset, and tt, ss and ff are also accepted as points.

Runs A to F were made on the V-to-I and ring before the split oscillator (static and fast starve lines, commit 7b183c5 and after). Run G repeats the V-to-I and the ring on the split oscillator with the stacked fast nfet diode. Run H repeats the loop model at the four points on the split oscillator with the 55 pF C1, and it misses three specification rows there (Loop at the crossings). Run I was to repeat it on the V-to-I with its second input and stopped at the pump's code-switch deck, and run J repeats the V-to-I and the ring on that V-to-I.

The ring is simulated from its extracted layout (capacitance only), driven by the schematic V-to-I and bias. Every other block is simulated from its schematic. Each run below was made in a clean checkout of the named commit, where make rebuilt the netlists and extracted the ring again. The three extracted rings are identical.

## RV11: pump mismatch at the top code

The review of logic, model and corners found up and dn at icp = 3 (40 uA) differing by 5.6 % at ss and 125 C and by 6.1 % at ss and -40 C, near 2vdd/3, against the 5 % budget of the pump. Run A reproduced it on the circuit of 5c4ea22: 6.19 % at ss_cold and 5.68 % at ss_passives_low with the bench's reference sink. Fed by the bias cell, which with low resistors delivers 21.7 uA where the sink gives 19.0 uA, the pump reached 10.37 % at ss_passives_low.

The repair in a177a85 gives each unit group its own cascode. Run B repeats the pump and detector benches on it, and code 3 then holds 1.62 % or less from the sink and 2.76 % or less from the bias cell at every crossing.

| Point | Code 3, sink, run A (%) | Code 3, sink, run B (%) | Code 3, bias cell, run A (%) | Code 3, bias cell, run B (%) | Worst other code, run B (%) |
|---|---|---|---|---|---|
| ss_cold | 6.19 | 0.63 | 4.99 | 0.51 | 0.52 |
| ff_hot_low | 2.02 | 1.33 | 3.13 | 1.23 | 1.26 |
| ss_passives_low | 5.68 | 1.62 | 10.37 | 2.76 | 1.69 |
| ff_passives_high | 1.16 | 0.32 | 1.04 | 0.32 | 0.37 |

## RV12: detector path skew at fast and hot with low supply

The same review found about 12 ps of charge-based path skew at ff, 125 C and 1.71 V, against the detector's 10 ps budget, and the pass gates added later to the pump's switch drives had not been run there. The skew is the magnitude of the net charge at zero phase error over the pump current. Run A gave 12.35 ps at ff_hot_low. The repair in a177a85 sets the dn and dn_b pull-downs of the detector to W 0.42, and run B gives 7.80 ps there. The reset pulse did not move, and the lock offset of the pump deck stayed well inside the 40 ps budget in both runs.

| Point | Path skew, run A (ps) | Path skew, run B (ps) | Reset pulse, run A (ps) | Reset pulse, run B (ps) | Static phase offset, run A (ps) | Static phase offset, run B (ps) |
|---|---|---|---|---|---|---|
| ss_cold | 9.04 | 5.86 | 282.4 | 281.2 | 9.1 | 5.4 |
| ff_hot_low | 12.35 | 7.80 | 256.5 | 256.4 | -9.8 | -5.6 |
| ss_passives_low | 3.17 | 1.15 | 316.1 | 314.4 | 3.4 | 2.4 |
| ff_passives_high | 0.81 | 0.68 | 193.1 | 193.3 | -1.0 | -0.5 |

## Points

| Point | Transistors | Resistors and capacitors | vdd (V) | Temperature (C) |
|---|---|---|---|---|
| ss_cold | ss | high (ss) | 1.71 | -40 |
| ff_hot_low | ff | low (ff) | 1.71 | 125 |
| ss_passives_low | ss | low (ff) | 1.71 | 125 |
| ff_passives_high | ff | high (ss) | 1.89 | -40 |

Each header is the corner header of make dev for the transistor corner, with the four resistor and capacitor lines taken from the other corner's header and the point's own temperature and supply. A header that lacks one of those lines, or holds it twice, or names another process, stops the run.

We kept the supply and temperature of the sign-off corner for the two passives crossings. Each then differs from ss or ff in its resistors and capacitors alone, so any change from the sign-off figures is theirs. This pairing also stresses the currents. The bias cell sets its current as vdd/3 over res_high_po, so low resistors raise every current copied from it while slow, hot transistors at 1.71 V have the least headroom. High resistors lower the currents while fast, cold transistors at 1.89 V run fastest, which gives the divider the highest test frequency of the four points (2417 MHz in run A, 2486 MHz in run I).

## Runs

| Run | Command | Commit | Date (UTC) | Blocks | ngspice runs, CPU |
|---|---|---|---|---|---|
| A | `make crossings` | 5c4ea22 | 2026-12-23, 02:58 to 03:41 | every leaf block | 204 runs, 3655 s |
| B | `make crossings BLOCKS="charge_pump pfd"` | a177a85 | 2026-12-23, 03:52 to 04:12 | pfd, charge_pump and the pump deck | 32 runs, 2251 s |
| C | `make crossings BLOCKS=ring` | 35d0d79 | 2026-12-23, 03:42 to 03:48 | ring, with kv at the range thresholds added | 80 runs, 660 s |
| D | `make crossings BLOCKS=loop WORKERS=8` | 158d813 | 2026-12-23, 04:50 to 05:14 | the blocks bench at each point, its loop model and the RTL around it | 10997 s of CPU in all |
| E | `make crossings BLOCKS="pfd loop" POINTS=ff_passives_high WORKERS=3` | 5ae2fe2 | 2026-12-23, 05:58 to 07:00 | detector, pump deck and the blocks bench at ff_passives_high after the phase window change, beside the CI run at low priority | 288 runs, 3995 s |
| F | `make crossings BLOCKS=pfd POINTS="ss_cold ff_hot_low ss_passives_low" WORKERS=3` | e565339 | 2026-12-23, 07:00 to 07:04 | detector and pump deck at the other three points on the wider window (same circuit as 5ae2fe2) | |
| G | `make crossings BLOCKS="v2i ring" WORKERS=2` | d220db5 | 2026-12-23, 23:29 to 23:50 | V-to-I and ring on the split oscillator with the stacked fast diode, beside other runs | |
| H | `make crossings BLOCKS=loop WORKERS=5` | 4b4b3b0 | 2026-12-24, 01:51 to 02:53 | the blocks bench at each point on the split oscillator with the 55 pF C1, beside three whole transistor loops | |
| I | `make crossings BLOCKS=loop POINTS="ss_passives_low ff_passives_high ff_hot_low" WORKERS=4` | a3c167a | 2026-12-27, 01:58 to 04:16 | the blocks bench at three points on the V-to-I with its second input and the re-centred filter, beside other runs; stopped at cp_code_kick (Loop at the crossings) | |
| J | `make crossings BLOCKS="v2i ring"` at ss_cold, tt, ss and ff (a3c167a, v2i again on 13b6bd7), then at ff_hot_low, ss_passives_low and ff_passives_high (e7416ba) | a3c167a, 13b6bd7, e7416ba | 2026-12-27, 02:00 to 04:40 | V-to-I and ring on the V-to-I with its second input | |

Run A holds the detector and pump before the RV11 and RV12 repair, and run B after it. Run C repeats the ring on the same ring as run A, and its range figures equal run A's to the last digit. The cp_dc testbench changed between runs A and B (331d949). In run A each code's window sweep is one run of cp_dc with its two code sources set. In run B cp_dc sweeps every code itself. Both take the worst of nine points from vdd/3 to 2vdd/3. The runs shared the machine's eight cores with other jobs through the project's core pool, so wall times are longer than the CPU alone would give.

## Loop at the crossings

Run I was to close the loop model on the V-to-I with its second input and the re-centred filter (a3c167a) at ss_passives_low, ff_passives_high and ff_hot_low. It gave no loop figure: the blocks bench's cp_code_kick deck (the pump's code switch from 11 into a held out, added after run H) stopped with a timestep too small at 0.1 ps on the detector's u_q node at ff_hot_low and ff_passives_high, and at ss_passives_low it ran for more than 2 h without ending, against 4 min of CPU at ss, and was stopped. The deck at the crossings was not traced, and the three crossing rows of the loop stay on signoff/pending with run H's figures, which were made on the V-to-I before its second input. Development ring runs of the same V-to-I (attempt A3 of the failure note on the loop's gain at ss in the upper part of the control window) give Kvco on band 15 at ff_hot_low of 330, 290 and 243 MHz/V at 0.45, 0.55 and 0.61 vdd, against 301, 215 and 170 before, and on band 0 at ss_cold 797, 700 and 656 MHz/V against 989, 787 and 669; these are ring runs, not the loop.

Run H closes the loop model of the blocks bench at each point on the split oscillator, with the stacked fast diode and the 55 pF C1, fitted to the point's own ring sweep and blocks, with the RTL of its commit around it.

| Figure | Limit | ss_cold | ff_hot_low | ss_passives_low | ff_passives_high |
|---|---|---|---|---|---|
| bandwidth, lowest over N and the codes reached (MHz) | at least 0.8 (spec row bandwidth_min) | 0.858 | 0.966 | 0.770, miss | 1.443 |
| bandwidth, highest (MHz) | at most 2.2 (spec row bandwidth_max) | 1.968 | 1.984 | 1.977 | 2.211, miss |
| peaking (dB) | at most 2.5 (spec row peaking) | 1.986 | 2.586, miss | 3.111, miss | 1.393 |
| cold start (us) | at most 30 (spec row cold_start) | 14.59 | 14.31 | 14.41 | 15.03 |
| relock from standby (us) | at most 3 (spec row relock) | 2.66 | 2.28 | 2.22 | 2.84 |
| lock losses on the temperature ramps | 0 (spec row temperature_ramp) | 0 | 0 | 0 | 0 |
| reference spur (dBc) | at most -32 (spec row reference_spur) | -77.8 | -89.8 | -86.3 | -91.6 |

The bandwidth goes as Icp R kv / (2 pi), and Icp R does not move with the resistors, since the pump current is vdd/3 over a resistor of the filter resistor's kind. The spread is in kv = Kvco / f. `tools/loop_spread.py` on run H's plants splits it by operating temperature: at 1.71 V kv falls by about half from -40 to 125 C, and at 125 C by a further quarter across the tracking window, so at ss_passives_low the lowest kv (0.398 /V at 125 C) meets a low R C1, the damping is lowest, and the peaking reaches 3.11 dB and the lowest bandwidth 0.770 MHz. At 1.89 V kv falls by only a fifth with temperature, and high passives with fast, cold transistors put the highest bandwidth at 2.211 MHz. The 55 pF C1 that bought relock margin at ss lowered the damping everywhere. A pump current that rises with temperature, put to the model alone, narrows three points but not ff_passives_high, because kv's temperature coefficient depends on the supply (failure note on the loop's gain over temperature at the crossings). These misses are open and stand on signoff/pending. They need an oscillator gain that holds over temperature and the window (RV17), and were not repaired in this landing.

Runs D and E below were made on the V-to-I and ring before the split oscillator.


Run D closes the loop model of the blocks bench at each point, fitted to the point's own ring sweep and blocks, with the RTL of 70940e7 around it. It answers the question the kv misses below leave open. bandwidth_min holds at ss_passives_low with 0.99 MHz, where band 0's kv at mid-rail is 0.333 /V, because the loop's gain is kv times f, f is higher there (band 0 at mid-rail 1174 MHz against 1015 MHz at ss), and the pump current, vdd/3 across a resistor, rises as the resistors fall.

| Figure | Limit | ss_cold | ff_hot_low | ss_passives_low | ff_passives_high |
|---|---|---|---|---|---|
| bandwidth, lowest over N and the codes reached (MHz) | at least 0.8 (spec row bandwidth_min) | 1.094 | 1.260 | 0.987 | 1.454 |
| bandwidth, highest (MHz) | at most 2.2 (spec row bandwidth_max) | 1.706 | 1.803 | 1.536 | 1.933 |
| peaking (dB) | at most 2.5 (spec row peaking) | 1.598 | 1.976 | 2.355 | 1.335 |
| trim codes reached | | 40 to 86 | 57 to 70 | 52 to 78 | 59 to 73 |
| cold start (us) | at most 30 (spec row cold_start) | 15.13 | 14.56 | 14.41 | 15.56 |
| relock from standby (us) | at most 3 (spec row relock) | 2.75 | 2.44 | 2.34 | 3.16, miss |
| lock losses on the temperature ramps | 0 (spec row temperature_ramp) | 0 | 0 | 0 | 3, miss |
| reference spur (dBc) | at most -32 (spec row reference_spur) | -82.4 | -91.2 | -87.7 | -97.2 |

At ff_passives_high the three losses are on the N = 31 cold ramp. After a trim step phase_ok stayed low for five cycles, and the logic ends a lock after four. The relock from the lower tracking threshold at N = 16 took 86 cycles in acquire. Both come from the detector's phase window, which is 0.75 ns at fast transistors (pfd_timing) against the 1 ns of the plan, so the phase leaves it on every trim step and needs longer to settle inside it for the 16 cycles of lock.

We tried three repairs on the parameter set of run D at ff_passives_high (model rows alone, `benches.logic.model_rows`), as the failure note on the phase window records:

- Not counting phase_ok for 16 cycles after a trim step. No ramp losses, but the logic bench's reference_edge_slip case failed, because a missing edge in those cycles was flagged after more than 16 cycles. Relock unchanged.
- Eight cycles instead of four in the 16 cycles after a step. No ramp losses, but the missing edge was flagged after 12 cycles against the case's 8. Relock unchanged.
- The window alone widened in the parameter set to 0.85, 0.92 and 1.0 ns. Relock 3.00, 2.94 and 2.81 us, no ramp losses, the logic unchanged.

The third was taken into the circuit. The window inverters of the detector went from L = 0.55 to L = 0.7 um (5ae2fe2), which gives 1.01 ns at ff, 1.33 ns at tt and 1.77 ns at ss (pfd_timing, `python3 -m benches.dev`). Run E repeats the detector, the pump deck and the loop at ff_passives_high on that circuit.

| Figure | Limit | ff_passives_high, run D | ff_passives_high, run E |
|---|---|---|---|
| phase window (ns) | about 1 (architecture, Blocks) | 0.750 | 1.006 |
| reset pulse (ps) | 150 to 350 (architecture, Blocks) | 193.1 | 193.3 |
| path skew, charge-based (ps) | at most 10 (architecture, Blocks) | 0.68 | 0.68 |
| static phase offset in the pump deck, no mismatch (ps) | at most 40 (architecture, Budgets) | -0.5 | -0.5 |
| bandwidth, lowest and highest (MHz) | 0.8 to 2.2 (spec rows bandwidth_min, bandwidth_max) | 1.454, 1.933 | 1.454, 1.933 |
| peaking (dB) | at most 2.5 (spec row peaking) | 1.335 | 1.335 |
| cold start (us) | at most 30 (spec row cold_start) | 15.56 | 15.25 |
| relock from standby (us) | at most 3 (spec row relock) | 3.16, miss | 2.81 |
| lock losses on the temperature ramps | 0 (spec row temperature_ramp) | 3, miss | 0 |
| reference spur (dBc) | at most -32 (spec row reference_spur) | -97.2 | -97.2 |

Run E misses nothing at ff_passives_high. The clean-clone CI run on f6dd44b, which holds the same circuit, gives relock of 2.44, 2.47 and 2.28 us at tt, ss and ff against 2.69, 2.84 and 2.47 us before, with the same bandwidth and peaking. The loop of run D at the other three points was not rerun on the wider window. A wider window only lets lock be declared sooner and keeps phase_ok high over a larger error, so their relock, cold start and ramp figures are expected to hold or improve, but that is an expectation, not a run. The detector and the pump deck at those three points on the new circuit are in run F.

## Misses

Run H misses three specification rows of the loop: peaking at ff_hot_low (2.59 dB) and ss_passives_low (3.11 dB), bandwidth_min at ss_passives_low (0.77 MHz) and bandwidth_max at ff_passives_high (2.21 MHz), as above, and they stand on signoff/pending. The rest of this section concerns the V-to-I and the ring.

No specification row of the V-to-I or the ring is missed at any crossing in run J, on the V-to-I with its second input, nor in run G before it. The misses that stand are budgets of the plan.

| Point | Block | Figure | Value, run J | Limit |
|---|---|---|---|---|
| every point | v2i | gm Rd at vdd/3 | 0.77 to 2.16 | at least 4 (architecture, Blocks) |
| ss_cold | ring | band 0 at mid-rail, trim 64 | 972 MHz | at least 1040 MHz (architecture, Frequency plan and loop budget) |
| ss_cold | ring | kv, band 0 and band 15 at mid-rail | 0.772 and 0.903 /V | 0.4 to 0.6 /V (same) |
| ff_hot_low | ring | kv, band 15 at mid-rail | 0.862 /V | 0.4 to 0.6 /V (same) |
| ss_passives_low | ring | kv, band 15 at mid-rail | 0.702 /V | 0.4 to 0.6 /V (same) |
| ff_passives_high | ring | kv, band 0 and band 15 at mid-rail | 0.874 and 0.919 /V | 0.4 to 0.6 /V (same) |

The split ring's long starve units raise kv on every band (RV17), so the sign-off corners miss the kv budget as well, and the loop filter is centred on that spread. Band 0 at mid-rail at ss_cold lies under 1040 MHz as it did on the ring before. On the ring before, the misses of run C were band 0 at mid-rail at ss_cold (1031 MHz) and kv at mid-rail of 0.608, 0.333 and 0.628 /V at ss_cold, ss_passives_low and ff_passives_high.

Run A's misses, all repaired in run B, were:

| Point | Block | Figure | Value, run A | Limit |
|---|---|---|---|---|
| ss_cold | charge_pump | up and dn mismatch, code 3, bench sink | 6.19 % | at most 5 % (architecture, Blocks) |
| ss_passives_low | charge_pump | up and dn mismatch, code 3, bench sink | 5.68 % | at most 5 % (same) |
| ss_passives_low | charge_pump | up and dn mismatch, code 3, bias cell | 10.37 % | at most 5 % (same) |
| ff_hot_low | pfd | path skew, charge-based | 12.35 ps | at most 10 ps (same) |

## Results

Every figure of the four points follows, one table a block. A limit names the specification row (from the locked specification limits) or the section of the assure-lock architecture that gives the budget. A figure with no limit is printed only. A miss is marked beside the value.

### Bias

Run A, schematic, testbenches bias_dc, bias_startup, bias_compliance, bias_temp and bias_noise.

| Figure | Limit | ss_cold | ff_hot_low | ss_passives_low | ff_passives_high |
|---|---|---|---|---|---|
| iref_cp (uA) |  | 17.73 | 20.39 | 21.72 | 18.42 |
| iref_v2i (uA) |  | 17.73 | 20.39 | 21.72 | 18.42 |
| iref_track (uA) |  | 4.433 | 5.098 | 5.43 | 4.604 |
| iref_range (uA) |  | 4.433 | 5.098 | 5.43 | 4.604 |
| start-up from 0 V (us) | at most 1 (architecture, Blocks) | 0.5176 | 0.3208 | 0.3313 | 0.3903 |
| restart after pd (us) |  | 0.3515 | 0.1856 | 0.2285 | 0.1748 |
| output with pd = 1 (nA) |  | 0.8941 | 0.8724 | 0.9555 | 0.812 |
| compliance, 0.5 V to vdd - 0.3 V (%) |  | 0.06942 | 0.3008 | 0.4258 | 0.08488 |
| iref_v2i spread over -40 to 125 C (%) |  | 4.187 | 4.173 | 4.237 | 4.046 |
| power (uW) |  | 28.15 | 37.05 | 41.01 | 32.63 |
| iref_v2i noise at 10 kHz (pA/rtHz) |  | 12.05 | 11.5 | 12.03 | 12.18 |

### V-to-I

Run J, on the V-to-I with its second input (13b6bd7 at ss_cold, e7416ba at the other three points, the same cell), schematic, testbenches v2i_dc at trim 64, v2i_settle with the settle bypass, where the extracted ring is parked as the load, and v2i_release.

| Figure | Limit | ss_cold | ff_hot_low | ss_passives_low | ff_passives_high |
|---|---|---|---|---|---|
| gm Rd at vdd/3 | at least 4 (architecture, Blocks) | 0.7698, miss | 2.144, miss | 1.795, miss | 2.156, miss |
| output current at vdd/2 (uA) |  | 508.9 | 673.9 | 631.3 | 638.9 |
| (dI/dV)/I over 0.45 to 0.55 vdd (/V) |  | 1.014 | 1.085 | 1.09 | 0.8619 |
| clamped current over vdd/2 current |  | 1.492 | 1.41 | 1.353 | 1.661 |
| input capacitance (pF) |  | 4.624 | 4.697 | 4.695 | 4.43 |
| settling to 1 %, settle = 1 (ns) |  | 301.2 | 243.6 | 285 | 203.3 |
| supply current in pd (uA) |  | 19 | 21.11 | 19.23 | 21 |
| static share at the fall of settle (%) |  | 100 | 101.8 | 100.4 | 100.2 |
| ring's change from the fall of settle to 4 us after it (%) |  | 0.03851 | -0.359 | -0.08653 | -0.03042 |

gm Rd at vdd/3 misses the plan's 4 at every point, and at the sign-off corners (V-to-I note): the regular-Vt input sits nearer weak inversion at vdd/3, and the second input sets more of the gain above mid-rail. No specification row judges it. The current settles to 1 % with settle = 1 within 204 to 301 ns at the four points, inside the sequencer's 406 ns, where run G gave 1092 ns at ss_cold and 791 ns at ss_passives_low on the V-to-I before. The ring moves by -0.36 % over the 4 us after settle falls at ff_hot_low, where the static current stands 1.8 % above its settled value at the fall (V-to-I note).

### Ring

Run J, extracted layout driven by the schematic V-to-I with its second input and bias (a3c167a at ss_cold, e7416ba at the other three points, the same cells), testbench ring_tune at trim 64 and the point's own temperature. The clamped maximum is band 0 at trim 127 with vctrl at vdd.

| Figure | Limit | ss_cold | ff_hot_low | ss_passives_low | ff_passives_high |
|---|---|---|---|---|---|
| band 0 at 2vdd/3 (MHz) | at least 992 MHz (spec row range_high) | 1166 | 1566 | 1235 | 1671 |
| band 15 at vdd/3 (MHz) | at most 512 MHz (spec row range_low) | 144.1 | 272 | 247.3 | 169.3 |
| band 0 at mid-rail (MHz) | at least 1040 MHz (architecture, Frequency plan and loop budget) | 972.1, miss | 1410 | 1131 | 1303 |
| band 15 at mid-rail (MHz) | at most 465 MHz (architecture, Frequency plan and loop budget) | 190.7 | 364.6 | 315.7 | 232.3 |
| clamped maximum, band 0, trim 127, vdd (MHz) |  | 1358 | 1650 | 1280 | 2071 |
| ring and V-to-I power, band 0 at mid-rail (mW) |  | 2.632 | 3.911 | 3.514 | 3.851 |
| kv, band 0 at vdd/3 (/V) |  | 0.7613 | 0.9535 | 0.7955 | 1.093 |
| kv, band 0 at mid-rail (/V) | 0.4 to 0.6 /V (architecture, Frequency plan and loop budget) | 0.7724, miss | 0.5507 | 0.4586 | 0.8736, miss |
| kv, band 0 at 2vdd/3 (/V) |  | 0.5499 | 0.2169 | 0.1448 | 0.6968 |
| kv, band 15 at vdd/3 (/V) |  | 0.749 | 1.128 | 0.9646 | 1.007 |
| kv, band 15 at mid-rail (/V) | 0.4 to 0.6 /V (architecture, Frequency plan and loop budget) | 0.9028, miss | 0.8623, miss | 0.7015, miss | 0.9188, miss |
| kv, band 15 at 2vdd/3 (/V) |  | 0.7118 | 0.4272 | 0.2658 | 0.907 |
| kv at vdd/3 over kv at mid-rail, band 0 |  | 0.9856 | 1.731 | 1.734 | 1.251 |
| kv at 2vdd/3 over kv at mid-rail, band 0 |  | 0.712 | 0.3939 | 0.3156 | 0.7976 |
| kv at vdd/3 over kv at mid-rail, band 15 |  | 0.8297 | 1.308 | 1.375 | 1.096 |
| kv at 2vdd/3 over kv at mid-rail, band 15 |  | 0.7884 | 0.4954 | 0.3789 | 0.9872 |

range_low and range_high hold at every point. The second input flattens the ring's gain over the window: at 2vdd/3 kv on band 0 is 0.32 to 0.80 of its mid-rail value, where run G gave 0.11 to 0.53, and at vdd/3 1.0 to 1.7 times it, where run G gave 1.8 to 2.8. Band 0 at mid-rail at ss_cold lies under 1040 MHz (972 MHz, 1008 MHz in run G), a budget of the plan. The blocks bench of run I at the three points it reached counted every ratio right at 1.2 times its own clamped maximum (2486, 2356 and 1768 MHz at ff_passives_high, ff_hot_low and ss_passives_low; each of the three fdiv periods of every divider run within the bench's 0.1 input cycles of N, read from the run logs, since run I stopped before it printed its figures).

### Divider

Run A, the divider of schematic div23 cells, testbench divider_count at every ratio at 1.2 times the extracted ring's clamped maximum at the same point.

| Figure | Limit | ss_cold | ff_hot_low | ss_passives_low | ff_passives_high |
|---|---|---|---|---|---|
| test frequency, 1.2 x clamped maximum (MHz) |  | 1698 | 2174 | 1723 | 2417 |
| ratios 16 to 31 miscounted | at most 0 (spec row divider_count) | 0 | 0 | 0 | 0 |

### Output buffer

Run A, schematic, testbench out_buffer_duty at 992 MHz into 100 fF.

| Figure | Limit | ss_cold | ff_hot_low | ss_passives_low | ff_passives_high |
|---|---|---|---|---|---|
| duty at out (%) | 45 to 55 (architecture, Blocks) | 51.15 | 51.39 | 50.89 | 51.62 |
| duty at in (%) |  | 50.23 | 50.54 | 51.93 | 49.52 |
| output rise (ps) |  | 51.21 | 39.35 | 48.04 | 33.85 |
| output fall (ps) |  | 43.36 | 42.93 | 52.91 | 32.36 |
| power at 992 MHz (mW) |  | 0.6181 | 0.659 | 0.6429 | 0.7631 |
| out with pd = 1 (mV) |  | 0.003747 | 0.2471 | 0.01147 | 0.005294 |

### Detector

Run B, schematic, testbenches pfd_timing and pfd_enable with the schematic pump as load and a bench iref sink.

Run B has the phase window inverters at L = 0.55 um. Run E, at L = 0.7 um, gives a window of 1.006 ns at ff_passives_high with the other figures of that column unchanged (Loop at the crossings). Run F gives 1.616, 1.388 and 1.768 ns at ss_cold, ff_hot_low and ss_passives_low, with every other figure of the table above equal to run B's to the digits shown and the pump deck's static phase offset at 5.4, -5.6 and 2.4 ps.

| Figure | Limit | ss_cold | ff_hot_low | ss_passives_low | ff_passives_high |
|---|---|---|---|---|---|
| reset pulse (ps) | 150 to 350 (architecture, Blocks) | 281.2 | 256.4 | 314.4 | 193.3 |
| dead zone (ps) | at most 5 (architecture, Blocks) | 0 | 0 | 0 | 0 |
| path skew, charge-based (ps) | at most 10 (architecture, Blocks) | 5.863 | 7.802 | 1.152 | 0.6819 |
| phase window (ns) |  | 1.219 | 1.004 | 1.306 | 0.7501 |
| phase_ok verdicts right | at least 1 (architecture, Blocks) | 1 | 1 | 1 | 1 |
| release after en right | at least 1 (architecture, Blocks) | 1 | 1 | 1 | 1 |
| first pulse after en, excess (ps) |  | 322.8 | 272.5 | 340.9 | 214.6 |

Run A, before the repair, gave path skews of 9.04, 12.35 (miss), 3.17 and 0.81 ps and reset pulses of 282.4, 256.5, 316.1 and 193.1 ps in the same order. Its other detector figures equal run B's within 2 %.

### Charge pump

Run B, schematic, testbenches cp_dc (fed by the bench sink and by the bias cell), cp_dc at 125 C, cp_offset, and cp_kick with the extracted ring.

| Figure | Limit | ss_cold | ff_hot_low | ss_passives_low | ff_passives_high |
|---|---|---|---|---|---|
| up at code 0, vdd/2 (uA) |  | 9.51 | 9.498 | 9.503 | 10.51 |
| dn at code 0, vdd/2 (uA) |  | 9.513 | 9.505 | 9.508 | 10.52 |
| up at code 1, vdd/2 (uA) |  | 19.02 | 18.99 | 19 | 21.02 |
| dn at code 1, vdd/2 (uA) |  | 19.02 | 18.86 | 19.01 | 21.03 |
| up at code 2, vdd/2 (uA) |  | 28.48 | 28.46 | 28.47 | 31.5 |
| dn at code 2, vdd/2 (uA) |  | 28.57 | 28.22 | 28.53 | 31.58 |
| up at code 3, vdd/2 (uA) |  | 37.98 | 37.94 | 37.93 | 42.01 |
| dn at code 3, vdd/2 (uA) |  | 38.08 | 37.6 | 38.03 | 42.1 |
| up and dn mismatch over vdd/3 to 2vdd/3, code 0, bench iref sink (%) | at most 5 (architecture, Blocks) | 0.1229 | 0.413 | 0.4463 | 0.1213 |
| up and dn mismatch over vdd/3 to 2vdd/3, code 1, bench iref sink (%) | at most 5 (architecture, Blocks) | 0.1662 | 1.032 | 0.665 | 0.1243 |
| up and dn mismatch over vdd/3 to 2vdd/3, code 2, bench iref sink (%) | at most 5 (architecture, Blocks) | 0.5199 | 1.265 | 1.113 | 0.3502 |
| up and dn mismatch over vdd/3 to 2vdd/3, code 3, bench iref sink (%) | at most 5 (architecture, Blocks) | 0.6258 | 1.33 | 1.62 | 0.3189 |
| up at 2vdd/3, code 1, bench iref sink (uA) |  | 18.99 | 18.9 | 18.89 | 21.01 |
| dn at 2vdd/3, code 1, bench iref sink (uA) |  | 19.03 | 18.9 | 19.01 | 21.03 |
| up at 2vdd/3, code 3, bench iref sink (uA) |  | 37.84 | 37.61 | 37.42 | 41.97 |
| dn at 2vdd/3, code 3, bench iref sink (uA) |  | 38.08 | 37.71 | 38.03 | 42.1 |
| up and dn mismatch over vdd/3 to 2vdd/3, code 0, bias cell (%) | at most 5 (architecture, Blocks) | 0.1082 | 0.4609 | 0.59 | 0.1276 |
| up and dn mismatch over vdd/3 to 2vdd/3, code 1, bias cell (%) | at most 5 (architecture, Blocks) | 0.1366 | 0.9121 | 0.9603 | 0.1253 |
| up and dn mismatch over vdd/3 to 2vdd/3, code 2, bias cell (%) | at most 5 (architecture, Blocks) | 0.4592 | 1.144 | 1.693 | 0.3697 |
| up and dn mismatch over vdd/3 to 2vdd/3, code 3, bias cell (%) | at most 5 (architecture, Blocks) | 0.507 | 1.229 | 2.765 | 0.3163 |
| up at 2vdd/3, code 1, bias cell (uA) |  | 17.72 | 20.26 | 21.51 | 18.42 |
| dn at 2vdd/3, code 1, bias cell (uA) |  | 17.75 | 20.28 | 21.72 | 18.44 |
| up at 2vdd/3, code 3, bias cell (uA) |  | 35.34 | 40.24 | 42.25 | 36.81 |
| dn at 2vdd/3, code 3, bias cell (uA) |  | 35.52 | 40.47 | 43.44 | 36.92 |
| off leakage at 125 C (nA) | at most 1 (architecture, Blocks) | 0.009841 | 0.05357 | 0.009841 | 0.009732 |
| charge-balance offset at vdd/3 (ps) | at most 40 (architecture, Budgets) | -8.789 | -12.76 | -6.68 | -10.05 |
| charge-balance offset at vdd/2 (ps) | at most 40 (architecture, Budgets) | 6.608 | -8.22 | 1.363 | 0.06635 |
| charge-balance offset at 2vdd/3 (ps) | at most 40 (architecture, Budgets) | 8.573 | -5.819 | -1.438 | 0.258 |
| turn-on charge into the filter (fC) |  | -0.00038 | -0.00063 | -0.00071 | -0.001297 |
| turn-on vctrl step (mV) |  | 0 | 0.0001 | 0 | 0 |

In run B, cp_dc gives up and dn at 2vdd/3 for codes 1 and 3 only. Run A's code 3 figures are in the RV11 table above. Its other pump figures held their budgets, with charge-balance offsets from -19.0 to 11.2 ps.

### Detector and pump in lock

Run B, schematic, the pump deck of the sign-off (bias cell, detector, pump, loop filter and a stand-in oscillator) without mismatch.

| Figure | Limit | ss_cold | ff_hot_low | ss_passives_low | ff_passives_high |
|---|---|---|---|---|---|
| static phase offset, no mismatch (ps) | within +-120 (spec row static_phase_error_mismatch) | 5.401 | -5.566 | 2.426 | -0.4794 |
| static phase offset, no mismatch (ps) | at most 40 (architecture, Budgets) | 5.401 | -5.566 | 2.426 | -0.4794 |
| detector and pump power (uW) |  | 148.9 | 177.8 | 175.1 | 177.4 |

### Loop filter

Run A, schematic, testbench filter_ac.

| Figure | Limit | ss_cold | ff_hot_low | ss_passives_low | ff_passives_high |
|---|---|---|---|---|---|
| R (kOhm) |  | 21.43 | 17.78 | 17.51 | 21.77 |
| C1 (pF) |  | 42.61 | 33.44 | 33.44 | 42.61 |
| C2 (pF) |  | 2.144 | 1.681 | 1.681 | 2.144 |

### Control reference

Run A, schematic, testbenches control_ref_preset, and control_ref_leak at the point and at 125 C.

| Figure | Limit | ss_cold | ff_hot_low | ss_passives_low | ff_passives_high |
|---|---|---|---|---|---|
| preset settling to 1 mV (ns) | at most 250 (architecture, Blocks) | 200.8 | 110.9 | 128.3 | 139.6 |
| preset error against vdd/2 (mV) | at most 1 (architecture, Blocks) | -0.248 | 0.5016 | 0.3459 | -0.2621 |
| release step on vctrl (mV) |  | -0.4051 | 0.508 | 0.1267 | 0.2736 |
| release peak on vctrl (mV) |  | -0.4051 | 1.325 | 0.5867 | 0.7644 |
| leakage into vctrl and vc1 (nA) |  | 0.00342 | 0.02447 | 0.01523 | 0.00378 |
| leakage into vctrl and vc1 at 125 C (nA) |  | 0.01523 | 0.02447 | 0.01523 | 0.01708 |
| worst tap error (mV) |  | 0 | 0.2372 | -0.3016 | 2.2e-13 |

### Window comparators

Run A, schematic, testbenches comparator_trip and comparator_step.

| Figure | Limit | ss_cold | ff_hot_low | ss_passives_low | ff_passives_high |
|---|---|---|---|---|---|
| least hysteresis (mV) | at least 5 (architecture, Blocks) | 6.794 | 6.488 | 5.972 | 8.361 |
| most hysteresis (mV) | at most 10 (architecture, Blocks) | 7.576 | 6.885 | 6.474 | 9.021 |
| slowest response to 20 mV overdrive (ns) | at most 200 (architecture, Blocks) | 50.01 | 39.91 | 46.02 | 40 |
| range_lo trip offset (mV) |  | -0.0118 | 0.05415 | -0.2947 | -0.08065 |
| track_lo trip offset (mV) |  | 0.06835 | 0.1544 | -0.355 | -0.043 |
| track_hi trip offset (mV) |  | -0.1723 | -0.06725 | -0.439 | -0.1945 |
| range_hi trip offset (mV) |  | -0.164 | -0.042 | -0.358 | -0.135 |
| kickback (mV) |  | 0.04935 | 0.0572 | 0.0575 | 0.05109 |
| comparator power (uW) |  | 59.03 | 66.93 | 65.77 | 79.08 |

## Not run

- The sign-off corners as points. The target accepts tt, ss and ff, and the sign-off run covers them.
- Jitter at the crossings. The noise estimate runs in the blocks bench at the sign-off corners only.
- The whole loop on transistors, and the two-run loop bench.
- Mismatch. Every run is nominal, including the pump deck, so its static phase offset is held here to the 40 ps budget and to static_phase_error_mismatch without the 3 sigma spread.
- Trim steps (the trim deck) and the full ring sweep over bands, trims and three temperatures. The ring was run at trim 64, at the point's own temperature, on band 0 and band 15 alone.
- The divider at other temperatures. Its test frequency is 1.2 times the clamped maximum at the point's own temperature, where the blocks bench takes the largest clamp over -40, 27 and 125 C.
- The divider bench of the crossings (run A) at the present ring's clamped maximum. Run J's clamped maximum at the point's own temperature is at most 2071 MHz (ff_passives_high), above the 2014 MHz of run C; the divider runs inside run I's blocks bench counted right at 2486 MHz there, 1.2 times the blocks bench's own clamp over three temperatures (Ring, above).
- The other blocks on a177a85. Between 5c4ea22 and a177a85 only the pump and detector schematics changed among the cells and the layout, so run A stands for the other blocks.
