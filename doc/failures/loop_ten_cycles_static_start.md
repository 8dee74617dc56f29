# Ten transistor cycles at tt without a clear correction on the split oscillator

In the clean-clone `.ci/run` on 083c64a the loop bench at tt printed locked = 0. The settling run locked (static phase error 8.7 ps, agreement with the model 3.4 %), and the ten transistor cycles kept every fdiv edge and 31 ring cycles to each, but their check on the sign of the correction failed: the mean phase error over the ten cycles was -1.3 ps, under the check's 50 ps, with vctrl moving +0.28 mV. The first phase error was -86.6 ps instead of the -200 ps step, and the ring's own phase with the pump held off drifted by +116 ps over the ten cycles. At ff the same check failed with a mean error of -43.1 ps and a drift of +30.4 ps.

Cause. The ten cycles did not start on N x 32 MHz. A free run at the bench's first guess read 1003.50 MHz, and the bench moved vctrl by the 11.5 MHz error over the 5 mV step's gain (608.3 MHz/V). The ring then started at 991.62 MHz, 383 ppm under the target, because over that 19 mV the gain is 628.4 MHz/V, 3.3 % above the step's. That 383 ppm over the 312 ns of the ten cycles is the 116 ps of drift, and the step, timed from the free run at the other frequency, landed 113 ps short. We had first put the drift down to the static lines settling after the ring starts. The free run at the lock point shows its start frequency before the pump starts, and the drift over the ten cycles matches that constant offset, so the static lines' share is small in this window.

Fix. A second free run at the corrected vctrl, and a correction along the secant of the two runs (benches/loop.py). `signoff sim signoff/assure_lock.toml loop --corner tt` on the tree after daef215 gave a second run of 991.62 MHz and a secant gain of 628.44 MHz/V. The ten cycles started at 992.00 MHz with a first error of -202.4 ps and a drift of +6.9 ps, and the mean error was -99.0 ps, so locked = 1, with model_agreement at 7.3 % and power 5.46 mW.
