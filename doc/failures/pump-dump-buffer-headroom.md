# Dump buffer leaves vctrl above 1 V

The first dump buffer was a five-transistor follower with an nfet_01v8_lvt pair and a pfet_01v8 load of W 2, L 2. The long regular pfet needs 1.38 V of gate drive at 5 uA, so the load node sat at 0.42 V and the input pair fell into triode once vctrl passed about 0.9 V. A DC operating point of the pump alone (tt, schematic) put dump 180 mV below out at 1.2 V, and the pump's charge balance at 2vdd/3 was off by 2.6 fC a cycle.

The loads are now pfet_01v8_lvt, whose gate drive at this current is 0.6 to 0.85 V, so the pair stays saturated up to 2vdd/3 at every corner.
