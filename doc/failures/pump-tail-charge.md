# Pump tail charge sets a large static phase offset

The first charge pump switched each half at the source of its current-source transistors. In the locked testbench (pump) at tt the divided edge settled 316 ps ahead of the reference. When the up switch opens, the shared source node of the four 8 um x 1 um units discharges through their large gate-source capacitance into the output until they cut off, and the up side, being about four times larger than the down side, dumps several femtocoulombs more per cycle than the down side.

The switches were moved between the sources and the cascodes, so the source gates and sources stay at their operating point. The offset fell to -121 ps at tt and is -203 ps at ss. This still misses the specification's 120 ps, so the remaining tail charge at the switch-to-cascode node must be removed, most likely by current steering into a dump node held at vctrl.
