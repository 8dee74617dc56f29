# Shared cascodes starve the units at the top code

Each half of the pump had one cascode of W 4, L 0.5 above all four source units, the same width as the p mirror input's cascode, which carries 20 uA. At code 01 the two densities matched. At code 11 the output cascode carried 40 uA, needed a larger gate-source voltage and lifted its source, so the units' source-drain voltage fell below that of the mirror input. In cp_dc at code 11 and 2vdd/3 (schematic, bench iref sink) the p units sat at 0.19 V against 0.40 V in the mirror input at ss and 125 C, and at 0.14 V against 0.24 V at ss, 1.71 V and -40 C, close to the edge of saturation. The up current fell to 35.6 uA against 37.6 uA of dn at ss and 125 C, and at -40 C it was already 4 % low at vdd/3:

| Point | code 00 | code 01 | code 10 | code 11 |
|---|---|---|---|---|
| ss, 1.71 V, 125 C (%) | 0.75 | 0.84 | 1.87 | 5.68 |
| ss, 1.71 V, -40 C (%) | 0.30 | 0.56 | 2.03 | 6.19 |
| ff, 1.71 V, 125 C (%) | 1.01 | 0.82 | 1.48 | 2.02 |

These are the worst up and dn mismatches over vdd/3 to 2vdd/3. The n side had the same fault, smaller because its units have more headroom, and at ff, 1.71 V and 125 C dn was the low side at code 11 (36.9 against 37.6 uA at vdd/3).

Each unit group now has its own cascode, W 2 for the always-on unit and the icp0 unit and W 4 for the two icp1 units, on both sides. Every cascode then carries 10 uA per 2 um at every code, as the mirror inputs do, and the units keep the mirror input's source-drain voltage. The code 01 current is unchanged. The results are in the charge_pump note, under its measured figures.

The cascodes' drains at the steering nodes doubled in width, and the detector's charge balance moved with them (failure note on the detector's path skew at the crossings).
