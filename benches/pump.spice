detector, pump and filter in lock, static phase offset
.param tref=31.25n tdref=2n
.param kdelay=1.2u lag0=0
* reset reloads the deck and drops an alter, so the lock point is a parameter
.param lock=0.5

* BENCH DRIVER
.subckt bench_inv a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends

* SUPPLIES
vdd vdd 0 {vdd}
vdd_core vdd_core 0 {vdd}
vbias_pd bias_pd 0 0
vpfd_en pfd_en 0 {vdd}
vcp_en cp_en 0 {vdd}
vicp0 icp0 0 {vdd}
vicp1 icp1 0 0

* BIAS, UNUSED OUTPUTS INTO DIODE LOADS
xbias bias_pd iref_cp iref_v2i iref_track iref_range vdd 0 bias
xload_v2i iref_v2i iref_v2i vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1
xload_track iref_track iref_track vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1
xload_range iref_range iref_range vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1

* REFERENCE
vref ref_src 0 pulse(0 {vdd} {tdref} 50p 50p {tref/2-50p} {tref})
xref1 ref_src ref_n vdd 0 bench_inv
xref2 ref_n ref vdd 0 bench_inv

* OSCILLATOR AND DIVIDER STAND-IN
* Test equipment only: the divided edge is the reference delayed by lag0 - kdelay*(vc1 - lock*vdd).
* vc1 is used rather than vctrl, so the resistor step during a pump pulse does not move the edge
* it is acting on, as a real oscillator's phase would not jump. The edge is a tanh of a sine,
* about 50 ps wide and smooth, so the time step control resolves it.
bfdiv fdiv_src 0 v = {vdd/2} * (1 + tanh(200 * sin(2*pi*(time - tdref - lag0 + kdelay*(v(vc1) - lock*vdd))/tref)))
xfdiv1 fdiv_src fdiv_n vdd 0 bench_inv
xfdiv2 fdiv_n fdiv vdd 0 bench_inv

* DEVICES UNDER TEST
xpfd ref fdiv pfd_en up up_b dn dn_b phase_ok vdd_core 0 pfd
xpump up up_b dn dn_b icp0 icp1 cp_en iref_cp vctrl vdd_core 0 charge_pump
* route from the detector, 4 fF on each drive as the top level carries it
croute_up up 0 4f
croute_up_b up_b 0 4f
croute_dn dn 0 4f
croute_dn_b dn_b 0 4f
xfilter vctrl vc1 0 loop_filter
.ic v(vctrl)={lock*vdd} v(vc1)={lock*vdd}

* STEP PILOT
* Test equipment only. Its corners, 300 and 100 ps before each reference edge, restart the time step
* ahead of an fdiv edge that leads the reference, which is no breakpoint. Without them a mismatch
* sample with fdiv 35 to 45 ps ahead read cycles up to 12 ps apart at ss.
vpilot pilot 0 pulse(0 {vdd} {tdref-0.3n} 0.2n 0.2n 0.5n {tref})
rpilot pilot 0 10k

* minbreak merges the pulse source's own near-coincident breakpoints. With reltol 1e-4 the time step
* follows the pulses, so 500 ps steps are allowed between them. At vdd/2 the offset reads within
* 0.5 ps of a run held to 10 ps steps, at tt and at ss.
.option method=trap minbreak=1e-15 reltol=1e-4
.option klu

* LOCK AT VDD/3, VDD/2 AND 2VDD/3
* The fdiv edge starts on the reference edge, so from cycle 12 on the cycles read within half a
* picosecond of one another at tt, and the offset is the mean of cycles 12 to 19.
.control
let offset = vector(3)
let spread = vector(3)
let middle = vector(2)
let k = 0
foreach fraction 0.333333 0.5 0.666667
  alterparam lock = $fraction
  reset
  tran 500p 627n 0 500p
  let half = v(vdd)[0]/2
  let total = 0
  let first = 0
  let last = 0
  let cycle = 12
  while cycle < 20
    meas tran skew trig v(ref) val=$&half rise=$&cycle targ v(fdiv) val=$&half rise=$&cycle
    let total = total + skew
    if cycle = 12
      let first = skew
    end
    let last = skew
    let cycle = cycle + 1
  end
  let offset[k] = 1e12*total/8
  let spread[k] = 1e12*(last - first)
  if k = 1
    meas tran vctrl_lock avg v(vctrl) from=345.75n to=595.75n
    meas tran core_current avg i(vdd_core) from=345.75n to=595.75n
    let middle[0] = vctrl_lock
    let middle[1] = -1e6*core_current*v(vdd)[0]
  end
  let k = k + 1
end

* the worst of the three, with its sign
let worst = offset[0]
if abs(offset[1]) > abs(worst)
  let worst = offset[1]
end
if abs(offset[2]) > abs(worst)
  let worst = offset[2]
end
let spread_max = vecmax(abs(spread))
let low = offset[0]
let mid = offset[1]
let high = offset[2]
let vlock = middle[0]
let power = middle[1]
echo phase_offset_lo_ps = $&low
echo phase_offset_mid_ps = $&mid
echo phase_offset_hi_ps = $&high
echo phase_offset_ps = $&worst
echo skew_spread_ps = $&spread_max
echo vctrl_lock = $&vlock
echo power_uw = $&power
.endc
.end

