# Band search at ss and -40 C failed on a slow static line

On the first split V-to-I (input of 96 units at L 0.5, reference copy of 80 uA), the model rows of the blocks bench at ss failed: in ramp_n31_cold the search for N = 31 at -40 C set cal_fail and the loop never locked (development run on bc8c6a4, extracted ring). Band 0 at mid-rail was 918 MHz there, 8 % under 992 MHz, and the ring's frequency still rose from 908 to 918 MHz over the 30 us after the settle bypass was released, so the count on band 0 came out one short and the miss exceeded half a band step.

Cause. Two things moved together. The input at L 0.5 carries less current than the W 20 L 1 units at the same vctrl when cold at ss, which put band 0 low. And with the reference copy cut to 80 uA the unit gates on nb and the static lines settled with a time constant of 196 ns at ss, so about an eighth of the static current was still to come when the bypass was released after 406 ns, and the rest arrived with the filter's 5.7 us.

Fix. The reference copy went back to 320 uA and the input to 144 units with a ninth Rd resistor (637aca2). Band 0 at mid-rail is 978 MHz at ss and -40 C, and every model row holds at every corner. The settling time constant with the bypass is still 187 ns at ss (V-to-I note).
