* N is a deck parameter here, since d_fdiv takes its ratio at parse time
.subckt divider in n0 n1 n2 n3 rst_n fdiv vdd vss
aadc [in] [din] bridge_in
adiv din dout counter
adac [dout] [fdiv] bridge_out
.model bridge_in adc_bridge(in_low=0.7 in_high=1.0 rise_delay=1e-12 fall_delay=1e-12)
.model bridge_out dac_bridge(out_low=0 out_high={vdd} t_rise=50e-12 t_fall=50e-12)
.model counter d_fdiv(div_factor={ndiv} high_cycles=2 i_count=0 rise_delay=50e-12 fall_delay=50e-12)
.ends divider
