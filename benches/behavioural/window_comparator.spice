.subckt window_comparator vctrl th_lo th_hi ibias pd out_lo out_hi vdd vss
rload vdd ibias 200k
blo out_lo vss v = 1.8 * off(v(pd)) * 0.5 * (1 + tanh(1000 * (v(th_lo) - v(vctrl))))
bhi out_hi vss v = 1.8 * off(v(pd)) * 0.5 * (1 + tanh(1000 * (v(vctrl) - v(th_hi))))
.func off(x) = 0.5 * (1 - tanh(15 * (x - 0.9)))
.ends window_comparator
