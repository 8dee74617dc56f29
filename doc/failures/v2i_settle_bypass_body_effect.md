# The settle bypass left the static lines to their filter

A band search started after tracking had moved the trim, and every start from pd, counted on a ring that was still moving. On the ss plant of make model-params on 6f82038, a search after a new enable, a calibrate or a DIV write from trim 111 (ring at 0.839 of its frequency) or 127 ended in cal_fail, and from trim 0 it counted up to 4.8 edges off the settled ring. On the tt plant the first count was up to 7.2 edges off, and the search after a standby exit with calibrate picked band 1 where band 2 was nearest (listed misses of the logic bench on d6221b3).

## Cause

Two things added up.

- The sequencer loaded the mid trim on the edge that entered the search, after settle had fallen. The step from the tracked trim back to 64 then reached the ring through the static filter (about 5 us) while the 64-cycle counts ran.
- The bypasses did not bypass. MBP was a pfet_01v8 W 4 L 0.15 with its gate at 0 V and MBN an nfet_01v8 W 4 with its gate at vdd, each with its body at a rail, while the lines sit at 0.6 to 1.0 V. With about 1 V between source and body, each was near or under its threshold. A 5 mV difference across MBP at 0.8 V gave 101 kOhm at tt, 17.5 kOhm at ss and 125 C and 5.9 MOhm at ss and -40 C. MBN at 0.93 to 1.02 V gave 3.4 to 20 kOhm at tt and up to 5.3 MOhm at ss and -40 C (development DC runs on 754f1f7). The 406 ns of settle after a release of pd left 0.84 and 0.85 of the static current on the ring at tt and ss, and the ring then sped up by 3.33 and 2.85 % from the fall of settle to 4 us after it (release run of the blocks bench, make model-params on 6f82038, extracted ring on band 15). At ss and -40 C a development run of the same sequence gave 27 %.

The plant had hidden the second part, because it reduced the bypass to one time constant taken from the 1 % settling time with settle held high.

## Fix

- The sequencer loads band 8 and trim 64 on the edge that starts settle whenever a search follows, and a search asked for in settle loads them and starts settle again (19d0c68).
- Each bypass is a transmission gate of lvt devices. The p line has an nfet_01v8_lvt W 16 L 0.15 beside a pfet_01v8_lvt W 8 L 0.35, and the n line an nfet_01v8_lvt W 16 beside a pfet_01v8_lvt W 16 L 0.35. The nfet carries the p line, which sits low, and the pfet carries the n line at ss and -40 C.
- The plant takes the static path as two lags, the diodes' and the line's, fitted at each corner to the release run, and the blocks bench prints the plant's drift from the fall of settle beside the transistors'.

Development runs of the same sequence at ss (ss and -40 C in brackets), drift from the fall of settle to 4 us after it, on 754f1f7's cells with the bypass changed by hand in the netlist. The last two rows also ran without the lines' pd clamps, which made no difference on the first transmission gate (0.14 against 0.13 %) and which the fix keeps.

| Bypass | Drift (%) |
|---|---|
| W 4 pfet and W 4 nfet, as before | 2.8 (27.3) |
| lvt transmission gates, W 8 on each device | 0.13 (0.37) |
| the n line's pfet at W 16 | 0.07 (0.16) |
| both nfets at W 16 as well | 0.04 (0.13) |

The fix as drawn in the schematic gives 0.024 % at ss and 0.134 % at ss and -40 C (`make crossings BLOCKS=v2i` on 3c7e98a, V-to-I note).

What is left is the diodes' own settling from the rails into the 20 pF lines, which the bypass cannot speed up. A trim step from 110 or 0 to 64 on the edge that starts settle leaves the ring within 0.07 and 0.03 % of its final frequency at the fall of settle at tt, and 0.11 and 0.04 % at ss (development runs).
