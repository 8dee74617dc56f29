# Model and loop disagree in the cycles after the pump starts

With the v2i on transistors, the model's Kvco from a pump pulse and the ten transistor cycles compared cycle by cycle, the loop bench at tt misses model_agreement. The model is started from each run's own measured frequency and first phase error.

| Run (signoff sim loop, tt) | Step | Largest difference | Cycle |
|---|---|---|---|
| settling run, Kvco 536.5 MHz/V from the step | 1 ns | 15.6 % | 1 |
| ten transistor cycles, Kvco 536.5 MHz/V from the step | 200 ps | 57.7 % | 9 |
| settling run, Kvco 565.7 MHz/V from a pump pulse | 1 ns | 16.0 % | 1 |
| ten transistor cycles, Kvco 565.7 MHz/V from a pump pulse | 200 ps | 60.4 % | 9 |

Cause. Both runs start the detector and pump 20 ns before the first edge, and vctrl rises by about 4.5 mV in those 20 ns before any detector pulse (cycles run, 96 to 116 ns). This is the pump-enable kick of the first review (RV4). The model carries no kick. In the settling run the kick moves the second error from the model's -911 ps to -1081 ps and the shapes then agree within about 20 ps. In the ten cycles the kick is as large as the step itself. vctrl then falls about 9 mV within 40 ns of the first edge and settles 3 mV below the lock point, far more than a 225 ps pump pulse explains, so the first detector cycle after enable also acts long. Giving the model a charge on C2 at the first edge, fitted freely, still leaves 28 % on the ten cycles, so the kick alone does not explain the first cycle.

The whole transistor run (make loop-transistors CORNER=tt, 3 us, 1 ns step) agrees with the model within 18.4 % with the pump-pulse Kvco of 565.7 MHz/V and within 24.6 % with the step Kvco of 536.5 MHz/V. Its first cycle also moved less than the model's (-1026 to -892 ps against -715 ps).

Fix. The pump-enable path is repaired in the pump (RV4), and the model carries what remains. Until then model_agreement stays missed at tt with these figures. The bench is not changed to hide the kick.
