.subckt divider in n0 n1 n2 n3 rst_n fdiv vdd vss
xcell0 in mod0 n0 out0 fdiv rst_n vdd vss div23
xcell1 out0 mod1 n1 out1 mod0 rst_n vdd vss div23
xcell2 out1 mod2 n2 out2 mod1 rst_n vdd vss div23
* mod_in tied high, so the last cell divides by 2 + n3 on every cycle and N = 16 + n
xcell3 out2 vdd n3 out3 mod2 rst_n vdd vss div23
.ends divider
