# bias: 34 uA drawn in power-down

With pd = 1 the operating point of bias_dc showed 75 uW from the bias supply at tt, 34 uA of it in the vg clamp. The clamp held vg near 0.2 V, and the amplifier's load diode fed it through both input devices (x at vdd on one gate, ref at 2 vdd/3 on the other) with the tail switched off. A pfet clamp on the load node only moved the source of that current.

We put a pfet switch (MA5, W 4, L 0.5) in series with the supply of both load devices, gated by pd. It drops 3 mV in operation and opens the path in power-down, which now draws 7.4 uA at tt for the divider and the cascode feed.
