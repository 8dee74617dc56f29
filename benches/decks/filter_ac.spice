loop filter values
.include "@HEADER@"
.include "@NETLIST@"
* C1 + C2 from the admittance at 10 kHz; R and C2 at 100 MHz, where C1 is a short beside R
xfilter vctrl vc1 0 loop_filter
vtop vctrl 0 dc 0 ac 1
.control
ac lin 1 10k 10k
let ctotal = imag(-i(vtop)) / (2 * pi * 1e4)
echo "filter_ctotal_f = $&ctotal"
ac lin 1 100meg 100meg
let resistor = 1 / real(-i(vtop))
let c2 = imag(-i(vtop)) / (2 * pi * 1e8)
echo "filter_r_ohm = $&resistor"
echo "filter_c2_f = $&c2"
.endc
.end
