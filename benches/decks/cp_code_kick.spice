pump code switch from 11 to 00, 01 and 10 on idle inputs, charge into out held at vdd/3, vdd/2 and 2vdd/3
.include "@HEADER@"
.include "@NETLIST@"
* The pump is enabled at ten and its code switched at tsw, long after the enable kick has settled. Each
* window runs from 2 ns before the switch to tail after it, and a copy that keeps code 11 gives the charge of
* the same window with no switch.
.param ten=2n tsw=60n tail=400n
.csparam tswitch={tsw}
.csparam tail={tail}

* BENCH DRIVER
.subckt bench_inv a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends

* BIAS, IDLE DETECTOR AND PUMP, WITH out HELD
* ref and fdiv stay low, so the detector never fires and the pump sits in its dump state.
.subckt switched enable_src icp0_src icp1_src out vdd
xcp1 enable_src cp_en_n vdd 0 bench_inv
xcp2 cp_en_n cp_en vdd 0 bench_inv
xen1 enable_src en_n vdd 0 bench_inv
xen2 en_n en vdd 0 bench_inv
xc01 icp0_src icp0_n vdd 0 bench_inv
xc02 icp0_n icp0 vdd 0 bench_inv
xc11 icp1_src icp1_n vdd 0 bench_inv
xc12 icp1_n icp1 vdd 0 bench_inv
vbias_pd bias_pd 0 0
xbias bias_pd iref iref_v2i iref_track iref_range vdd 0 bias
xload_v2i iref_v2i iref_v2i vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1
xload_track iref_track iref_track vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1
xload_range iref_range iref_range vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1
vidle idle 0 0
xr1 idle ref_n vdd 0 bench_inv
xr2 ref_n ref vdd 0 bench_inv
xf1 idle fdiv_n vdd 0 bench_inv
xf2 fdiv_n fdiv vdd 0 bench_inv
xpfd ref fdiv en up up_b dn dn_b phase_ok vdd 0 pfd
* route from the detector, 4 fF on each drive as in the transfer testbench
croute_up up 0 4f
croute_up_b up_b 0 4f
croute_dn dn 0 4f
croute_dn_b dn_b 0 4f
xpump up up_b dn dn_b icp0 icp1 cp_en iref out vdd 0 charge_pump
.ends

* SUPPLY, ENABLE AND CODE BITS
vdd vdd 0 {vdd}
venable enable_src 0 pwl(0 0 {ten} 0 {ten+100p} {vdd})
vhigh high 0 {vdd}
vfall fall 0 pwl(0 {vdd} {tsw} {vdd} {tsw+100p} 0)

* FOUR COPIES AT EACH CONTROL VOLTAGE
* code 11 throughout, then 11 to 00, 01 and 10 at tsw (icp0 is the low bit)
vlo lo 0 {vdd/3}
vmid mid 0 {vdd/2}
vhi hi 0 {2*vdd/3}
vlo_hold lo_hold lo 0
vlo_to0 lo_to0 lo 0
vlo_to1 lo_to1 lo 0
vlo_to2 lo_to2 lo 0
vmid_hold mid_hold mid 0
vmid_to0 mid_to0 mid 0
vmid_to1 mid_to1 mid 0
vmid_to2 mid_to2 mid 0
vhi_hold hi_hold hi 0
vhi_to0 hi_to0 hi 0
vhi_to1 hi_to1 hi 0
vhi_to2 hi_to2 hi 0
xlo_hold enable_src high high lo_hold vdd switched
xlo_to0 enable_src fall fall lo_to0 vdd switched
xlo_to1 enable_src high fall lo_to1 vdd switched
xlo_to2 enable_src fall high lo_to2 vdd switched
xmid_hold enable_src high high mid_hold vdd switched
xmid_to0 enable_src fall fall mid_to0 vdd switched
xmid_to1 enable_src high fall mid_to1 vdd switched
xmid_to2 enable_src fall high mid_to2 vdd switched
xhi_hold enable_src high high hi_hold vdd switched
xhi_to0 enable_src fall fall hi_to0 vdd switched
xhi_to1 enable_src high fall hi_to1 vdd switched
xhi_to2 enable_src fall high hi_to2 vdd switched

.option method=trap minbreak=1e-15 reltol=1e-4
.option klu
.tran 10p {tsw+tail} 0 200p

* CHARGE INTO EACH HELD out OVER THE WINDOW
* Positive charge raises vctrl. The held copy's charge is taken off by the bench.
.control
run
let from = tswitch - 2e-9
let to = tswitch + tail
let settled = to - 5e-9
foreach side lo mid hi
  foreach copy hold to0 to1 to2
    meas tran q integ i(v{$side}_{$copy}) from=$&from to=$&to
    let q_fc = 1e15 * q
    echo "code_kick_{$side}_{$copy}_fc = $&q_fc"
  end
end

* THE CODES REACHED AND THE DETECTOR QUIET
foreach copy hold to0 to1 to2
  meas tran bit0 avg v(xmid_{$copy}.icp0) from=$&settled to=$&to
  meas tran bit1 avg v(xmid_{$copy}.icp1) from=$&settled to=$&to
  echo "code_kick_{$copy}_icp0_v = $&bit0"
  echo "code_kick_{$copy}_icp1_v = $&bit1"
end
let drive = 0
foreach side lo mid hi
  foreach copy hold to0 to1 to2
    meas tran up_max max v(x{$side}_{$copy}.up) from=$&from to=$&to
    meas tran dn_max max v(x{$side}_{$copy}.dn) from=$&from to=$&to
    if up_max > drive
      let drive = up_max
    end
    if dn_max > drive
      let drive = dn_max
    end
  end
end
echo "code_kick_drive_max_v = $&drive"
.endc
.end
