# Phase window too narrow at fast corners

The delay line of the phase window (four inverters at L = 0.55 um) gave 0.99 ns at tt but only 0.75 ns at ff, where the reset pulse takes 193 ps of it. At the crossing of ff transistors with high resistors and capacitors (1.89 V, -40 C), the loop model of the blocks bench then lost lock three times on the N = 31 cold temperature ramp, because a trim step moved the phase outside the window for five cycles and the logic ends a lock after four (`make crossings BLOCKS=loop` on 158d813). Relock from the lower tracking threshold took 3.16 us against the 3 us of the relock row, because lock waits for 16 cycles inside the window.

Two changes in the logic were tried first, on the same parameter set. Not counting phase_ok for 16 cycles after a trim step removed the ramp losses, but a missing reference edge in that time then went unflagged for more than 16 cycles, and the reference_edge_slip case failed. Allowing 8 cycles instead of 4 after a step also removed the losses, but the missing edge was flagged after 12 cycles against the case's 8. Neither touched the relock time. With the window alone set to 0.85, 0.92 and 1.0 ns in the same parameter set, the model gave a relock of 3.00, 2.94 and 2.81 us and no ramp losses.

The inverters are now at L = 0.7 um, so the window is 1.0 ns at ff (pfd_timing, `python3 -m benches.dev`), and the logic keeps its count of four.
