# Loop bench out of time at ff in CI

In the first `.ci/run` of this round the loop bench at ff had not finished after its 60 minutes, so static_phase_error, lock and model_agreement had no ff figure. tt and ss finished in about 60 minutes of wall time each.

Cause: the loop bench runs its ngspice runs one after another, about 40 minutes of CPU a corner at tt, and the three blocks corners ran three runs each beside it, a load near 14 on 8 cores. The settling run alone took 1300 s of wall time at every corner, and the ff ring runs fastest, so its ten cycles came last.

Fix: the blocks bench runs two ngspice runs a corner instead of three, which leaves the loop corners their cores, and the loop bench is allowed 100 minutes.
