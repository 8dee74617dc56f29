# window_comparator

window_comparator holds two continuous-time comparators with hysteresis that watch vctrl against a pair of thresholds. out_lo is high while vctrl is below th_lo and out_hi is high while vctrl is above th_hi. The top level uses two instances, one on the tracking thresholds (0.45 and 0.55 vdd) and one on the range thresholds (vdd/3 and 2 vdd/3), both fed by control_ref.

## Design

### Input pairs

The lower comparator always sees the lower half of the window and the upper comparator the upper half, so each gets the pair that suits its common mode:

- out_hi uses an nfet_01v8_lvt pair (W 4, L 1) for 0.55 to 2/3 vdd. At 0.55 vdd, ss, -40 C its tails keep 0.28 V.
- out_lo uses a pfet_01v8_lvt pair (W 16, L 1) for 1/3 to 0.45 vdd. At 0.45 vdd, ss, -40 C its tails keep 0.19 V, which is the tightest headroom in the cell.

vctrl always drives the device on the diode side of the current-mirror load. That drain moves only a few mV when the comparator flips, so little charge reaches vctrl. The threshold input takes the high-swing side, and the ladder tap absorbs that.

### Hysteresis

Each input device has its own 2.5 uA tail, and the two sources are joined by a res_high_po resistor (RH, RL, 11.5 kOhm). A further 0.5 uA is steered by two minimum switches into the source on the side that holds the present state. The comparator flips where the two drain currents are equal, which is where the steered current, split by the resistor, makes the gate voltages differ by half the hysteresis current times the resistance. This does not depend on the transconductance of the pair. With the bias cell the steered current scales as vdd/R of the same resistor type, so the hysteresis is a resistor ratio times vdd. The testbench stands in a fixed 5 uA times vdd/1.8, so at ss (resistors high) it reads about 10 % high and at ff about 10 % low.

### Gain, output and power-down

- A pfet (upper) or nfet (lower) current-mirror load, L 0.5, turns the pair into a single-ended first stage. A common-source device of 10/11 of the load width against a 2.5 uA source is the second stage, which is balanced at the trip point.
- Two inverters regenerate the state, which also drives the hysteresis switches, and a NOR2 with pd gives the outputs.
- The bias is one pfet diode (MPD, 20 units of W 2, L 1) at ibias, which takes the bias cell's 5 uA sink. All currents are 0.25 uA units of it. MPN and MND make the nfet bias line for the upper comparator.
- pd = 1 parks the pfet mirror gate at vdd, pulls the nfet bias line to vss, clamps the first-stage outputs and second-stage nodes, and forces both outputs low. The ibias diode still carries the bias cell's current.
- Devices with a total width of 4 to 5.5 um at L 0.5 or L 2 are avoided, because those model bins fail the BSIM4 parameter check, as recorded in the failure notes.

## Ports

| Port | Dir | Description |
|---|---|---|
| vctrl | in | control voltage, gates only |
| th_lo | in | lower threshold from control_ref |
| th_hi | in | upper threshold from control_ref |
| ibias | inout | pfet diode for a 5 uA (times vdd/1.8) sink from the bias cell, sits at 0.59 to 1.07 V |
| pd | in | 1 turns both comparators off with both outputs low |
| out_lo | out | 1 while vctrl < th_lo, logic level |
| out_hi | out | 1 while vctrl > th_hi, logic level |
| vdd, vss | supply | |

## Results

All figures come from the schematic with junction areas, measured by benches/window.py through the decks named in the table. Both instances run together on thresholds from the control_ref cell, with vctrl on the loop_filter cell, each ibias on a bench sink of 5 uA times vdd/1.8, and each output loaded by one logic gate.

- comparator_trip ramps vctrl through 100 kOhm from 0.30 to 0.70 vdd and back at about 2 mV/us. The trip points are vctrl at each output edge, and the offset is the centre of the two trip points against the ideal fraction of vdd. Kickback is the largest difference between vctrl and a copy of the filter that is driven by the same ramp with no comparators on it. Power is the mean of both instances' supply over the ramps, sink current included, and pd is asserted at the end.
- comparator_step steps vctrl through 50 Ohm with 1 ns edges from 20 mV below the falling trip point to 20 mV above the rising one and back, at each threshold. The response is the time from the middle of the input edge to the output crossing vdd/2 (2 ns time-step limit).

| Figure | Deck | tt | ss | ff | ss, -40 C | ff, 125 C |
|---|---|---|---|---|---|---|
| Hysteresis, range lo (mV) | comparator_trip | 7.61 | 8.32 | 6.87 | 7.55 | 7.53 |
| Hysteresis, track lo (mV) | comparator_trip | 7.62 | 8.37 | 6.90 | 7.58 | 7.58 |
| Hysteresis, track hi (mV) | comparator_trip | 7.00 | 7.86 | 6.37 | 6.79 | 7.17 |
| Hysteresis, range hi (mV) | comparator_trip | 7.11 | 7.87 | 6.38 | 6.97 | 7.28 |
| Worst trip centre offset (mV) | comparator_trip | -0.13 | -0.53 | -0.12 | -0.17 | 0.18 |
| Kickback on vctrl (mV) | comparator_trip | 0.052 | 0.052 | 0.050 | 0.049 | 0.057 |
| Power, both instances (uW) | comparator_trip | 72.1 | 65.8 | 79.1 | 59.0 | 82.8 |
| Power with pd = 1 (uW) | comparator_trip | 18.0 | 16.3 | 19.9 | 16.3 | 22.3 |
| Highest output with pd = 1 (mV) | comparator_trip | 1.5 | 1.2 | 1.6 | 2.8 | 2.0 |
| Slowest response, 20 mV overdrive (ns) | comparator_step | 42 | 50 | 36 | 50 | 40 |

The trip points at tt are 0.5961/0.6037 V (range lo), 0.8061/0.8137 V (track lo), 0.9864/0.9934 V (track hi) and 1.196/1.203 V (range hi), falling/rising. The slowest step is always vctrl falling through the tracking lower threshold, which turns out_lo on. The offsets include the ladder taps, which sit up to 0.40 mV low at ss because the control_ref keeper passes its leakage into the ladder.

The hysteresis figures include the ramp. With the ramp four times slower the hysteresis at tt is 7.07, 7.13, 6.70 and 6.78 mV, so the static value is about 0.3 to 0.5 mV below the figures in the table. With pd = 1 the remaining power is the two ibias diodes carrying the bench sink.
