filter_noise: loop filter noise at vctrl with the pump off, loaded by the blocks on vctrl
.include "@HEADER@"
.include "@NETLIST@"

vdummy dummy 0 dc 0 ac 0
rdummy dummy 0 1k noisy=0
xfilter vctrl vc1 0 loop_filter
cload vctrl 0 @CLOAD@
* The pump holds no DC level, so a noiseless leak sets the operating point.
rdc vctrl vmid 1e12 noisy=0
vmid vmid 0 {vdd/2}

.control
set filetype=ascii
noise v(vctrl) vdummy dec 10 1k 100meg 1
setplot noise1
write filter_noise.raw
.endc
.end
