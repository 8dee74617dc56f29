* control_ref preset: settling from both rails, final offset, release step
.include "@HEADER@"
.include "@NETLIST@"

.option method=trap
.option klu
Vdd vdd 0 {vdd}

* PRESET DRIVER
Vpre pre_in 0 pulse(0 {vdd} 20n 0.5n 0.5n 600n 10u)
Xd1p pre_x pre_in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1
Xd1n pre_x pre_in 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 mult=1
Xd2p preset pre_x vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1
Xd2n preset pre_x 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 mult=1

* FILTER FROM 0 V
Xref_lo preset vctrl_lo vc1_lo rl_lo tl_lo th_lo rh_lo vdd 0 control_ref
Xlf_lo vctrl_lo vc1_lo 0 loop_filter

* FILTER FROM VDD
Xref_hi preset vctrl_hi vc1_hi rl_hi tl_hi th_hi rh_hi vdd 0 control_ref
Xlf_hi vctrl_hi vc1_hi 0 loop_filter

.ic v(vctrl_lo)=0 v(vc1_lo)=0 v(vctrl_hi)={vdd} v(vc1_hi)={vdd}

* ERROR AGAINST IDEAL MID-RAIL
* counted only while preset is held, so the release step is kept out
Berr_lo err_lo 0 v='time < 600n ? max(abs(v(vctrl_lo)-v(vdd)/2), abs(v(vc1_lo)-v(vdd)/2)) : 0'
Berr_hi err_hi 0 v='time < 600n ? max(abs(v(vctrl_hi)-v(vdd)/2), abs(v(vc1_hi)-v(vdd)/2)) : 0'

.control
tran 0.05n 1.6u
meas tran t_on when v(preset)='vdd/2' rise=1
meas tran t_off when v(preset)='vdd/2' fall=1
meas tran t_lo when v(err_lo)=1m fall=last
meas tran t_hi when v(err_hi)=1m fall=last
meas tran err_vctrl_lo find v(vctrl_lo) at=610n
meas tran err_vc1_lo find v(vc1_lo) at=610n
meas tran err_vctrl_hi find v(vctrl_hi) at=610n
meas tran err_vc1_hi find v(vc1_hi) at=610n
meas tran vsupply find v(vdd) at=610n
meas tran vrel_peak max v(vctrl_lo) from=620n to=1.6u
meas tran vrel_min min v(vctrl_lo) from=620n to=1.6u
meas tran vrel_end find v(vctrl_lo) at=1.6u
meas tran ipreset avg i(vdd) from=400n to=600n
let half = vsupply/2
let preset_settle_lo_ns = (t_lo - t_on)*1e9
let preset_settle_hi_ns = (t_hi - t_on)*1e9
let preset_error_vctrl_lo_mv = (err_vctrl_lo - half)*1e3
let preset_error_vc1_lo_mv = (err_vc1_lo - half)*1e3
let preset_error_vctrl_hi_mv = (err_vctrl_hi - half)*1e3
let preset_error_vc1_hi_mv = (err_vc1_hi - half)*1e3
let release_peak_mv = (vrel_peak - err_vctrl_lo)*1e3
let release_dip_mv = (vrel_min - err_vctrl_lo)*1e3
let release_final_mv = (vrel_end - err_vctrl_lo)*1e3
let preset_supply_ma = -ipreset*1e3/2
echo "preset_settle_lo_ns = $&preset_settle_lo_ns"
echo "preset_settle_hi_ns = $&preset_settle_hi_ns"
echo "preset_error_vctrl_lo_mv = $&preset_error_vctrl_lo_mv"
echo "preset_error_vc1_lo_mv = $&preset_error_vc1_lo_mv"
echo "preset_error_vctrl_hi_mv = $&preset_error_vctrl_hi_mv"
echo "preset_error_vc1_hi_mv = $&preset_error_vc1_hi_mv"
echo "release_peak_mv = $&release_peak_mv"
echo "release_dip_mv = $&release_dip_mv"
echo "release_final_mv = $&release_final_mv"
echo "preset_supply_ma = $&preset_supply_ma"
.endc
.end
