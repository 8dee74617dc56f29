# charge_pump

The pump is a cascoded current-steering pump. Each half has four 10 uA source units (one always on, one for icp0, two for icp1), a shared cascode and a steering pair. The units run all the time, also while the pump is disabled, and the pair sends their current either to out or to a dump node, so no node between a source and its switch ever swings when the pump turns on or off. dump is held at out by a two-stage buffer, so the steering node sits at the same voltage whichever path it feeds. In lock both halves steer to out together for the 250 ps reset pulse, and between pulses the up current flows into dump and the dn current out of it.

## Design

- Mirrors. The bias cell sinks its reference current from iref, which is the bottom of a low-voltage cascode stack of two p units. The unit gates are taken from iref, below the cascode. One more p unit feeds the n mirror, built the same way. The cascode gates come from long diodes at 2.5 uA.
- Code. A unit is on when its gate is steered to the mirror gate and off when it is pulled to the rail. Only icp0 and icp1 do this, and the first unit of each half is wired on.
- Enable. cp_en reaches the pump through the four steering switch gates alone. Each gate is fed from its drive through a pass gate that is on while cp_en is high, and a clamp parks it in the dump state while cp_en is low, whatever the drives do. The units, cascodes, bias and dump buffer therefore stay at their operating point while the pump is disabled, and enabling it moves none of them. The output is isolated by the two open switches, whose far sides sit at dump, which the buffer holds at out, so the off leakage is small even with a drive still active. While disabled the pump still draws its current (20 uA at code 01), which runs from the up units through dump into the dn units.
- Start-up. vbpc is sunk through the n mirror, which is fed through a cascode on vbpc, so the bias loop can rest at zero current. A long nfet diode from vbpc to ground pulls it out of that state and is off at the working point.
- Steering pairs. The p pair is pfet_01v8_lvt, whose low threshold keeps it conducting with its gate near mid-rail. The detector skews its drives so that both switches of a pair are on while they cross.
- Dump buffer. An nfet_01v8_lvt pair with a pfet_01v8_lvt load feeds a pfet_01v8_lvt common-source stage with a 10 uA sink, compensated by a 1 pF Miller capacitor with 15 kOhm in series. The up and dn units differ by a few percent, and between pulses that difference flows into dump. A single-stage follower turned it into millivolts between dump and out, each worth about 2 ps of lock offset, while two stages keep it to microvolts. A 0.5 pF capacitor on dump holds it during pulses.

## Ports

| Port | Direction | Description |
|---|---|---|
| up, up_b | in | p steering drives (up_b low sends the up current to out) |
| dn, dn_b | in | n steering drives (dn high sends the dn current to out) |
| icp0, icp1 | in | 10, 20, 30, 40 uA for icp1 icp0 = 00, 01, 10, 11 |
| cp_en | in | 0 parks all four switch gates in the dump state and tri-states out, while the units keep running |
| iref | inout | the bias cell sinks 20 uA times vdd/1.8 from this node |
| out | out | to vctrl |
| vdd, vss | supply | |

## Sizes

- Units: pfet W 16, L 2 and nfet W 8, L 2. The area keeps the up and dn mismatch near 1.8 % (sigma).
- Shared cascodes W 4, L 0.5 on both sides, with half-width copies in the mirror inputs at half the current. They are small to keep the charge at the steering node low, and the n one is wide enough for 40 uA.
- Steering pairs: pfet_01v8_lvt W 2, L 0.35 and nfet_01v8 W 1, L 0.15. They are small because the charge held at the steering nodes, times the voltage between dump and out, is what reaches the loop at each change of path.
- Cascode bias diodes W 0.42, L 4, which leave about 0.3 V across the units.
- Buffer: pair W 16, L 2 (offset 0.4 mV, and 2.1 mV sigma over 16 mismatch samples at tt), load W 2, L 4 at high overdrive so that its mismatch counts little, tail 2.5 uA, second stage W 8, L 1 at 10 uA. Its loop crosses unity at 3.4 to 5 MHz with at least 70 degrees of margin at every corner and crossing over vdd/3 to 2vdd/3.
- Switch gate pass gates: nfet W 1 and pfet W 2, L 0.15. They add a few ps to the drive edges into about 15 fF of gate and wire. Larger ones load the detector's output inverters and shift the charge balance further (W 3 and 6 doubled the shift in pfd_timing at tt).
- Switch gate clamps W 0.42, L 0.15. They only hold a gate that nothing else drives.
- 5 fF and 2 fF wire load estimates on out and dump.

## Measured figures

All figures come from the schematic, with each corner at its own temperature (tt 27 C, ss 125 C, ff -40 C) unless a row says otherwise.

