# window_comparator: 160 ns response at tt

The first comparator ran 1.25 uA tails, a 0.25 uA hysteresis current across a 30 kOhm resistor and second-stage devices of W 11, L 1. comparator_step at tt gave 130 to 160 ns on the steps that turn out_lo on, too close to 200 ns before the slow corner. The first-stage output swings about 0.8 V, and with 20 mV of overdrive only about 0.25 uA was left to charge some 80 fF of second-stage gate.

We doubled the tails and the hysteresis current, cut the resistor to 11.5 kOhm so that the hysteresis stayed near 7.5 mV, and moved the loads and second stage to L 0.5. The same bench now gives at most 50 ns at ss and at ss, -40 C, for 72 uW in both instances at tt.
