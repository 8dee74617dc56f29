# The settling run's ring stand-in ran on the chord from vdd/3

In the clean-clone CI run on f37b24f the loop bench's settling run at ss agreed with the model to 16.1 %, while the whole transistor loop at ss on the same cells (make loop-transistors) agreed to 4.4 %. Both pass the 20 % row, but the stand-in is meant to be the ring.

Cause. The stand-in is an ngspice d_osc oscillator run by the V-to-I's current into an equal load, and d_osc is piecewise linear between its table points. Its points were the ring bench's three control points, vdd/3, vdd/2 and 2vdd/3. The lock point at 992 MHz lies just under mid-rail (0.801 V of 1.71 V at ss), in the segment from vdd/3, and kv at vdd/3 is 1.5 to 2.8 times kv at mid-rail (crossings run G). So the stand-in's gain at the lock point was the chord from vdd/3, well above the ring's own. Read cycle by cycle from the two runs' waveforms, the settling run's error fell from -998 ps to -311 ps in ten cycles where the model, started at the same frequency, gave -468 ps. The whole transistor run followed the model within 44 ps over 93 cycles.

Fix. The loop bench now runs the ring bench at two more control points, 0.02 vdd either side of the lock point, and the stand-in takes all five (benches/loop.py, near_lock). With them the settling run at ss agrees with the model to 4.99 % (signoff sim of the loop bench at ss on e69daa5, whose cells are those of f37b24f), against 4.4 % for the whole transistor run. Its static phase error went from 10.4 to 8.95 ps, against 4.0 ps for the whole transistor run; that remaining difference was not traced. At tt and ff (the same runs) the settling agreement moved from 2.62 to 3.32 % and from 2.91 to 2.64 %, and the static phase error from 11.9 to 11.0 ps and from 8.9 to 8.6 ps. model_agreement is now the ten cycles' figure at every corner: 7.17, 8.12 and 7.02 %. The settling run now starts at 1003.8, 999.2 and 1000.6 MHz at tt, ss and ff where it started at 996.3, 993.5 and 994.5 MHz: the start point is still read from the three-point curve, and the stand-in now runs at the ring's own frequency there.
