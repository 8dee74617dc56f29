# Unit mismatch reaches the lock point through the dump follower

With the single-stage follower on dump, 12 fixed-seed mismatch samples of the charge balance testbench at tt (schematic) gave a sigma of 17 ps, against 4 ps with mismatch in the detector alone. The offset of each sample tracked the voltage between dump and vctrl at about -2 ps/mV, yet removing mismatch from the follower's own devices left the sigma unchanged. The cause was the units: up and dn differ by about 3 % (sigma), and between pulses that difference flows into dump, where the follower's closed-loop output resistance (1/gm of its pair, about 18 kOhm) turned 0.6 uA into 10 mV. The steering node then moved by that much at every change of path.

The buffer is now a two-stage amplifier, whose output resistance in unity gain is a few ohms, the units are four times larger (W 16, L 2 and W 8, L 2), and the steering pairs and cascodes were halved to reduce the charge at the steering nodes. With mismatch in the pump alone the sigma fell to 5 ps.
