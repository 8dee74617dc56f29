# V-to-I mirrors out of headroom at ss and -40 C

The first V-to-I used pfet_01v8 for the iref diode and the output diode, and nfet drain switches to connect the offset and trim units. At ss, -40 C and 1.71 V the pfet diodes needed 1.18 V of source-gate voltage, so the output diode left the input drain at 0.46 V with the control at mid-rail and the input device went into triode. The drain switches had to pass 0.88 V with 1.71 V on their gates and a raised threshold from body effect, so the offset delivered 13.9 uA instead of about 21 uA. At tt the same input drain limited the control current from vctrl = 1.1 V, inside the range window.

The iref diode, its copy and the output pfet diode became pfet_01v8_lvt, as did the ring's starve pfets that copy it. The trim switches moved to the sources of the nfet units, where their gates see the full supply, and the offset and the filtered diode got the same source switch held on. In testbench v2i_dc at ss and -40 C the input now reaches gm Rd = 4.5 at vdd/3, and the output current keeps rising to the clamp above the window, with the same clamp ratio as at tt.
