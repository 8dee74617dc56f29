# Pump enable kicks vctrl

When cp_en and pfd_en rose together on idle inputs, vctrl rose by about 4 mV before any detector edge. The testbench cp_kick (schematic, real bias cell, the loop filter and every block that sits on vctrl in the loop) measured the step 20 ns after the enable:

| Corner | Step (mV) | Charge into the filter (fC) | Charge out of the pump (fC) |
|---|---|---|---|
| tt | 4.14 | 10.8 | 14.2 |
| ss | 3.18 | 8.6 | 11.3 |
| ff | 4.74 | 12.2 | 16.2 |

The pump still delivered about 0.6 uA into vctrl at 20 ns, so the step kept growing after the point where the loop's first detector edge arrives.

## Cause

cp_en switched the gates of the source units between the rail and the mirror, and the gates of the two output cascodes between the rail and their bias. At turn-on the units' gate capacitance, about 0.5 pF at code 01, was charged from iref and vbn, and the cascode gates shared their charge with vbpc and vbnc. These nodes are held only by the mirror diodes and the 2.5 uA cascode bias diodes. In a first version of cp_kick with the ring stopped, at tt, iref moved from 0.59 to 0.79 V, vbn fell from 0.69 to 0.48 V and vbpc rose from 0.15 to 0.66 V, and none of them had recovered 20 ns later.

The dump buffer takes its tail and sink currents from vbn, so dump drifted 180 mV above out and the buffer's tail node rose by the same amount. The buffer's input device (nfet_01v8_lvt W 16, L 2) has its gate on out, and its gate-source capacitance carried the tail's movement into vctrl. With that gate fed through its own 0 V source in the same run, it carried 15.0 of the 15.0 fC that left the pump in the 20 ns after the enable. The steering switches stayed open throughout (up and dn under 2 mV).

## Fix

The source units and the output cascodes no longer see cp_en. The units follow icp0 and icp1 only (the first unit is always on), and the cascode gates sit on vbpc and vbnc. While the pump is disabled its current flows into dump, as between detector pulses in lock, so the bias, the units, the cascodes and the dump buffer are in the same state before and after the enable.

cp_en now acts on the four steering switch gates. Each gate is reached through a pass gate (nfet W 1, pfet W 2, L 0.15) that is on while cp_en is high, and a minimum clamp parks it in the dump state while cp_en is low (both p switches toward dump, both n switches toward dump). out is then isolated by two open switches whose far sides sit at dump, which the buffer holds at out. This also covers a pump disabled while its drives are still active.

The pass gates slowed the switch gates and moved the charge balance at zero phase error by about -0.17 fC over two cycles at tt. The pull-up of the detector's dn and dn_b output inverters was widened from W 5.04 to 6.72 to restore it (pfd_timing at tt, q_level -0.31 fC before and -0.12 fC after, against -0.14 fC for the first pump).

## Result

cp_kick after the fix, same testbench:

| Corner | Step (mV) | Charge into the filter (fC) | Charge out of the pump (fC) |
|---|---|---|---|
| tt | -0.006 | -0.004 | 0.0003 |
| ss | -0.003 | -0.04 | -0.0004 |
| ff | -0.009 | -0.27 | 0.003 |

What remains comes from the ring ripple on vctrl (about 0.2 mV peak to peak) and the loads settling after the ring starts, not from the pump. The off leakage at 125 C fell from 0.12 to 0.16 nA to about 0.01 nA (cp_dc), because both open switches now have almost no voltage across them.
