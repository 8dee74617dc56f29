# Pump bias loop rests at zero current

The p cascode bias vbpc is a pfet diode sunk by an n mirror unit, and the n mirror is fed by a p unit through a cascode whose gate is vbpc. The loop therefore has a second rest state with no current, vbpc near vdd and vbn at ground. The DC sweep of cp_dc at tt and 125 C (schematic) landed in it: vbn was 0.01 V, vbpc 1.80 V, and the dn current was zero at every code.

A long nfet diode (W 0.42, L 4) from vbpc to ground now pulls vbpc down whenever it rises above a threshold voltage. At the working point vbpc is 0.14 to 0.2 V, where this device is off. The sweep now starts in the working state at every corner and at -40 and 125 C.
