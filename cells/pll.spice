
.subckt assure_lock_pll ref clk_out fdiv vctrl
+ band0 band1 band2 band3 trim0 trim1 trim2 trim3 trim4 trim5 trim6
+ n0 n1 n2 n3 icp0 icp1 pd bias_pd settle cp_en pfd_en preset_mid div_rst_n
+ phase_ok track_lo track_hi range_lo range_hi vdd vss

* BIAS
xbias bias_pd iref_cp iref_v2i iref_track iref_range vdd vss bias

* DETECTOR, PUMP AND FILTER
xpfd ref fdiv pfd_en up up_b dn dn_b phase_ok vdd vss pfd
xpump up up_b dn dn_b icp0 icp1 cp_en iref_cp vctrl vdd vss charge_pump
* Route from the detector, placed beside the pump's drive-port edge: 50 um of minimum-width
* metal2 at 17.5 aF/um2 and 37.76 aF/um a side comes to 3.9 fF on each drive.
croute_up up vss 4f
croute_up_b up_b vss 4f
croute_dn dn vss 4f
croute_dn_b dn_b vss 4f
xfilter vctrl vc1 vss loop_filter
xpreset preset_mid vctrl vc1 v_range_lo v_track_lo v_track_hi v_range_hi vdd vss control_ref

* OSCILLATOR
xv2i vctrl trim0 trim1 trim2 trim3 trim4 trim5 trim6 pd settle iref_v2i istarve_p istarve_n istatic_p istatic_n vdd vss v2i
xring band0 band1 band2 band3 istarve_p istarve_n istatic_p istatic_n pd p1 p2 p3 vdd vss ring

* DIVIDER AND OUTPUT
xdivider p1 n0 n1 n2 n3 div_rst_n fdiv vdd vss divider
xbuffer p2 clk_out pd vdd vss out_buffer
* p3 sees the same input load as p2 and never switches it
xdummy p3 dummy_out vdd vdd vss out_buffer

* WINDOW COMPARATORS
xtrack vctrl v_track_lo v_track_hi iref_track pd track_lo track_hi vdd vss window_comparator
xrange vctrl v_range_lo v_range_hi iref_range pd range_lo range_hi vdd vss window_comparator
.ends assure_lock_pll
