# Ten transistor cycles at tt without a clear correction on the split oscillator

In the clean-clone `.ci/run` on 083c64a the loop bench at tt printed locked = 0. The settling run locked (static phase error 8.7 ps, agreement with the model 3.4 %), and the ten transistor cycles kept every fdiv edge and 31 ring cycles to each, but their check on the sign of the correction failed: the mean phase error over the ten cycles was -1.3 ps, under the check's 50 ps, with vctrl moving +0.28 mV. The ring started at 991.62 MHz, 0.38 MHz under N x 32 MHz, after the trial run at the bench's first guess had read 1003.5 MHz, and its own phase with the pump held off drifted by +116 ps over the ten cycles, which cancelled most of the 200 ps step.

Cause, as far as it was traced. The ten cycles start from an operating point with the ring at rest and settle low. On the split V-to-I the static lines are held by 0.25 MOhm and about 20 pF, so when the ring starts, the charge that its inner nodes move through the static units' gates shifts the static lines, and the shift decays with the filter's 5 us. The ring's frequency therefore moves by a few hundred ppm over the first microseconds, as the ring_creep figures show (up to 0.05 %), and the trial run and the ten cycles see different frequencies. The lines of the V-to-I before were held by their diodes alone and recovered in nanoseconds. In the product the logic asserts settle for 406 ns whenever the ring starts, which bypasses the filter while the charge moves.

Fix. Not made. The row stays on signoff/pending. The repair belongs in the circuit, for example a static line that the ring's start does not disturb (lower coupling from the inner nodes, or a filter whose resistor is bypassed for a fixed time after pd falls inside the cell), followed by the ten cycles and the whole transistor loop at every corner.
