* control_ref switch leakage into vctrl and vc1 with preset released
.include "@HEADER@"
.include "@NETLIST@"

Vdd vdd 0 {vdd}

* PRESET HELD LOW THROUGH A GATE
Vpre pre_in 0 {vdd}
Xdp preset pre_in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1
Xdn preset pre_in 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 mult=1

* ONE COPY AT EACH WINDOW THRESHOLD AND MID-RAIL
.param f1=0.3333333 f2=0.45 f3=0.5 f4=0.55 f5=0.6666667
Vv1 v1 0 {f1*vdd}
Vc1 c1 0 {f1*vdd}
Vv2 v2 0 {f2*vdd}
Vc2 c2 0 {f2*vdd}
Vv3 v3 0 {f3*vdd}
Vc3 c3 0 {f3*vdd}
Vv4 v4 0 {f4*vdd}
Vc4 c4 0 {f4*vdd}
Vv5 v5 0 {f5*vdd}
Vc5 c5 0 {f5*vdd}
X1 preset v1 c1 a1 b1 d1 e1 vdd 0 control_ref
X2 preset v2 c2 a2 b2 d2 e2 vdd 0 control_ref
X3 preset v3 c3 a3 b3 d3 e3 vdd 0 control_ref
X4 preset v4 c4 a4 b4 d4 e4 vdd 0 control_ref
X5 preset v5 c5 a5 b5 d5 e5 vdd 0 control_ref

.control
op
let vctrl_leak = vector(5)
let vc1_leak = vector(5)
let vctrl_leak[0] = i(vv1)
let vctrl_leak[1] = i(vv2)
let vctrl_leak[2] = i(vv3)
let vctrl_leak[3] = i(vv4)
let vctrl_leak[4] = i(vv5)
let vc1_leak[0] = i(vc1)
let vc1_leak[1] = i(vc2)
let vc1_leak[2] = i(vc3)
let vc1_leak[3] = i(vc4)
let vc1_leak[4] = i(vc5)
print vctrl_leak vc1_leak
let leak_vctrl_na = vecmax(abs(vctrl_leak))*1e9
let leak_vc1_na = vecmax(abs(vc1_leak))*1e9
let supply_ua = -i(vdd)*1e6/5
echo "leak_vctrl_na = $&leak_vctrl_na"
echo "leak_vc1_na = $&leak_vc1_na"
echo "supply_ua = $&supply_ua"
.endc
.end
