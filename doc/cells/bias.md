# bias

The bias cell makes the one temperature-flat reference current of the IP. A servo amplifier holds vdd/3 across a res_high_po resistor Rb, and the current through Rb, vdd/(3 Rb), is copied by a cascoded nfet mirror to four sink outputs. A beta multiplier with a start-up circuit only biases the amplifier, so its own drift over temperature (about 2 times) never reaches the outputs.

## Design

- Rb is one 60 kOhm unit of res_high_po_0p35 (L = 59.4) from vdd to node x. A divider of 12 identical units sets ref = 2 vdd/3. The amplifier drives vg, the common gate of the reference units (MF) and of every output unit, until x equals ref. Rb then carries 10 uA at 1.8 V.
- The amplifier is a five-transistor stage with an nfet input pair (W 6, L 2) at a common mode of 2 vdd/3 and a pfet_01v8_lvt load. Its tail of about 1.7 uA is a copy of the beta-multiplier current.
- The reference units run two mirror units at 10 uA, so a 20 uA output is a 1 to 2 copy and the reference devices add half the noise that a single unit would. MF has the same cascode and cascode gate as the outputs, so its drain sits at the same voltage as every output unit's drain.
- Each output is a stack of mirror units (W 3, L 6, 0.3 V overdrive) and cascodes (W 4, L 1): four for iref_cp and iref_v2i, one for iref_track and iref_range.
- The cascode gate vcas comes from a long nfet diode (W 0.5, L 8) fed from vdd through six resistor units. Its current scales as vdd/R like the outputs, so the unit drains stay 0.1 V or more above saturation over process and temperature. The first version fed this diode from the beta multiplier and failed compliance at ff, as recorded in the failure notes.
- The loop has one high-impedance node, vg, loaded by about 1 pF of mirror gates. The pole at x (Rb against the cascode drain and input gate) sits far above the loop crossover, and start-up shows under 4 % overshoot at every corner.

### Start-up and power-down

The beta multiplier (MB1 to MB4, K = 4, RS L = 45) rests at zero current unless kicked. While nb is low, MS4 pulls node st high and MS3 passes current from pb into nb. Once nb rises, MS2 pulls st to ground, and MS4 passes only 0.14 uA at tt (0.6 uA at ff, 125 C). With the beta current up, the amplifier drives vg up from ground because x starts at vdd, so the loop has no second rest state.

pd = 1 clamps nb, st, vg and vcas to ground and pb to vdd, and MA5 opens the amplifier load so that the load cannot feed the vg clamp through the input pair. The divider and the cascode feed still draw 7.4 uA (13.4 uW at tt), and the outputs settle near 1 nA. The cell stays on in standby, and start-up runs again when pd returns to 0.

## Ports

| Port | Dir | Description |
|---|---|---|
| pd | in | 1 turns every output off |
| iref_cp | out | 20 uA sink at 1.8 V, into the charge pump's pfet diode |
| iref_v2i | out | 20 uA sink at 1.8 V, into the V-to-I converter's pfet diode |
| iref_track | out | 5 uA sink at 1.8 V, tracking window comparator |
| iref_range | out | 5 uA sink at 1.8 V, range window comparator |
| vdd, vss | supply | |

Every output scales as vdd/(3 Rb), so with nominal resistors it is 20 uA times vdd/1.8 (19.02 uA at 1.71 V and 21.06 uA at 1.89 V, tt, bias_dc). The port must stay between 0.5 V and vdd - 0.3 V.

## Results

All figures come from the schematic with junction areas and estimated wire loads, measured by benches/bias.py through the decks named in the table. Power is the bias supply alone, and "with outputs" adds the 50 uA that the receivers' diodes draw. Compliance is the spread of output current over port voltages from 0.5 V to vdd - 0.3 V. Start-up is the time from the start of a 100 ns supply ramp until every output stays within 1 % of its final value, and restart the same after pd returns to 0. The pd = 1 figures are taken 3.3 us after pd is asserted, because the clamps pull the unit drains slightly below ground and the port current takes a few microseconds to settle.

| Figure | Deck | tt | ss | ff | ss, -40 C | ff, 125 C |
|---|---|---|---|---|---|---|
| iref_v2i, iref_cp (uA) | bias_dc | 20.04 | 16.30 | 24.56 | 17.73 | 22.59 |
| iref_track, iref_range (uA) | bias_dc | 5.01 | 4.08 | 6.14 | 4.43 | 5.65 |
| Power (uW) | bias_dc | 35.6 | 29.5 | 44.0 | 28.2 | 45.1 |
| Power with outputs (uW) | bias_dc | 125.8 | 99.2 | 160.0 | 104.0 | 151.8 |
| Start-up (us) | bias_startup | 0.36 | 0.36 | 0.35 | 0.52 | 0.26 |
| Restart after pd (us) | bias_startup | 0.20 | 0.23 | 0.18 | 0.35 | 0.18 |
| Output with pd = 1 (nA) | bias_startup | 1.00 | 0.91 | 0.81 | 0.89 | 0.87 |
| Power with pd = 1 (uW) | bias_startup | 13.4 | 10.3 | 17.2 | 11.3 | 16.6 |
| Compliance (%) | bias_compliance | 0.09 | 0.19 | 0.08 | 0.07 | 0.45 |
| iref_v2i noise at 10 kHz (pA/rtHz) | bias_noise | 12.1 | 10.2 | 14.6 | 12.1 | 12.1 |
| iref_v2i noise at 100 kHz (pA/rtHz) | bias_noise | 6.2 | 5.9 | 6.9 | 5.9 | 6.7 |
| iref_v2i noise at 1 MHz (pA/rtHz) | bias_noise | 4.8 | 5.0 | 4.9 | 4.4 | 5.5 |

The absolute current at ss and ff moves by -14 % and +17 % from 20 uA times vdd/1.8. This is the res_high_po corner together with the corner temperature, and the receivers see it. The V-to-I offset and the pump are set as ratios of like resistors, so the loop gain does not depend on it.

### Temperature

Over -40 to 125 C (bias_temp, a DC sweep at each process corner), iref_v2i spreads by ±4.19 % at tt, ±4.19 % at ss and ±4.17 % at ff. A bare Rb unit with vdd/3 across it spreads by ±4.36 % at every corner, and the ratio of the two stays within ±0.19 %. The output therefore follows res_high_po alone. The current falls as temperature rises (20.59 uA at -40 C to 18.93 uA at 125 C, tt).

### Noise

The noise is taken from .noise with iref_v2i into a pfet_01v8_lvt diode, at the corner temperature. The reference units (MF) and the iref_v2i units contribute most of it, as flicker below about 100 kHz and channel noise above. The amplifier input pair comes next, then the thermal noise of Rb and the divider. These densities are inputs to the jitter estimate, and they are device noise from .noise only.
