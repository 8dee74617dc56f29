# Loop bench out of time at ff in CI

In the first `.ci/run` of this round the loop bench at ff had not finished after its 60 minutes, so static_phase_error, lock and model_agreement had no ff figure. tt and ss finished in about 60 minutes of wall time each.

Cause: the loop bench runs its ngspice runs one after another, about 40 minutes of CPU a corner at tt, and the three blocks corners ran three runs each beside it, a load near 14 on 8 cores. The settling run alone took 1300 s of wall time at every corner, and the ff ring runs fastest, so its ten cycles came last.

Fix: the loop bench runs its model measurements (pump current, filter, locked pump deck, Kvco pulses and steps, about 15 minutes of wall time in that run) beside its settling run instead of before it, and it is allowed 100 minutes. The blocks bench keeps three runs a corner, because the fault that reruns it comes after the main runs and is on the critical path too.
