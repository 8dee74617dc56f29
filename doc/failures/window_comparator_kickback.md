# window_comparator: 0.1 mV of kickback at ff, 125 C

With the upper pair at W 8 and the lower pair at W 32, comparator_trip showed 0.103 mV of kickback on vctrl at ff, 125 C, against about 0.1 mV. A run with windows around each threshold placed 0.09 mV of it at the upper comparators. When the state flips, the first-stage output swings by about 1 V and reaches the diode node through the mirror device's gate-drain capacitance, and from there vctrl through the input device.

We went back to W 4 for the upper pair and W 16 for the lower pair. The kickback is now 0.049 to 0.057 mV over the corners and crossings.
