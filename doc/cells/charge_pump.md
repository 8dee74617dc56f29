# charge_pump

The pump is a cascoded current-steering pump. Each half has four 10 uA source units (one for cp_en, one for icp0, two for icp1), a shared cascode and a steering pair. The units run all the time, and the pair sends their current either to out or to a dump node, so no node between a source and its switch ever swings when the pump turns on or off. dump is held at out by a two-stage buffer, so the steering node sits at the same voltage whichever path it feeds. In lock both halves steer to out together for the 250 ps reset pulse, and between pulses the up current flows into dump and the dn current out of it.

## Design

- Mirrors. The bias cell sinks its reference current from iref, which is the bottom of a low-voltage cascode stack of two p units. The unit gates are taken from iref, below the cascode. One more p unit feeds the n mirror, built the same way. The cascode gates come from long diodes at 2.5 uA.
- Code and enable. A unit is on when its gate is steered to the mirror gate and off when it is pulled to the rail. cp_en low turns every unit off and also pulls the two output cascode gates to their rails, so a tri-stated pump whose drives are high (dn after a lost reference) leaks through two off devices in series.
- Start-up. vbpc is sunk through the n mirror, which is fed through a cascode on vbpc, so the bias loop can rest at zero current. A long nfet diode from vbpc to ground pulls it out of that state and is off at the working point.
- Steering pairs. The p pair is pfet_01v8_lvt, whose low threshold keeps it conducting with its gate near mid-rail. The detector skews its drives so that both switches of a pair are on while they cross.
- Dump buffer. An nfet_01v8_lvt pair with a pfet_01v8_lvt load feeds a pfet_01v8_lvt common-source stage with a 10 uA sink, compensated by a 1 pF Miller capacitor with 15 kOhm in series. The up and dn units differ by a few percent, and between pulses that difference flows into dump. A single-stage follower turned it into millivolts between dump and out, each worth about 2 ps of lock offset, while two stages keep it to microvolts. A 0.5 pF capacitor on dump holds it during pulses.

## Ports

| Port | Direction | Description |
|---|---|---|
| up, up_b | in | p steering drives (up_b low sends the up current to out) |
| dn, dn_b | in | n steering drives (dn high sends the dn current to out) |
| icp0, icp1 | in | 10, 20, 30, 40 uA for icp1 icp0 = 00, 01, 10, 11 |
| cp_en | in | 0 turns every unit and both output cascodes off and tri-states out |
| iref | inout | the bias cell sinks 20 uA times vdd/1.8 from this node |
| out | out | to vctrl |
| vdd, vss | supply | |

## Sizes

- Units: pfet W 16, L 2 and nfet W 8, L 2. The area keeps the up and dn mismatch near 1.8 % (sigma).
- Shared cascodes W 4, L 0.5 on both sides, with half-width copies in the mirror inputs at half the current. They are small to keep the charge at the steering node low, and the n one is wide enough for 40 uA.
- Steering pairs: pfet_01v8_lvt W 2, L 0.35 and nfet_01v8 W 1, L 0.15. They are small because the charge held at the steering nodes, times the voltage between dump and out, is what reaches the loop at each change of path.
- Cascode bias diodes W 0.42, L 4, which leave about 0.3 V across the units.
- Buffer: pair W 16, L 2 (offset 0.4 mV, and 2.1 mV sigma over 16 mismatch samples at tt), load W 2, L 4 at high overdrive so that its mismatch counts little, tail 2.5 uA, second stage W 8, L 1 at 10 uA. Its loop crosses unity at 3.4 to 5 MHz with at least 70 degrees of margin at every corner and crossing over vdd/3 to 2vdd/3.
- 5 fF and 2 fF wire load estimates on out and dump.

## Measured figures

All figures come from the schematic.

Pump alone, testbench cp_dc (iref from a bench sink of 20 uA times vdd/1.8). The ss and ff columns are at 125 C and -40 C, the corners' own temperatures, except the leakage, which is at 125 C in every column.

| Figure | tt | ss | ff | ss, -40 C | ff, 125 C | Limit |
|---|---|---|---|---|---|---|
| up, dn at code 01, vdd/2 (uA) | 19.99, 20.05 | 18.99, 19.04 | 20.99, 21.07 | 18.98, 19.06 | 20.97, 20.88 | |
| up and dn mismatch over vdd/3 to 2vdd/3 (%) | 0.44 | 0.84 | 0.45 | 0.56 | 0.73 | 5 |
| up at codes 00 to 11 (uA) | 10.0, 20.0, 29.8, 39.4 | 9.5, 19.0, 28.3, 37.4 | 10.5, 21.0, 31.3, 41.2 | 9.6, 19.0, 28.0, 36.1 | 10.5, 21.0, 31.4, 41.6 | |
| dn at codes 00 to 11 (uA) | 10.1, 20.0, 29.9, 39.6 | 9.6, 19.0, 28.4, 37.6 | 10.6, 21.1, 31.4, 41.5 | 9.6, 19.1, 28.4, 37.7 | 10.6, 20.9, 31.0, 41.0 | |
| Off leakage at 125 C (nA) | 0.14 | 0.12 | 0.16 | | | 1 |

The match row is at code 01. At ss and -40 C the up half runs short of headroom at code 11 (36.1 against 37.7 uA, 4.3 %), the widest gap we measured.

Charge balance with the detector, testbench cp_offset (zero phase error, out held through the loop filter at the given control voltage). The figure is the lock offset that the net charge implies, with fdiv ahead of ref counted negative.

| Control voltage | tt | ss | ff | ss, -40 C | ff, 125 C |
|---|---|---|---|---|---|
| vdd/3 (ps) | -7.3 | -1.6 | -13.6 | -2.0 | -25.4 |
| vdd/2 (ps) | 3.3 | 5.6 | -3.4 | 13.0 | -25.8 |
| 2vdd/3 (ps) | -2.8 | 1.7 | -11.6 | 10.8 | -16.6 |

In lock, testbench pump (real bias cell, loop filter, a stand-in oscillator whose edge follows vc1, last 16 of 28 cycles, 20 ps maximum step):

| Figure | tt | ss | ff | ss, -40 C | ff, 125 C | Limit |
|---|---|---|---|---|---|---|
| Static phase offset (ps) | 3.5 | 4.6 | -0.1 | 11.5 | -18.9 | 120 |
| Power of detector and pump (uW) | 174 | 143 | 214 | 147 | 219 | 200 at tt |

With 12 fixed-seed mismatch samples at tt, as sign-off runs it (signoff sim pump --samples 12), the offset has a mean of 2.8 ps and a sigma of 6.7 ps, so mean and 3 sigma span -17.4 to 22.9 ps against +-120 ps. In the charge balance circuit of cp_offset, mismatch in the pump alone gives a sigma of 7.4 ps and in the detector alone 4.8 ps. The up and dn currents at code 01 differ by 1.8 % (sigma, cp_dc), which is worth about 4.5 ps over the 250 ps reset pulse.

Reference spur from the same locked loop (testbench spur, 32 MHz component of vctrl) with an assumed oscillator gain of 496 MHz/V (kv of 0.5 /V at 992 MHz): -95.5 dBc at tt, -92.1 dBc at ss and -91.9 dBc at ff, against -32 dBc at ss.

With the real bias cell, iref sits at 0.59 V at tt, 0.64 V at ss, 0.58 V at ff, 0.41 V at ss and -40 C and 0.81 V at ff and 125 C. The ss, -40 C value is below the 0.5 V that the bias cell's note gives for its outputs, but its iref_cp output still matches its iref_v2i output within 0.1 % there.
