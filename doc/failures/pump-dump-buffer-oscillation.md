# Two-stage dump buffer oscillates

The first two-stage dump buffer had a 0.5 pF Miller capacitor and a second stage of pfet_01v8_lvt W 8, L 4. Its loop gain, broken at the inverting input (tt, schematic), crossed unity at 12 MHz with a phase margin of -23 degrees, because the slow second stage put its pole below the crossover. dump oscillated at about 8 MHz with a growing amplitude. In the locked testbench with mismatch the fdiv edge swung by up to 170 ps from cycle to cycle, while the 16-cycle mean still looked acceptable, and a 10 mV step on out at tt rang without settling.

The first stage now runs at 2.5 uA, the second stage is W 8, L 1, and the Miller capacitor is 1 pF with 15 kOhm of res_high_po in series to move its right-half-plane zero. The loop crosses unity at 3.4 to 5 MHz with at least 70 degrees of margin at tt, ss, ff and both crossings, over vdd/3 to 2vdd/3, and the 10 mV step settles in 30 ns without overshoot.
