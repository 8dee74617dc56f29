# pfd

The detector is a tri-state phase-frequency detector built from two static edge-triggered flip-flops with D tied high (the six-NAND 7474 form with an active-low clear). An AOI21 gate clears both flops when both outputs are high or when en is low, and its L = 0.18 um input devices set the reset pulse. The flops are drawn at twice the minimum widths, so that their mismatch adds only about 5 ps (sigma) to the lock offset.

Each flop drives a pair of outputs for one half of the steering pump: the true output through two inverters, the complement through a pass gate and an inverter, so that the pair crosses together. The four last inverters are alike and unskewed, and swing rail to rail into the route and the first gates of the pump's switch drivers. The overlap that keeps both switches of a pump half on while they cross is made by the pump's own drivers beside the switch gates, so the route to the pump only moves the edges at those first gates. We judge the path match by the charge taken at the pump output.

## Phase window

phase_ok is 1 when neither pump half stays on longer than about 1 ns, whichever input leads. The rising edge of up OR dn sets a one-shot flop. Its output runs through four inverters (L = 0.7 um) and clocks a sample flop whose data is up OR dn, and the same edge clears the one-shot. A narrow reset pulse can therefore never be lost in the delay line, and the one-shot is idle again about 2 ns after the first edge. phase_ok is the inverted output of the sample flop.

In lock the pulses are about 250 ps wide and have ended at the sample, so phase_ok = 1. A pulse wider than the window (error plus reset pulse longer than about 1 ns at tt) is still high at the sample, so phase_ok = 0.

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
| phase_ok | out | 1 when up or dn was low again 1 ns after the first of the two edges |
| vdd, vss | supply | |

## Sizes

- Flop NANDs 1.68 to 3.36 um wide, twice the first cut, for matching.
- Clear gate W 3.36, L 0.18 um: three loaded gates in the reset loop give 250 ps at tt.
- Last inverters of up, up_b, dn and dn_b: pfet W 3.36 and nfet W 1.68, L 0.15, for equal rising and falling edges. Each drives about 35 fF: the 5 fF estimate below, the 4 fF route of the pump testbench, about 16 fF of the pump's own drawn wire to its driver and a NAND or NOR input of W 6 or 7.5 in all. Until the pump had its own switch drivers these inverters were skewed (up and up_b nfet 2.52, pfet 1.26, dn and dn_b nfet 0.42, pfet 6.72) and set the pump's charge balance through its pass gates.
- Phase window inverters W 0.42/0.84, L 0.7 um, four stages: at least 1 ns at every corner at little power. At L = 0.55 um the window was 0.75 ns at ff, and the loop model lost lock on trim steps at ff with high passives (failure note on the phase window at fast corners).
- 5 fF wire load estimates on up, up_b, dn and dn_b.

## Measured figures

From the schematic at commit a177a85, testbenches pfd_timing and pfd_enable (edges through two bench inverters, the real charge_pump as load with its output held at vdd/2 and a bench iref sink), run through the pump bench's detector() as the blocks bench calls it. The path skew is the net charge into the held output over two cycles at zero phase error, per cycle, over the code 01 pump current, positive where up delivers more. The dead zone is 5 ps minus the width response to a +-5 ps step.

The tt, ss and ff windows at L = 0.7 um are from pfd_timing (`python3 -m benches.dev`) and the crossing windows from run F of the corner crossings. The crossing columns use the transistor corner's header with the same corner's resistor and capacitor models and the point's supply and temperature, made by crossing_header() of the corner crossings bench. Each ss and ff column is at the corner's own temperature (125 C and -40 C).

| Figure | tt | ss | ff | ss, 1.71 V, -40 C | ff, 1.71 V, 125 C | Limit |
|---|---|---|---|---|---|---|
| Reset pulse (ps) | 247 | 314 | 193 | 281 | 256 | 150 to 350 |
| Dead zone (ps) | 0 | 0 | 0 | 0 | 0 | under 5 |
| Path skew, charge-based (ps) | -2.6 | -1.2 | 0.7 | -5.9 | 7.8 | within +-10 |
| Phase window, first edge to sample (ns), L = 0.55 um | 0.99 | 1.31 | 0.75 | 1.22 | 1.00 | about 1 |
| Phase window, first edge to sample (ns), L = 0.7 um (5ae2fe2) | 1.33 | 1.77 | 1.01 | 1.62 | 1.39 | about 1 |
| phase_ok at zero error, 2 ns lag, 0.4 ns lag, 2 ns lead, 0.4 ns lead | 1 0 1 0 1 | 1 0 1 0 1 | 1 0 1 0 1 | 1 0 1 0 1 | 1 0 1 0 1 | 1 0 1 0 1 |
| First pulse after en, minus the 3 ns error (ps) | 270 | 341 | 215 | 323 | 273 | error plus reset |
| up and dn held while en is low, phase_ok held at 0 | yes | yes | yes | yes | yes | |

Before the pump's group cascodes and the narrower dn pull-downs, the same runs gave a path skew of -3.0, -3.2 and 0.8 ps at tt, ss and ff, -9.1 ps at ss, 1.71 V, -40 C and 12.3 ps at ff, 1.71 V, 125 C, which missed the budget (failure note on the detector's path skew at the crossings). The reset pulse was 247, 316, 193, 282 and 257 ps, so it has moved by 0.6 % at most. On the circuit before the pump's pass gates the path skew was 13.3 ps at ss, -40 C and 25.4 ps at ff, 125 C.

The table is from the skewed output inverters. With the unskewed ones of 3b24a88, the same testbenches through detector() at tt, ss and ff, on the schematics with icp taken as 20 uA times vdd/1.8, gave a reset pulse of 249, 319 and 194 ps, no dead zone, a path skew of -0.7, -2.4 and 1.6 ps, a phase window of 1.33, 1.77 and 1.01 ns with every phase_ok verdict right, and a first pulse after en 278, 350 and 221 ps longer than the error. At the crossing points (`python3 -m benches.crossings --blocks pfd --points ss_cold ff_hot_low --workers 2` on 3b24a88) the path skew is 2.2 ps at ss, 1.71 V, -40 C and 10.25 ps at ff, 1.71 V, 125 C, both with up delivering more, so the hot crossing misses the 10 ps budget by 0.25 ps. The reset pulse there is 284 and 258 ps, and the pump testbench in lock (schematic pump, no mismatch) reads 1.4 and -8.3 ps.

Narrowing the series pfets of the pump's up_b NOR from W 6 to W 5 delays the up on-edge and brought the path skew to -2.6, -8.2, -1.4, -7.8 and 7.1 ps at tt, ss, ff and the two crossings (uncommitted, the same commands). On the drawn pump it moved the lock offset by +7.5 to +15.2 ps, to a worst of 17.6, 15.4 and 17.0 ps at tt, ss and ff (`signoff run signoff/charge_pump.toml`, SIGNOFF PASS), away from the centre that the mismatch rows need, so it was not kept.

With 12 fixed-seed mismatch samples at tt, mismatch in the detector alone spread the lock offset by 4.8 ps (sigma, charge balance testbench cp_offset's circuit), on the circuit before the pump's pass gates. This has not been rerun. The supply current of the detector is included in the pump's power figure.
