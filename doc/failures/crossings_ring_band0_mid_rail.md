# Band 0 at mid-rail under the plan's 1040 MHz at slow and cold

At the ss_cold crossing (ss transistors, resistors and capacitors high, 1.71 V, -40 C) band 0 of the extracted ring at mid-rail and trim 64 ran at 1031 MHz, under the plan's 1040 MHz. Band 0 at 2vdd/3 reached 1164 MHz, so range_high holds with 17 % to spare.

Cause. The drawn ring was sized on its extraction for range_high at ss, where band 0 at mid-rail already stays at 1015 MHz (sign-off run on 7e23d37). The cold crossing is faster than ss at 125 C but still under the budget.

Fix. None in the ring. The budget is there to keep N = 31 on band 0 with vctrl inside the tracking window at the slowest corner. At ss_cold and trim 64, band 0 runs at 987 MHz at 0.45 vdd and 1031 MHz at mid-rail, so 992 MHz still lies inside the window, 0.04 vdd from its lower edge. The miss stays listed in the corner crossings note for the project's lead to keep as a row or list.
