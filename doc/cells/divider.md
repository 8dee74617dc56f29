# divider

The divider is four div23 cells in a modulus chain. Each cell divides its input by 2, or by 3 once per output cycle of the chain when its p is 1 and its mod_in is asserted. The last cell has mod_in tied to vdd, so N = 16 + n with n = n3 n2 n1 n0 (16 to 31). The input is the ring tap p1, and fdiv is mod_out of the first cell. fdiv is a pulse one input cycle wide, once every N input cycles, and its rising edge is retimed by the input clock inside the first cell.

## div23

Each cell holds two true single-phase clock (TSPC) flip-flops on a buffered copy of its input, and one gate:

- o' = nor(o, mod_in and p and sb), the output flop with its logic merged into the first stage
- sb' = o, a delay flop, so sb is high in the cycle after o falls
- mod_out = mod_in and sb, a NAND and an inverter

o toggles on each input edge. When mod_in and p are both high in the cycle after o falls, o stays low for one more cycle (divide by 3). sb falls on that edge, so the swallow is never repeated. Since sb high implies o low, mod_out needs no term in o. mod_out is high for one input cycle of the cell, which is one output cycle of the previous cell.

mod_in is sampled two input cycles after the edge of o that clocks the next cell. The ripple through the next cell (its clock buffer, its delay flop and the modulus gate) thus has two input cycles instead of one.

out is taken from the precharged node yo of the output flop through one inverter. It rises two gate delays ahead of o and is a pulse as wide as the high phase of the clock. The xo device sits above the clock device in the evaluate stack, so yo loses little charge to the stack when o does not rise.

| Port | Direction | Description |
|---|---|---|
| in | in | clock, counted on its rising edges |
| mod_in | in | modulus request from the next cell (vdd on the last cell) |
| p | in | 1 divides by 3 once per modulus cycle |
| out | out | divided clock to the next cell, a pulse on each rising edge of o |
| mod_out | out | modulus request to the previous cell; fdiv on the first cell |
| rst_n | in | 0 holds o, sb, out and mod_out low |
| vdd, vss | supply | |

## divider

| Port | Direction | Description |
|---|---|---|
| in | in | ring tap p1 |
| n0 to n3 | in | n, N = 16 + n |
| rst_n | in | 0 holds every cell, released on a reference edge |
| fdiv | out | one pulse every N input cycles, to the pfd |
| vdd, vss | supply | |

## Reset

With rst_n low, xo, o and sb are pulled low by minimum nfets. The pull-up of xo is opened by clk1, a NAND of the buffered clock and rst_n, so the reset devices never fight the cell. yo then stays precharged, which holds out low, and every later cell stops with its clock low. A release while the input is high leaves xo low until the input falls, so the chain starts on the first rising input edge after rst_n rises. The first fdiv edge then follows 16 input edges later for every N.

## Sizes

- Every device has L = 0.15 um. The cell is sized once for the first cell, and the later cells run at half the rate or less.
- The input inverter is W 1.2/0.6. It presents 2.3 fF to the tap, against 1.6 fF for a minimum inverter (W 0.84/0.42), from a charge run at tt.
- The clock driver (W 3/1.5) keeps the clock edges of seven TSPC gates short.
- The pull-up of xo has three pfets of W 2 in series (swallow group, o, clk1). It must lift xo within the low phase after o falls or after a swallow.
- The swallow stack (mod_in, sb, p, W 1 each) has mod_in next to xo, because it arrives last.
- The mod_out driver (W 2/1) drives fdiv into 5 fF of wire and the pfd input gates.
- Estimated wire loads of 2 fF are placed on clk, out and mod_out.

## Measured figures

From the schematic, testbench divider_count (pulse source through two tap-sized inverters, code bits and rst_n through inverter pairs, fdiv loaded with 5 fF and a copy of the pfd input gates). A ratio counts right when each of five consecutive fdiv periods is N input cycles within 0.1 cycle.

The highest input frequencies were found by bisection on N = 16, 17, 30 and 31 (four steps), and all 16 ratios were then run at the frequency found. The first miscount is from the four ratios.

| Corner | All 16 ratios right at (GHz) | First miscount at (GHz) |
|---|---|---|
| tt, 1.8 V, 27 C | 4.0 | 4.125 |
| ss, 1.71 V, 125 C | 3.375 | 3.5 |
| ff, 1.89 V, -40 C | 4.625 | 4.8125 |
| ss, 1.71 V, -40 C | 2.875 | 3.0 |
| ff, 1.89 V, 125 C | 5.1875 | 5.34 |

The divider_count row compares the count with 1.2 times the clamped ring maximum at the same corner. In the clean-clone `.ci/run` on commit 5a6b0af the extracted ring's clamped maximum was 1757, 1341 and 2223 MHz at tt, ss and ff, so the divider counted every N correctly at 2109, 1609 and 2668 MHz, below every figure above. The slowest case is ss at -40 C.

The same comparison runs on its own in the divider bench (`signoff sim signoff/assure_lock.toml divider --corner C`), whose row divider_count_alone needs no miscount. It finds the clamped ring maximum first (band 0, trim 127, vctrl at vdd, at the corner's range temperatures) and then counts all 16 ratios at 1.2 times it, with the extracted ring driving the divider. In the clean-clone `.ci/run` on 5a6b0af it counted every ratio right at 2108.8 MHz at tt, 1608.7 MHz at ss and 2667.8 MHz at ff. The planted fault divider_modulus_net puts cell 1's mod_in on cell 2's modulus net, and at tt it miscounted all 16 ratios, so the row fails on it.

| Figure | Value | Run |
|---|---|---|
| All 16 ratios | right | tt, 3 GHz |
| Divider supply power, N = 16 | 0.34 mW | tt, 992 MHz |
| Divider supply power, N = 31 | 0.31 mW | tt, 992 MHz |
| N = 16 and 31 at a slow input (dynamic nodes hold) | right | ff 125 C and ss 125 C, 400 MHz |
| First fdiv edge after release, every N | 16 input edges after the first counted edge | tt, 3 and 4 GHz |
| yo at the clock edge, lowest, when o does not rise | 1.57 V | tt, 3 GHz |
| out when o does not rise, highest | 18 mV | tt, 3 GHz |

The release was also swept over 0 to 0.8 of an input cycle at tt, 3 GHz, N = 23. The count starts on the first rising edge after rst_n has passed its two bench inverters, and the periods are right in every case.

Near the top frequency the precharge of yo is the first thing to run short. At tt, 4 GHz, yo reaches only 1.17 V before the next edge, and o then falls slowly. The precharge pfet (MO11, W 0.8) is the device to widen if more margin is ever needed.

The cell has not been laid out, and the wire loads are estimates.
