# control_ref

control_ref holds the comparator thresholds and the mid-rail preset of the loop filter. A res_high_po ladder from vdd to vss gives the four window thresholds and an internal vdd/2. A switched resistive divider, turned on only while preset_mid is high, drives vctrl and vc1 to vdd/2 through transmission gates.

## Design

### Threshold ladder

- 60 equal units of res_high_po_0p69 (L 11.5, about 6 kOhm each) in series. The taps sit at 20, 27, 30, 33 and 40 units from vss, which gives vdd/3, 0.45 vdd, vdd/2, 0.55 vdd and 2 vdd/3 as pure ratios of like resistors.
- The ladder draws 5.0 uA at tt (9 uW). The Thevenin resistance of a tap is at most 90 kOhm, and each tap drives only comparator gates.
- The vdd/2 tap (vmid) is not a port. It holds the divider's mid node while preset is released.

### Mid-rail divider

- Five parallel units of res_high_po_2p85 (L 26.8, 3.2 kOhm each) on each side, so each half is 640 Ohm and the source resistance into the filter is about 320 Ohm. Settling to 1 mV from a rail takes about 7 time constants of this source and the switch against C1 (38 pF).
- The rail switches are three pfet_01v8_hvt of W 714, L 0.18 (MSP1 to MSP3) and one nfet_01v8 of W 400 (MSN). Each drops about 3 mV at the 1.4 mA preset current, and half of the difference between the two drops appears at mid. The nfet drop rises with temperature while the hvt drop stays flat, so the widths are matched near 40 C and the static error stays within 0.6 mV at every corner and crossing.
- The hvt device at L 0.18 is there for its off leakage: about 3.4 pA/um at ff, 125 C, where pfet_01v8 at L 0.15 leaks 20 nA/um.
- Gate drive comes from four inverters (D1 to D4). D3 and D4 (W 10/20) drive 1 to 3 pF of switch gate in a few ns. The pfets of D2 and D4 are off while preset is released and are hvt, because pfet_01v8 of that size leaks 3 uA at ff, 125 C.

### Filter switches

- vc1 is driven through MC1N (nfet_01v8_lvt, W 12) and MC1P (pfet_01v8_lvt, W 60, L 0.35). The lvt devices still conduct with vc1 at mid-rail at ss, -40 C, and when open their gates sit at least 0.6 V beyond their sources.
- The nfet is kept small because its drain junction leaks about 3 pA per um of perimeter at 125 C, out of the filter. MC1D, a pfet dummy of half the size of MC1P with source and drain on vc1, takes back most of MC1P's channel charge at release.
- vctrl has its own small gate (W 1 each), since the filter's own C2 is only 0.95 pF and the node holds about 5.7 pF in all with the V-to-I's inputs.
- When preset is released the divider floats, and the keeper MK ties the mid node to vmid. The filter switches then see less than 0.3 V across them with vctrl inside the range window. MK passes the leakage imbalance of the rail switches (3 to 4 nA at 125 C) into the ladder, which moves the taps by at most 0.45 mV.

## Ports

| Port | Dir | Description |
|---|---|---|
| preset_mid | in | 1 drives vctrl and vc1 to vdd/2 |
| vctrl | inout | loop filter node with C2 |
| vc1 | inout | loop filter node with C1 |
| v_range_lo | out | vdd/3 |
| v_track_lo | out | 0.45 vdd |
| v_track_hi | out | 0.55 vdd |
| v_range_hi | out | 2 vdd/3 |
| vdd, vss | supply | |

preset_mid is a logic input with the load of one minimum inverter. The taps must only drive gates.

## Results

All figures come from the schematic with junction areas, measured by benches/window.py through the decks named in the table. The preset bench loads vctrl and vc1 with the loop_filter cell and starts two copies from 0 V and from vdd, and preset_mid reaches the cell through two inverters. Settling is the time from the preset_mid edge until vctrl and vc1 both stay within 1 mV of the ideal vdd/2. The error is taken after 590 ns of preset. The release step is the change of vctrl 1 us after preset_mid falls, by which time vctrl and vc1 have shared their charge, and the peak is the largest excursion of vctrl in that time. Leakage is the sum of the currents that the cell draws from vctrl and vc1 held at vdd/3, 0.45 vdd, vdd/2, 0.55 vdd and 2 vdd/3 (worst of the five), with preset released.

| Figure | Deck | tt | ss | ff | ss, -40 C | ff, 125 C |
|---|---|---|---|---|---|---|
| Preset settling to 1 mV (ns) | control_ref_preset | 125.7 | 190.8 | 88.7 | 199.9 | 108.8 |
| Preset error against vdd/2 (mV) | control_ref_preset | 0.05 | 0.26 | -0.35 | -0.25 | 0.60 |
| Release step on vctrl (mV) | control_ref_preset | 0.18 | 0.17 | 0.27 | -0.41 | 0.66 |
| Release peak on vctrl (mV) | control_ref_preset | 0.64 | 0.50 | 0.93 | -0.41 | 1.62 |
| Supply in preset (mA) | control_ref_preset | 1.41 | 1.11 | 1.78 | 1.21 | 1.63 |
| Leakage into vctrl and vc1, at the corner (nA) | control_ref_leak | 0.004 | 0.015 | 0.004 | 0.003 | 0.017 |
| Leakage into vctrl and vc1, at 125 C (nA) | control_ref_leak | 0.016 | 0.015 | 0.017 | 0.015 | 0.017 |
| Supply with preset released (uA) | control_ref_leak | 5.05 | 4.06 | 6.28 | 4.40 | 5.82 |
| Worst tap error against its ideal fraction (mV) | comparator_trip | -0.001 | -0.40 | 0.00 | 0.00 | 0.26 |

With preset released the supply is essentially the ladder. The release peak is charge left on C2 alone, and it decays as vctrl shares it with vc1 through the filter resistor.
