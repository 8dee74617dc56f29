bias start-up from 0 V, power-down and restart
.include "@HEADER@"
.include "@NETLIST@"
.option method=trap
.option klu

* SUPPLY RAMP AND POWER-DOWN
vsupply vdd 0 pwl(0 0 @RAMP@ {vdd})
vload vl 0 pwl(0 0 @RAMP@ {vdd})
vpdn pdn_in 0 pwl(0 0 @RAMP@ {vdd} 2u {vdd} 2.02u 0 5.5u 0 5.52u {vdd})
xdrvp pd pdn_in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xdrvn pd pdn_in 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 mult=1 m=1
xbias pd cp v2i track range vdd 0 bias

* RECEIVER DIODES
vmeter_cp cp cpd 0
vmeter_v2i v2i v2id 0
vmeter_track track trackd 0
vmeter_range range ranged 0
xload_cp cpd cpd vl vl sky130_fd_pr__pfet_01v8_lvt L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0 mult=1 m=1
xload_v2i v2id v2id vl vl sky130_fd_pr__pfet_01v8_lvt L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0 mult=1 m=1
xload_track trackd trackd vl vl sky130_fd_pr__pfet_01v8_lvt L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xload_range ranged ranged vl vl sky130_fd_pr__pfet_01v8_lvt L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1

.control
tran 1n 8u 0 1n
let worst_start = 0
let worst_restart = 0
foreach name cp v2i track range
  let current = -i(vmeter_$name)
  meas tran settled avg current from=1.8u to=1.95u
  meas tran restarted avg current from=7.8u to=7.95u
  meas tran off avg current from=5.3u to=5.45u
  let error = abs(current / settled - 1)
  let error_restart = abs(current / restarted - 1)
  let start = 1
  let restart = 1
  meas tran start when error=0.01 cross=last from=0 to=1.95u
  meas tran restart when error_restart=0.01 cross=last from=5.5u to=7.95u
  let start_us = start * 1e6
  let restart_us = (restart - 5.5u) * 1e6
  let settled_ua = settled * 1e6
  let off_na = off * 1e9
  echo "startup_{$name}_us = $&start_us"
  echo "restart_{$name}_us = $&restart_us"
  echo "iref_{$name}_ua = $&settled_ua"
  echo "off_{$name}_na = $&off_na"
end
meas tran supply_pd avg i(vsupply) from=5.3u to=5.45u
meas tran supply_level avg v(vdd) from=5.3u to=5.45u
let power_pd_uw = -supply_pd * supply_level * 1e6
echo "power_pd_uw = $&power_pd_uw"
.endc
.end
