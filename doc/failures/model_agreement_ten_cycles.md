# Ten transistor cycles against the model

With the pump's enable kick removed, the settling run (every block on transistors but the ring and the divider) followed the model within 4.5 % of its 1 ns step at tt and 5.6 % at ss in the `.ci/run` sign-off run. The ten cycles on transistors alone, started on N x 32 MHz with the reference 200 ps late, differed from the model by 69 % (tt) and 156 % (ss) of their 200 ps step, which is 140 and 310 ps. A later `signoff sim` of the loop bench at ff gave 21.8 % for the ten cycles and 4.5 % for the settling run. Counts, ring cycles and the sign of the correction were right at both corners.

The difference has not been broken down cycle by cycle yet. A frequency offset of about 0.05 % between the run and the model would give the ss figure over ten cycles, and two sources of more than that are absent from the model: the ring's creep after its start (loop_ring_start_drift.md, about 0.18 % over 1.3 us on band 2 at tt) and the start frequency, which the model takes from three fdiv periods of a 100 ns free run while the ring is still creeping. Neither has been separated by a run yet.

Cause. A run with the pump held off over the same window shows the ring's own phase drifting by -297 ps (tt), -469 ps (ss) and -119 ps (ff) over the ten cycles, more than the step at tt and ss. The 100 ns free run saw only its start.

Fix. The ten cycles now run twice on the same timing, with the pump held off and with the step, and the model takes the first run's phase as its disturbance (doc/attempts/model_agreement.md, attempt 3). The ten cycles then agree within 7.5, 4.3 and 7.1 % (tt, ss, ff, `signoff sim` of the loop bench on commit ec78c6e, figures from its run folders).
