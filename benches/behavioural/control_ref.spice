.subckt control_ref preset_mid vctrl vc1 v_range_lo v_track_lo v_track_hi v_range_hi vdd vss
blo v_range_lo vss v = v(vdd) / 3
btlo v_track_lo vss v = 0.45 * v(vdd)
bthi v_track_hi vss v = 0.55 * v(vdd)
bhi v_range_hi vss v = 2 * v(vdd) / 3
bvctrl vctrl vss i = on(v(preset_mid)) * (v(vctrl) - v(vdd) / 2) / 500
bvc1 vc1 vss i = on(v(preset_mid)) * (v(vc1) - v(vdd) / 2) / 500
.func on(x) = 0.5 * (1 + tanh(15 * (x - 0.9)))
.ends control_ref
