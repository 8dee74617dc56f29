# Steering pump loses charge where its gate drives cross

The first current-steering pump used pfet_01v8 and nfet_01v8 steering pairs at L = 0.15 um, driven by the detector's symmetric output inverters. In the charge balance testbench (cp_offset, tt, schematic) the implied lock offset was +34 ps at vdd/2 and +130 ps at 2vdd/3. A regular pfet at this length needs 0.84 V of gate drive for 20 uA, so when up and up_b cross at mid-rail both switches of the pair are nearly off. up_k rose and dn_k dipped by about 0.2 V for some 40 ps, and the charge that restored them was drawn from out at one edge and from dump at the other. The size of the dip followed vctrl, which made the offset grow towards the top of the window.

We moved the p pair to pfet_01v8_lvt (L = 0.35 um) and skewed the detector's last inverters so that both switches of a pair are on while they cross: the up and up_b drivers pull down hard and pull up weakly, the dn and dn_b drivers the reverse. The implied offset is now within 4 ps at vdd/2 and within 14 ps over vdd/3 to 2vdd/3 at tt, ss and ff.
