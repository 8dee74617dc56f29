bias output current noise of iref_v2i into a pfet diode
.include "@HEADER@"
.include "@NETLIST@"

vsupply vdd 0 dc {vdd} ac 0
vload vl 0 {vdd}
vpd pd 0 0
xbias pd cp v2i track range vdd 0 bias

* RECEIVER DIODES
vmeter_v2i v2i v2id 0
xload_cp cp cp vl vl sky130_fd_pr__pfet_01v8_lvt L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0 mult=1 m=1
xload_v2i v2id v2id vl vl sky130_fd_pr__pfet_01v8_lvt L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0 mult=1 m=1
xload_track track track vl vl sky130_fd_pr__pfet_01v8_lvt L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xload_range range range vl vl sky130_fd_pr__pfet_01v8_lvt L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1

* Port current to a voltage, 1 V per A, so onoise reads in A/sqrt(Hz)
hsense sense 0 vmeter_v2i 1
rsense sense 0 1g

.control
noise v(sense) vsupply dec 20 100 100meg
setplot noise1

* DENSITY AT 10 KHZ, 100 KHZ AND 1 MHZ
* Twenty points a decade from 100 Hz land exactly on these frequencies.
let at_10khz = onoise_spectrum[40] * 1e12
let at_100khz = onoise_spectrum[60] * 1e12
let at_1mhz = onoise_spectrum[80] * 1e12
let misplaced = abs(frequency[40] / 1e4 - 1) + abs(frequency[60] / 1e5 - 1) + abs(frequency[80] / 1e6 - 1)
if misplaced > 1e-6
  echo "noise sweep does not hit the report frequencies"
  quit 1
end
echo "noise_v2i_10khz_pa = $&at_10khz"
echo "noise_v2i_100khz_pa = $&at_100khz"
echo "noise_v2i_1mhz_pa = $&at_1mhz"

.endc
.end
