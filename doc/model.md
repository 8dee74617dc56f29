# Loop model

The model has two parts. The linear sampled loop (assure_lock/model.py) gives the jitter transfer, bandwidth and peaking, and the phase-step response that the loop bench compares with transistors. The plant (assure_lock/plant.py) is a time-stepped model of every analog block around the logic. cocotb drives the RTL through it one reference period at a time, and it carries the states that a start-up, a standby or a temperature ramp moves through.

Both take their numbers from the blocks bench of the same corner. Nothing is typed in by hand.

## Plant

The plant advances in steps of one reference period. Inside a step it cuts at every reference edge, fdiv edge and detector reset, and at least every 8 ns, so that vctrl's relaxation through R into C1 (about 40 ns) is followed.

- Ring. The frequency of band b at temperature T is f = exp(a + b_exp ln I), where I is the starve current of one ring unit. a and b_exp are fitted per band and temperature to the ring sweep at trim 64 (vdd/3, 0.45, 0.5, 0.55 and 2vdd/3 at the corner's own temperature, vdd/3, vdd/2 and 2vdd/3 at the other two). Between -40, 27 and 125 C the fit constants and the current tables are blended linearly.
- V-to-I. The starve current against vctrl comes from DC sweeps at trim 0 and 127 (benches/decks/starve_table.spice, with the real bias cell), and is linear in the code between them. This carries the drop of kv with the trim code, because the offset current adds to I but not to dI/dV. The input part alone is the sweep at trim 0 less its value at 0 V.
- Static filter. The offset and trim current reaches the ring through the static lines, which are filtered after their diodes. The static current on the ring relaxes toward the current of the present code, scaled by the bias level, with the filter's time constant (the corner of starve_table), or with the settle bypass's (the time to 1 % after power-up, over ln 100) while settle or pd is asserted. A trim step therefore reaches the ring with the filter's time constant, and the loop follows it as a slow frequency step. pd discharges the lines, so every exit from standby needs the bypass again. The input's current has no filter of its own.
- Bias. It rises from 0 with a time constant of the bias cell's start-up time over ln 100.
- Detector and pump. A tri-state detector with the measured reset pulse. The pump delivers the measured up and down currents of the selected code, scaled to the bias cell's current, while cp_en is high. phase_ok falls when a pulse lasts longer than the measured phase window. pfd_en low clears the detector, so no state survives a standby. The pump's turn-on charge (the kick) is added to vctrl when cp_en rises. The leakage on vctrl (pump off plus the preset switches, both at 125 C) flows whenever the pump is off.
- Filter. R, C1 and C2 (C2 with the blocks on vctrl) are updated exactly for a constant current over each piece. preset_mid pulls vctrl and vc1 to vdd/2 with the time constant of the preset settling figure.
- Divider. An fdiv edge comes every N ring cycles, counted from the release of div_rst_n. The crossing inside a piece is solved on a linear frequency ramp.
- Comparators. The four trip points are the means of the measured rising and falling trips, with the largest measured hysteresis. They are sampled once a step, since the cells answer in about 100 ns.

What the plant leaves out: device noise, the comparators' delay, the ring's start-up after pd, and the divider's first-cycle latency after reset.

## Parameter files

The blocks bench writes the plant's parameters of its corner to params.toml in its run folder, and the logic runs of that corner read it from there. The logic bench uses one committed set, model/params_tt.toml, written by `make model-params` from a tt run of the blocks bench. Its first line says so.

## Bandwidth at the codes reached

The rows bandwidth_min, bandwidth_max and peaking are taken at the codes that the logic reaches, not at trim 64. For every N, the band is the one that the search picks at each of -40, 27 and 125 C (trim 64, vctrl at mid-rail). At each of the three temperatures the trim code is then the one that tracking settles on from 64, stepping one LSB until the lock point sits inside the tracking window. Kvco is taken from the plant at that band and code at 0.45, 0.5 and 0.55 vdd. The blocks bench prints the range of codes reached and the number of cases in which tracking could not bring the lock point inside the window.
