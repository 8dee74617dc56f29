.subckt loop_filter vctrl vc1 vss
r1 vctrl vc1 17k
c1 vc1 vss 38p
c2 vctrl vss 1.9p
.ends loop_filter
