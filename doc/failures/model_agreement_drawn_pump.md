# Model and loop disagree on the drawn pump

Seen. With the extracted pump in every sign-off bench (clean-clone CI run on 82c2c80), the ten transistor cycles agreed with the model to 15.66, 19.18 and 16.06 % of their 200 ps step at tt, ss and ff, where the schematic pump had given 7.2, 8.1 and 7.0 %. At ss the ten cycles' mean error went from -118 to -164 ps, the settling run's agreement from 4.99 to 13.5 % and its static phase error from 8.95 to 24.2 ps.

The ten cycles at ss (CI run on 215d55d, same cells) show where. The measured error grows after the first cycle (-226, -242, -234 ps) where the model's shrinks at once (-226, -214, -196 ps). In the step run vctrl rises by 2.7 mV within 2 ns of cp_en, 20 ns before the first edge and before any detector pulse. The run with the pump held off has no such step.

Cause. Two properties of the drawn pump that the model did not carry, both measured by the pump transfer testbench (model note, Detector and pump charge):

- Enable kick. The drawn pump delivers 11.5 fC (ss) and 11.8 fC (tt) into a held output when it is enabled, about 2.9 mV on vctrl. The schematic pump delivered under 0.01 fC once its units and cascodes were left running (failure note on the pump's enable kick), and the sampled model had no kick.
- Transfer. Inside the reset pulse each ps of phase error moves 1.4 to 1.5 times the DC pump current's charge (24.2 against 16.3 uA at ss, 28.3 against 20.0 uA at tt), and a pulse longer than the reset pulse carries 1.3 to 1.7 fC more than the DC current's.

In the model, on the waveforms of that run, the kick alone moves the ten cycles' mean from -143.5 to -183.9 ps and the steeper transfer alone to -124.6 ps. Both together give -161.3 ps against the measured -163.6 ps, and the agreement goes from 19.2 to 2.3 %.

The settling run's static phase error moved with the pump's lock offset at the loop's lock point. At ss the loop locks at 0.47 vdd, where the offset falls steeply towards vdd/3: interpolated from the cp_offset testbench it is about 0 ps on the schematic pump (-7.0 ps at vdd/3, 1.3 ps at vdd/2) and -14.9 ps on the extracted pump (-27.6 and -12.4 ps), and the transfer's zero there is -14.6 ps. The error in the last 16 cycles is negative (fdiv early), so a shift of about -15 ps takes it from -9 to -24 ps. The whole transistor run at ss moved by about the same (4.0 to 17.8 ps). The model had taken the locked pump testbench's offset at vdd/2 only (-10.7 ps).

Fix. The model takes the pump's measured charge per cycle at the lock point's vctrl and the enable kick, and its small-signal gain is the transfer's slope at lock. The pump offset is read at the lock voltage from the pump testbench's three locks. Figures with the fix are in the loop note, Agreement on the drawn pump. The kick itself belongs to the pump and is not removed here.
