# loop_filter

The filter is the second-order passive network of the loop: R from vctrl to vc1, C1 from vc1 to vss and C2 from vctrl to vss. It contains only kit devices.

| Port | Direction | Description |
|---|---|---|
| vctrl | inout | pump output and control voltage |
| vc1 | inout | integrating capacitor node, also driven by the preset |
| vss | inout | ground and resistor body |

## Sizes

- R is four series segments of res_high_po_1p41 with L = 12.6 um, about 12.6 kOhm in all. The wide body keeps the resistor noise and mismatch low. It was 11.7 kOhm until the V-to-I's second input held the oscillator's gain over the window, which narrowed the bandwidth's spread so that R could be raised by 8 % to centre it between the rows.
- C1 is 68 units of cap_mim_m3_1, 19.95 um x 19.95 um, each its own instance, about 55 pF. With 75 units (61 pF) relock from the lower tracking threshold at N = 31 and ss took 3.03 us in the blocks bench's model rows once the stacked fast diode had lowered kv by about 6 %. With 68 units it takes 2.66 us there (the model rows on that run's ss plant with C1 scaled, the ss run of the attempts note on the jitter goal), and the peaking rises to at most 2.26 dB in the model at the codes reached.
- C2 is one unit of cap_mim_m3_1, 21.65 um x 21.65 um. The V-to-I's inputs add about 4.7 pF on vctrl, so the node holds about 5.7 pF in all at tt (vctrl_load deck of the blocks bench), against 3.7 pF with two units and the earlier V-to-I.

The kit's MIM model computes C = Ca (W + dw)(L + dw) with Ca = 2.0 fF/um2 and dw = 0.15 um at the nominal corner. This is an area term plus an edge term of 0.15 fF per um of perimeter (Ca dw / 2). One C1 unit is 808 fF and one C2 unit 950 fF at tt. The resistor body is 325 ohm per square with a single head of 346 ohm um over the width, so one segment is about 3.15 kOhm.

## Measured values

From the schematic, testbench filter_ac of the blocks bench (C1 and C2 from the admittance at 10 kHz, R and C2 at 100 MHz), the clean-clone `.ci/run` on e7416ba:

| Corner | R | C1 | C2 |
|---|---|---|---|
| tt, 27 C | 12.72 kOhm | 54.95 pF | 0.954 pF |
| ss, 125 C | 15.18 kOhm | 61.85 pF | 1.073 pF |
| ff, -40 C | 10.66 kOhm | 48.44 pF | 0.841 pF |
