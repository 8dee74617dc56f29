# control_ref: preset lands 1.2 mV below mid-rail

The first mid-rail divider switched its two 0.8 kOhm halves with a pfet_01v8 of W 480 at vdd and an nfet_01v8 of W 160 at vss. control_ref_preset at tt left vctrl and vc1 at -1.21 mV from vdd/2, and the error reached -2.2 mV at ff, -40 C. At 1.1 mA the pfet dropped 8.6 mV and the nfet 6.2 mV, and half of that difference appears at the mid node. The nfet drop also rises by 40 % from -40 to 125 C while the pfet drop stays flat, so no single ratio of widths can cancel it.

We made both drops small instead of equal: the rail switches now drop about 3 mV each at 1.4 mA (three hvt pfets of W 714, L 0.18, and an nfet of W 400), with the widths chosen to match near 40 C. The static error is now -0.39 to +0.58 mV over the corners and crossings.
