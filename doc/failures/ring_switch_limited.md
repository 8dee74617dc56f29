# Ring frequency set by its switches rather than its starve current

The first ring had pfet_01v8 switches of W 4 um and lvt nfet switches of W 2 um, with the same starve units as now. In a ring-alone run at tt with bench diodes, band 0 ran at 1.39, 1.77 and 1.96 GHz for 30, 50 and 70 uA per diode, so the frequency followed only the 0.45 power of the current. The kv of band 0 would then have been near half of the slow bands, and no V-to-I gain could hold every band within 20 %. The pfet_01v8 threshold is near 0.9 V, so the pull-up switch turned on late in the slow input edge and limited the current for a large part of each transition.

The pull-up switch was changed to pfet_01v8_lvt W 16 um L 0.35 um and the nfet switch to W 8 um, and the starve pfets to lvt. The exponent at band 0 rose to about 0.7 and at band 15 to about 0.85 at tt. The remaining spread is listed in the ring note as an open miss of the kv row.
