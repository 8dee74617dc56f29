# Ring frequency drifts for microseconds after a transient starts

A transient that starts the ring from its operating point sees the ring frequency creep up for more than a microsecond at a fixed vctrl. The loop reads that creep as a frequency ramp, which the model does not carry.

What was run (deck kvco_step with vctrl held at 1.010 V, schematic ring and v2i, bias cell, tt, 27 C, trim 64, 1.5 us, trap with a 20 ps step):

| Band | 10 ns | 20 ns | 100 ns | 400 ns | 1000 ns | 1300 ns |
|---|---|---|---|---|---|---|
| 2, settle = 0 (MHz) | 986.57 | 986.10 | 986.67 | 987.37 | 987.79 | 987.91 |
| 2, settle = 1 (MHz) | 986.58 | 986.12 | 986.68 | 987.37 | 987.80 | 987.92 |
| 15, settle = 0 (MHz) | 323.08 | 322.85 | 322.80 | 322.80 | 322.80 | 322.80 |

Each figure is the mean frequency at p1 over 30 ns from the time given.

Cause. The drift is the same with the v2i mirror filter bypassed (settle = 1), so it is not the filtered unit gates. It is absent on band 15, where every bank unit is switched on and the v2i and bias are the same. On band 2, 13 of the 15 bank units of each stage are off, and their bottom plates float on the off switch's junction. We take the drift to be those plates finding their mean level through the junction once the ring swings. At 1 MHz/us and Kvco near 536 MHz/V, the loop must move vctrl by about 1.9 mV/us. That takes a mean pump current of about 76 nA, or, as an estimate, a phase error near 120 ps early in the run.

Fix in the bench. The settling run uses the fitted ring, which has no such state. The ten transistor cycles run 0.3 us after a 0.1 us free run. A model run by hand with a ramp of 1 MHz/us added to the ring moves the tenth cycle by about 35 ps, so the ramp is a visible part of the ten cycles' disagreement, though the largest difference stays at the second cycle (see the failure note on the pump-enable disagreement). The whole transistor run carries the drift, and its static phase error and its agreement include it. The model is not given the ramp.

Open. In the product the ring runs through the band search before lock, so the plates have settled by then. After a band change the same creep follows, which the drift tracking must tolerate. This belongs in the ring note.
