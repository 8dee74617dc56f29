# Tri-stated pump leaks through its on switch at 125 C

With cp_en low and the up and dn drives high, out connects through an on switch and the shared cascode to the four source units, which are off with their gates at the rail. At tt and 125 C (cp_dc, schematic) this path leaked 0.82 nA, close to the 1 nA budget. This is the state of a pump tri-stated after the reference is lost, when dn stays high.

The gates of the two output cascodes are now switched with cp_en, like the unit gates, so the path has two off devices in series. The leakage at 125 C is now 0.12 to 0.16 nA at every corner.
