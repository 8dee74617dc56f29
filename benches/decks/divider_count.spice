divider count at one input frequency and one code
.include "@HEADER@"
.include "@NETLIST@"
.include "@ROOT@/cells/divider.spice"

.param fin=@FIN@
.param period={1/fin}
* 25 points a period: the n31 count at 2488 MHz (tt) read 31, 31, 31 at 25 and at 50, in half the time
.param tstep={period/25}
.param release={6.75*period}
.param cycles=@CYCLES@

* SUPPLIES
vsup vdd 0 {vdd}
vdiv vdd_div 0 {vdd}

* INPUT LIKE A RING TAP
* 60 ps source edges, then a copy of the ring's own tap inverter (1.5/0.75)
vclock src 0 pulse(0 {vdd} 0 60p 60p {period/2-60p} {period})
xshape1 src src_b vdd 0 bench_inverter
xtap src_b in vdd 0 bench_inverter
cin in 0 2f

* CODE AND RESET
vcode0 c0 0 {@NCODE0@*vdd}
vcode1 c1 0 {@NCODE1@*vdd}
vcode2 c2 0 {@NCODE2@*vdd}
vcode3 c3 0 {@NCODE3@*vdd}
xc0a c0 c0_b vdd 0 bench_inverter
xc0b c0_b n0 vdd 0 bench_inverter
xc1a c1 c1_b vdd 0 bench_inverter
xc1b c1_b n1 vdd 0 bench_inverter
xc2a c2 c2_b vdd 0 bench_inverter
xc2b c2_b n2 vdd 0 bench_inverter
xc3a c3 c3_b vdd 0 bench_inverter
xc3b c3_b n3 vdd 0 bench_inverter
vreset r0 0 pwl(0 0 {release} 0 {release+100p} {vdd})
xra r0 r0_b vdd 0 bench_inverter
xrb r0_b rst_n vdd 0 bench_inverter

* DIVIDER AND ITS LOAD
xdut in n0 n1 n2 n3 rst_n fdiv vdd_div 0 divider
* detector input: 5 fF of wire and the gates that fdiv meets in the pfd
cfdiv fdiv 0 5f
xload fdiv vdd 0 pfd_input

.subckt pfd_input a vdd vss
xp1 y1 a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94 nrd=0.173 nrs=0.173 sa=0 sb=0 sd=0
xn1 y1 a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1 nrd=0.23 nrs=0.23 sa=0 sb=0 sd=0
xp2 y2 a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0
xn2 y2 a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1 nrd=0.23 nrs=0.23 sa=0 sb=0 sd=0
xp3 y3 a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0
xn3 y3 a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
.ends pfd_input

.subckt bench_inverter a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.193 nrs=0.193 sa=0 sb=0 sd=0
xn y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.75 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 nrd=0.387 nrs=0.387 sa=0 sb=0 sd=0
.ends bench_inverter

* minbreak stops rounded pulse breakpoints from stalling the time step
.option method=trap minbreak=1e-14
.option klu
.tran {tstep} {release+cycles*period} 0 {tstep}

* FDIV PERIODS
* Each period in input cycles is exactly N, because the source period is exact.
.control
let fin = @FIN@
let tstart = 6.75/fin
let tend = (6.75 + @CYCLES@)/fin
let ratio = (@CYCLES@ - 24)/@PERIODS_PLUS_ONE@

* The run pauses where the last fdiv edge that it measures is due (16 input cycles after the release, then
* N a period) and goes on, half a period at a time, only while an edge is missing.
let due = tstart + (18 + (@PERIODS_PLUS_ONE@ - 1)*ratio)/fin
stop when time > $&due
run
let supply = mean(v(vdd_div))
let half = supply/2
while 1
  let above = v(fdiv) gt half
  let points = length(above)
  let late = time gt tstart
  let rises = mean((above[1,points-1] gt above[0,points-2])*late[1,points-1])*(points-1)
  if rises ge @PERIODS_PLUS_ONE@ or time[points-1] ge 0.999*tend
    break
  end
  delete all
  let due = due + 0.5*ratio/fin
  stop when time > $&due
  resume
end

meas tran tfirst when v(fdiv)=$&half rise=1 from=$&tstart
let start = (tfirst - tstart)*fin
echo "start_cycles = $&start"
let count = 1
while count < @PERIODS_PLUS_ONE@
  let next = count + 1
  meas tran ta when v(fdiv)=$&half rise=$&count from=$&tstart
  meas tran tb when v(fdiv)=$&half rise=$&next from=$&tstart
  let cycles = (tb - ta)*fin
  echo "cycles_$&count = $&cycles"
  let count = count + 1
end
meas tran iavg avg i(vdiv) from=$&tfirst to=$&tb
let power = -iavg*supply*1e3
echo "power_mw = $&power"
.endc
.end
