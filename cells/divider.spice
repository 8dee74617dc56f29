* N = 16 + n, n = n3 n2 n1 n0
.subckt divider in n0 n1 n2 n3 rst_n fdiv vdd vss
xcell0 in mod0 n0 out0 fdiv rst_n vdd vss div23
xcell1 out0 mod1 n1 out1 mod0 rst_n vdd vss div23
xcell2 out1 mod2 n2 out2 mod1 rst_n vdd vss div23
* the last cell swallows on every one of its own cycles
xcell3 out2 vdd n3 out3 mod2 rst_n vdd vss div23
.ends divider
