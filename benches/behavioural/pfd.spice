.subckt pfd ref fdiv en up up_b dn dn_b phase_ok vdd vss
aadc [ref fdiv en] [dref dfdiv den] bridge_in
ahigh one logic_high
aup one dref zero reset up_d up_bd flop
adn one dfdiv zero reset dn_d dn_bd flop
aboth [up_d dn_d] both gate_and
anot den off gate_not
areset [both off] reset gate_or
aeither [up_d dn_d] either gate_nor
alate dref ref_late line_1ns
aok either ref_late zero zero ok ok_b flop
adac [up_d up_bd dn_d dn_bd ok] [up up_b dn dn_b phase_ok] bridge_out
azero zero logic_low
.model bridge_in adc_bridge(in_low=0.7 in_high=1.0 rise_delay=1e-12 fall_delay=1e-12)
.model bridge_out dac_bridge(out_low=0 out_high={vdd} t_rise=30e-12 t_fall=30e-12)
.model flop d_dff(clk_delay=20e-12 set_delay=20e-12 reset_delay=20e-12 rise_delay=10e-12 fall_delay=10e-12)
.model gate_and d_and(rise_delay=230e-12 fall_delay=10e-12)
.model gate_or d_or(rise_delay=10e-12 fall_delay=10e-12)
.model gate_nor d_nor(rise_delay=10e-12 fall_delay=10e-12)
.model gate_not d_inverter(rise_delay=10e-12 fall_delay=10e-12)
.model line_1ns d_buffer(rise_delay=1e-9 fall_delay=1e-9)
.model logic_high d_pullup
.model logic_low d_pulldown
.ends pfd
