# pfd

The detector is a tri-state phase-frequency detector built from two static edge-triggered flip-flops with D tied high (the six-NAND 7474 form, with an active-low clear). An AOI21 gate clears both flops when both outputs are high or when en is low. Its input devices have L = 0.18 um, which sets the reset pulse. Each flop drives up (two inverters) and up_b (a pass gate and an inverter), so the pair switches together.

phase_ok comes from a third 7474-form flop with a data input. It samples NOR(up, dn) on a copy of ref delayed by seven inverters (six at L = 0.5 um), so phase_ok is 1 when neither pump switch is on 1 ns after the ref edge. A matching inverter tap on fdiv keeps the two inputs equally loaded.

| Port | Direction | Description |
|---|---|---|
| ref | in | reference clock |
| fdiv | in | divided clock |
| en | in | 0 holds both flops clear (up = dn = 0) |
| up, up_b | out | pump up switch drive and its complement |
| dn, dn_b | out | pump down switch drive and its complement |
| phase_ok | out | registered, 1 when up and dn are both low 1 ns after ref rises |
| vdd, vss | supply | |

## Sizes

- The clear path (AOI21, qb NAND3 with 1.68 um pfets, set NAND3 with 1.68 um pfets) was sized so the reset loop is three loaded gates. Its corner spread is then 0.79 to 1.27 of typical.
- The sample delay uses L = 0.5 um inverters, so six stages give 1 ns at little power.
- Because en acts on the clear, a flop held clear with its clock high does not capture. Only the next rising edge after en is released sets it.

## Measured figures

From the schematic, testbench pfd_timing (edges through two inverters, the real charge_pump as load):

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Reset pulse (ps) | 257 | 316 | 197 | 150 to 350 |
| up and dn response to a 5 ps step (ps) | 6.1 | | | dead zone under 5 ps |
| ref to up, fdiv to dn (ps) | 320, 324 | | | matched within 10 ps |
| ref to up_b, fdiv to dn (ps) | 343, 324 | | | |
| Sample delay of phase_ok (ns) | 1.07 | 1.43 | 0.79 | 0.6 to 1.6 |

The ss and ff reset pulse and sample delay were measured with estimated 15 fF loads in place of the pump. Note that up_b, which turns on the larger pfet switch, arrives 19 ps after dn at tt. Since phase_ok samples the buffered outputs 1 ns after ref, a lead of fdiv is never seen by it, and a lag is seen only when it exceeds about 0.3 ns.
