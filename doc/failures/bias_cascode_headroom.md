# bias: output compliance lost at ff

The first bias cell fed its cascode-bias diode from the beta multiplier. At ff (1.89 V, -40 C) bias_compliance gave a 1.15 % spread of output current over 0.5 to 1.59 V, against 1 %. The beta current is lowest when cold, so vcas fell while the overdrive of the mirror units did not, and the unit drains sat at 0.18 V, in triode. The current then followed the port voltage through the cascode.

We now feed the diode (W 0.5, L 8) from vdd through six res_high_po units. Its current scales as vdd/R like the outputs, so the unit drains stay at 0.30 to 0.45 V over the corners and crossings. Compliance is now 0.07 to 0.45 %.