Pump alone, testbench cp_dc (iref from a bench sink of 20 uA times vdd/1.8). The leakage row is at 125 C in every column.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| up, dn at code 01, vdd/2 (uA) | 19.99, 20.05 | 18.99, 19.04 | 20.99, 21.07 | |
| up and dn mismatch over vdd/3 to 2vdd/3 (%) | 0.44 | 0.84 | 0.45 | 5 |
| up at codes 00 to 11 (uA) | 10.0, 20.0, 29.8, 39.4 | 9.5, 19.0, 28.3, 37.4 | 10.5, 21.0, 31.3, 41.2 | |
| dn at codes 00 to 11 (uA) | 10.1, 20.0, 29.9, 39.6 | 9.6, 19.0, 28.4, 37.6 | 10.6, 21.1, 31.4, 41.5 | |
| Off leakage at 125 C (nA) | 0.010 | 0.010 | 0.010 | 1 |

The match row is at code 01. The leakage is the larger of two cases, drives idle and dn held on, which now read the same because the drives no longer reach the switches while cp_en is low.

Charge balance with the detector, testbench cp_offset (zero phase error, out held through the loop filter at the given control voltage). The figure is the lock offset that the net charge implies, with fdiv ahead of ref counted negative.

| Control voltage | tt | ss | ff |
|---|---|---|---|
| vdd/3 (ps) | -9.1 | -6.4 | -13.3 |
| vdd/2 (ps) | 2.9 | 3.2 | 0.0 |
| 2vdd/3 (ps) | 0.5 | 1.5 | -4.2 |

Turn-on, testbench cp_kick. cp_en and pfd_en rise together through bench inverters while ref and fdiv idle low, so the detector never fires. The pump is fed by the real bias cell and loaded by the loop filter, control_ref, both window comparators and the V-to-I, which drives a running ring with the divider and output buffers on its outputs, as in the loop. The step is the 5 ns average of vctrl 20 ns after the enable minus the one before it, and the charge is the running integral of the filter current, averaged over the same windows so the ring ripple cancels. Both are signed, positive raising vctrl, and the blocks bench prints them as cp_kick_mv and cp_kick_fc.

| Figure | tt | ss | ff |
|---|---|---|---|
| vctrl step (mV) | -0.0063 | -0.0028 | -0.0093 |
| Charge into the filter (fC) | -0.004 | -0.038 | -0.270 |

Before the units and cascodes were left running, the same testbench gave 4.14, 3.18 and 4.74 mV (10.8, 8.6 and 12.2 fC). What is left is of the order of the ring ripple on vctrl (about 0.2 mV peak to peak), and the charge leaving the pump itself is under 0.01 fC at every corner.

In lock, testbench pump (real bias cell, loop filter, a stand-in oscillator whose edge follows vc1, last 16 of 28 cycles, 20 ps maximum step). With 12 fixed-seed mismatch samples at tt, as sign-off runs it (signoff sim pump --samples 12), the static phase offset has a mean of 2.0 ps and a sigma of 9.2 ps, so mean and 3 sigma span -25.7 to 29.7 ps against +-120 ps. The first circuit gave a mean of 2.8 ps and a sigma of 6.7 ps. The larger spread has not been traced to a device. The pass gates in the switch drives and the wider dn pull-up of the detector are the changes in the pulse path. The power of detector and pump averages 177.5 uW over the samples, against 200 uW at tt.

Without mismatch, the same testbench at each corner (python3 -m benches.dev benches/pump.spice):

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Static phase offset (ps) | 2.6 | 2.9 | 0.9 | 120 |
| Power of detector and pump (uW) | 177 | 146 | 217 | 200 at tt |

Reference spur from the same locked loop (testbench spur, 32 MHz component of vctrl) with an assumed oscillator gain of 496 MHz/V (kv of 0.5 /V at 992 MHz): -108.5 dBc at tt, -97.4 dBc at ss and -99.8 dBc at ff, against -32 dBc at ss.

The crossings (ss at -40 C and ff at 125 C) and the split of the mismatch spread between pump and detector have not been rerun on this circuit. On the first circuit, whose units and output cascodes were switched by cp_en, the widest current gap was at ss and -40 C, code 11 (36.1 against 37.7 uA).

With the real bias cell, iref sits at 0.59 V at tt, 0.64 V at ss, 0.58 V at ff, 0.41 V at ss and -40 C and 0.81 V at ff and 125 C. The ss, -40 C value is below the 0.5 V that the bias cell's note gives for its outputs, but its iref_cp output still matches its iref_v2i output within 0.1 % there.
