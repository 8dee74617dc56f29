# Trim steps lost in the spread between runs of different time steps

The first oscillator sweep took code 64 from the tuning table and the other codes from separate runs, each with its own time step and window. At ss the step from code 63 to 64 at mid-rail came out at -0.06 % on band 1, and another step at 0.55 vdd came out at 0.55 %, against about 0.3 % from its neighbours. Two runs of the same circuit with different step sizes differ by about 0.2 % in frequency, which is as large as the trim LSB.

Every code of one band and threshold now runs with the same maximum step and window, code 64 included, and all points of one band in the tuning table share one step. The steps then fall smoothly from code 0 to code 126.
