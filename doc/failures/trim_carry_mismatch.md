# Trim steps at the major carries lost to unit mismatch

The first V-to-I trim was fully binary, with every unit an nfet_01v8 of W 0.5 L 4 (about 5 % sigma of current). At the 63 to 64 carry the code turns off 63 units and turns on 64, so the step carries the mismatch of 127 units, about 0.56 LSB sigma. Testbench trim (schematic, real bias cell, 12 mismatch samples at tt, largest current step at the carries 15-16 to 111-112 and 0.45 and 0.55 vdd, run in plain ngspice with signoff's seeds) gave a mean of 0.63 %, a sigma of 0.12 % and a mean plus 3 sigma of 1.00 % against the limit of 1 %. Two of the 12 samples had a step going backwards (-0.03 % and -0.05 %).

The two top bits now drive three unary groups of 32 units, decoded inside the cell (u0 = trim5 or trim6, trim6 itself, u2 = trim5 and trim6), and the five low bits stay binary. Every major carry now swaps at most 32 units for 31. The trim units grew to W 1 L 8, the same W/L and so the same current at the same gate voltage, with a quarter of the relative mismatch. The result with the new cell is in the V-to-I note.
