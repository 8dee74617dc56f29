loop filter values by small-signal admittance
.include "@HEADER@"
.include "@NETLIST@"

* DRIVE ONE NODE, HOLD THE OTHER
xfilter vctrl vc1 0 loop_filter
vctrl vctrl 0 dc {vdd/2} ac 0
vc1 vc1 0 dc {vdd/2} ac 1

.control
ac lin 1 100k 100k
let filter_r_ohm = -1/real(-i(vctrl))
let filter_c1_f = real(imag(-i(vc1))/(2*pi*frequency))
print filter_r_ohm filter_c1_f

alter vctrl ac = 1
alter vc1 ac = 0
ac lin 1 100k 100k
let filter_c2_f = real(imag(-i(vctrl))/(2*pi*frequency))
print filter_c2_f
.endc
.end
