# out_buffer

The output buffer takes the ring tap p2 and drives the SoC's 100 fF load. A NAND gate with pdb at the input is followed by three inverters tapered by about 2.5, so out is in phase with in, and pd = 1 forces the NAND output high and out low.

## Design

- The input sees one pfet (W 1) and one nfet (W 0.5) of the NAND, the load of one minimum inverter. The pdb leg is the lower nfet of the stack, so in switches the device next to the output node.
- Because node a falls through two series nfets, the rising edge of out lags. We size the chain so that the out-rise path is faster: stage 2 pfet W 4.5 against nfet W 1.5, stage 3 nfet W 5.5 against pfet W 8, and the last stage pfet W 26 against nfet W 10. All devices are L 0.15.
- Nodes a, b and c carry estimated wire loads of 1, 2 and 5 fF.

## Ports

| Port | Dir | Description |
|---|---|---|
| in | in | ring tap p2, full swing |
| out | out | clk_out, 100 fF load |
| pd | in | 1 forces out low and stops it toggling |
| vdd, vss | supply | |

## Results

All figures come from the schematic, deck out_buffer_duty. A 992 MHz, 50 % pulse source drives two inverters (W 2/1 and W 1/0.42) with 4 fF on their output, which gives input edges of 35 to 77 ps (20 to 80 %) over the corners. The load is a 100 fF capacitor. Duty is taken at vdd/2 over one settled cycle, power is the buffer supply averaged over 20 cycles, and pd is asserted at 31 ns with out watched from 33 to 40 ns.

| Figure | tt | ss | ff | ss, -40 C | ff, 125 C |
|---|---|---|---|---|---|
| Duty at out (%) | 51.2 | 50.9 | 51.6 | 51.2 | 51.5 |
| Duty at in (%) | 50.4 | 51.9 | 49.5 | 50.2 | 50.5 |
| Input rise, fall (ps) | 59, 49 | 68, 76 | 55, 35 | 77, 58 | 50, 44 |
| Output rise, fall (ps) | 40, 40 | 48, 53 | 34, 32 | 51, 43 | 36, 39 |
| Power at 992 MHz (mW) | 0.70 | 0.64 | 0.76 | 0.62 | 0.82 |
| out with pd = 1 (mV) | 0.006 | 0.011 | 0.005 | 0.004 | 0.32 |

Power at tt is 0.70 mW against a budget of 1.0 mW, and most of it is the 100 fF load (0.32 mW for C vdd² f).
