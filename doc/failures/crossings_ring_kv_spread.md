# Ring kv at mid-rail outside 0.4 to 0.6 /V at three crossings

The plan holds kv = (df/dV)/f at mid-rail to 0.5 /V +-20 %. On the extracted ring at trim 64, three crossings left that band:

| Point | Band | kv at mid-rail (/V) |
|---|---|---|
| ss_cold | 15 | 0.608 |
| ss_passives_low | 0 | 0.333 |
| ff_passives_high | 15 | 0.628 |

Cause. Not traced to a device. kv is the starve current's (dI/dV)/I carried through the ring's own curve, so it moves with the share of offset current in the V-to-I and with each band's load. The sign-off ss corner already spans 0.39 to 0.50 /V over the bands (sign-off run on 7e23d37), so the plan's band is missed there too.

Fix. None in the V-to-I or the ring. The specification's rows on the loop are bandwidth and peaking at the codes reached, which the blocks bench holds at tt, ss and ff. They were not computed at the crossings, so whether 0.333 /V keeps bandwidth_min at ss_passives_low is open and stays listed in the corner crossings note.
