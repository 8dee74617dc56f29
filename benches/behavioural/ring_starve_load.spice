* the ring's starve devices of each type and line, drains held inside their swing
* current carries the mean of the pfet and nfet currents, in mA
.subckt ring_starve_load istarve_p istarve_n istatic_p istatic_n current vdd vss
xpf sp istarve_p vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=3.5 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0.0829 nrs=0.0829 sa=0 sb=0 sd=0 mult=33 m=33
xps sp istatic_p vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=3.5 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0.0829 nrs=0.0829 sa=0 sb=0 sd=0 mult=30 m=30
xnf sn istarve_n vss vss sky130_fd_pr__nfet_01v8 L=0.7 W=1.25 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 nrd=0.232 nrs=0.232 sa=0 sb=0 sd=0 mult=33 m=33
xns sn istatic_n vss vss sky130_fd_pr__nfet_01v8 L=0.7 W=1.25 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 nrd=0.232 nrs=0.232 sa=0 sb=0 sd=0 mult=30 m=30
vsp sp vss {0.75*vdd}
vsn sn vss {0.25*vdd}
bcurrent current vss v = 500 * (i(vsp) - i(vsn))
.ends ring_starve_load
