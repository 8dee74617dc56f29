# model_agreement

The row holds the model against the transistors on the loop's response to a phase step: the largest difference of any cycle between the two phase-error sequences, as a share of the step, at most 20 %. The loop bench reports the larger of its two runs, the settling run (1 ns step, 3 us, ring and divider fitted) and the ten reference cycles on transistors alone (200 ps step). Every figure below is from the schematic.

## Attempt 1: Kvco at the loop's time scale

The model first took Kvco from the DC ring sweep, which read about 20 % below what the ring does inside the loop. We took it from a 5 mV vctrl step on the transistor V-to-I and ring, and then from one 1 ns pump pulse into the filter, and kept the V-to-I on transistors in the settling run.

| Run (signoff sim loop, tt) | Settling run | Ten cycles |
|---|---|---|
| Kvco 536.5 MHz/V from the step | 15.6 % | 57.7 % |
| Kvco 565.7 MHz/V from the pump pulse | 16.0 % | 60.4 % |

The largest differences sat in the cycles right after the pump's enable, where vctrl jumped before any detector pulse (failure note on the pump-enable disagreement).

## Attempt 2: no kick on enable

The pump's units and cascodes stay biased while it is disabled, and cp_en parks the steering gates (RV4). The kick fell below 0.01 mV.

| Run | tt | ss | ff |
|---|---|---|---|
| settling run | 4.5 % | 5.6 % | 4.5 % |
| ten cycles | 69.2 % | 156.1 % | 21.8 % |

tt and ss are from the `.ci/run` sign-off run on commit 2ebc100, ff from `signoff sim` of the loop bench on commit 48b54f9. The settling run now agreed. The ten cycles did not, and their difference grew steadily over the cycles.

## Attempt 3: the ring's own phase as the model's disturbance

In the ten-cycle runs the ring starts from its operating point, and on the low bands the bottom plates of the switched-off bank units take microseconds to find their level (failure note on the ring's start drift). With the pump held off, the ring's phase drifts by about -300 ps over the ten cycles at tt, more than the step itself. The model used a constant start frequency from a 100 ns free run and so could not follow it.

The bench now runs the window of the ten cycles twice on transistors, on the same timing: once with the pump held off and once with the step. The fdiv edges of the first run, less a reference period each, are the ring's own phase, and the model takes them as its disturbance in place of the constant frequency. Both runs start from the control voltage that a 100 ns trial run moves onto N x 32 MHz, and they run beside the settling run.

| Run (schematic) | tt | ss | ff |
|---|---|---|---|
| free drift over ten cycles | -297 ps | -469 ps | -119 ps |
| ten cycles | 7.5 % | 4.3 % | 7.1 % |
| settling run | 4.4 % | 5.6 % | 4.5 % |

The tt figures are from `signoff sim` of the loop bench at tt on commit ec78c6e, whose last step failed on a missing attribute after every run had finished; the figures were computed from the same run folders with the repaired bench.

The `.ci/run` sign-off run on commit 5be016b gave the same figures at every corner (ten cycles 7.5, 4.3 and 7.1 %, settling run 4.4, 5.6 and 4.5 %). The row is met.

## Attempt 4: the drawn pump's charge per cycle and its enable kick

With every bench on the extracted pump (clean-clone CI run on 82c2c80) the ten cycles agreed to 15.66, 19.18 and 16.06 % and the settling run to 10.6, 13.5 and 7.4 % at tt, ss and ff. The drawn pump delivers an enable kick of about 11.5 fC and, inside the reset pulse, 1.4 to 1.5 times the ideal pump's charge per ps of error (failure note on the disagreement on the drawn pump). The model now takes the charge per cycle and the kick from the pump transfer testbench at the lock voltage (model note, Detector and pump charge).

| Run (signoff sim loop, f627927, extracted ring and pump) | tt | ss | ff |
|---|---|---|---|
| settling run | 1.54 % | 1.71 % | 1.82 % |
| ten cycles | 3.96 % | 2.48 % | 3.46 % |

The commands and the other figures of these runs are in the loop note, Agreement on the drawn pump. The row is met with the margin that it had on the schematic pump.
