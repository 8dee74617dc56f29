# Model and the first transistor loop disagree

The first whole transistor loop at tt (N = 31, band 2, vctrl started at 1.010 V, 3 us, trap with a 20 ps step, 3358 s of CPU) started 1013 ps late with the ring 0.7 % slow (985.2 MHz in the free run). It peaked at +632 ps after 11 cycles and then settled towards the pump's own offset. The model, started from the same frequency and first error, peaked between +837 and +1081 ps, so the agreement was 25 to 66 % of the step against the specification's 20 %.

What was seen:
- The frequency against vctrl inside the loop, taken from fdiv periods, gives Kvco = 628 MHz/V. The ring bench's static curve gives 518 MHz/V at the same point, so the oscillator is about 20 % faster to respond than its DC sweep says.
- The blocks on vctrl add 0.83 pF to C2 (vctrl_load deck), 44 % of the filter's own 1.9 pF.
- The transistor loop moved less in its first cycle (199 ps) than the frequency offset alone accounts for (213 ps), so the first pump pulse acted late or short.

With the measured Kvco, the loaded C2 and the pump offset, the model came to 25 %. The cause of the remaining difference is not found yet, and model_agreement stays pending with that figure.

Later runs placed most of the gap. The DC sweep gives the static gain correctly. The v2i responds more to the fast part of vctrl than to its DC level, so a pump pulse into the filter on the transistor v2i and ring gives 565.7 MHz/V at the same point, and the second whole transistor run at tt agrees with the model within 18.4 % with that Kvco. The loop bench note has the runs.
