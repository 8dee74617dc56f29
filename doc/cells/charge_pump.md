# charge_pump

The pump is a cascoded current source and sink, switched between the current-source transistors and the shared cascodes. Each side has four 10 uA units: one for cp_en, one for icp0 and two for icp1. A unit is enabled by steering its gate to the bias line or to the rail. The reference current enters through iref into a low-voltage cascoded pfet mirror, and one 10 uA copy feeds the n mirror. Every mirror input carries a replica of its switch, held on, so the mirror sees the same drain voltage and the same switch drop as the output. Half-size dummy switches, driven by up and dn_b, cancel part of the switch charge.

| Port | Direction | Description |
|---|---|---|
| up, up_b | in | up switch drive (up_b turns on the pfet switch) |
| dn, dn_b | in | down switch drive |
| icp0, icp1 | in | 10, 20, 30, 40 uA for icp1 icp0 = 00, 01, 10, 11 |
| cp_en | in | 0 turns every unit off and tri-states out |
| iref | inout | the bias cell sinks 20 uA times vdd/1.8 from this node |
| out | out | to vctrl |
| vdd, vss | supply | |

## Sizes

- Units are pfet 8 um x 1 um and nfet 4 um x 1 um, so the overdrive stays near 0.2 V with headroom at 1.71 V.
- Switches are pfet 16 um and nfet 6 um, at a few millivolts of drop.
- The cascode bias diodes are long (L = 4 um) and narrow, so the sources keep about 0.3 V across them.

## Measured figures

From the schematic, testbench cp_dc (iref from a bench sink of 20 uA times vdd/1.8):

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| up, dn at code 01, vdd/2 (uA) | 20.72, 20.71 | 19.5, 19.5 | 21.9, 22.0 | |
| up and dn mismatch over vdd/3 to 2vdd/3 (%) | 0.15 | 0.44 | 0.67 | 5 |
| up at codes 00 to 11 (uA) | 10.7, 20.7, 30.2, 39.1 | 10.0, 19.5, 28.5, 37.0 | 11.3, 21.9, 31.9, 41.4 | |
| off leakage at 125 C (nA) | | 0.56 | 0.55 | 1 |

The tt column is at 27 C. The leakage rows were run with --temp 125 at ss and ff, and the match there was 0.30 % and 1.41 %. The code currents at ss and ff were taken before the switches were moved from the sources to the cascodes. The mirror structure did not change, but they have not been rerun.

## In the locked testbench

From the schematic, testbench pump (real bias cell, tt without mismatch):

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Static phase offset (ps) | -121 | -202 | -94 | -120 to 120 with 3 sigma |
| Power of detector and pump (uW) | 96 | 79 | 117 | 200 at tt |
| 32 MHz ripple on vctrl (mV) | | 1.08 | | |

The offset misses the specification's limit. The up half dumps more charge from its switch-to-cascode node than the down half, so the loop locks with fdiv ahead of ref.
