.subckt bias pd iref_cp iref_v2i iref_track iref_range vdd vss
bcp iref_cp vss i = 20e-6 * off(v(pd))
bv2i iref_v2i vss i = 20e-6 * off(v(pd))
btrack iref_track vss i = 5e-6 * off(v(pd))
brange iref_range vss i = 5e-6 * off(v(pd))
.func off(x) = 0.5 * (1 - tanh(15 * (x - 0.9)))
.ends bias
