.subckt out_buffer in out pd vdd vss
bout out vss v = 1.8 * off(v(pd)) * 0.5 * (1 + tanh(15 * (v(in) - 0.9)))
.func off(x) = 0.5 * (1 - tanh(15 * (x - 0.9)))
.ends out_buffer
