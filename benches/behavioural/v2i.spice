* istarve_n carries vctrl and istarve_p the trim as a share of frequency, for the behavioural ring alone
.subckt v2i vctrl trim0 trim1 trim2 trim3 trim4 trim5 trim6 pd settle iref istarve_p istarve_n istatic_p istatic_n vdd vss
rload vdd iref 40k
bcontrol istarve_n vss v = v(vctrl)
btrim istarve_p vss v = 0.004 * (b(v(trim0)) + 2*b(v(trim1)) + 4*b(v(trim2)) + 8*b(v(trim3)) + 16*b(v(trim4)) + 32*b(v(trim5)) + 64*b(v(trim6)) - 64)
.func b(x) = 0.5 * (1 + tanh(15 * (x - 0.9)))
.ends v2i
