* the ring's 84 starve devices of each type, drains held inside their swing
* current carries the mean of the pfet and nfet currents, in mA
.subckt ring_starve_load istarve_p istarve_n current vdd vss
xp sp istarve_p vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=3.5 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0.0829 nrs=0.0829 sa=0 sb=0 sd=0 mult=84 m=84
xn sn istarve_n vss vss sky130_fd_pr__nfet_01v8 L=0.3 W=1.25 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 nrd=0.232 nrs=0.232 sa=0 sb=0 sd=0 mult=84 m=84
vsp sp vss {0.75*vdd}
vsn sn vss {0.25*vdd}
bcurrent current vss v = 500 * (i(vsp) - i(vsn))
.ends ring_starve_load
