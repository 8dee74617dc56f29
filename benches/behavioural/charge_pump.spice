.subckt charge_pump up up_b dn dn_b icp0 icp1 cp_en iref out vdd vss
rload vdd iref 40k
bpump vdd out i = on(v(cp_en)) * 10e-6 * (1 + on(v(icp0)) + 2 * on(v(icp1))) * (on(v(up)) - on(v(dn)))
.func on(x) = 0.5 * (1 + tanh(15 * (x - 0.9)))
.ends charge_pump
