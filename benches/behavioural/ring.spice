* the control node carries the frequency in GHz; kv and the band law are the plan's
.subckt ring band0 band1 band2 band3 istarve_p istarve_n istatic_p istatic_n pd p1 p2 p3 vdd vss
.param fmid0 = 1.45 kv = 0.5
bfreq control vss v = fmid0 / (1 + 0.18 * (b(v(band0)) + 2*b(v(band1)) + 4*b(v(band2)) + 8*b(v(band3))))
+ * (1 + kv * (v(istarve_n) - 0.9)) * (1 + v(istarve_p))
aosc control clock oscillator
adac [clock] [p1] bridge_out
bp2 p2 vss v = v(p1)
bp3 p3 vss v = v(p1)
.model oscillator d_osc(cntl_array=[0.01 10] freq_array=[1e7 10e9] duty_cycle=0.5 init_phase=0 rise_delay=1e-12 fall_delay=1e-12)
.model bridge_out dac_bridge(out_low=0 out_high=1.8 t_rise=30e-12 t_fall=30e-12)
.func b(x) = 0.5 * (1 + tanh(15 * (x - 0.9)))
.ends ring
