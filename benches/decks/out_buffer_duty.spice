out_buffer duty cycle, power and power-down at 992 MHz into 100 fF
.include "@HEADER@"
.include "@NETLIST@"
.option method=trap
.option klu
.param period={1/992e6}

vbuffer vdd 0 {vdd}
vdriver vdrv 0 {vdd}

* CLOCK SOURCE, pulse through two inverters for ring-like edges
vclock clk 0 pulse(0 {vdd} 0 20p 20p {period/2-20p} {period})
xd1p clkb clk vdrv vdrv sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xd1n clkb clk 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xd2p in clkb vdrv vdrv sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xd2n in clkb 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
cring in 0 4f

* POWER-DOWN, asserted at 31 ns through an inverter
vpdn pdn 0 pwl(0 {vdd} 31n {vdd} 31.05n 0)
xpp pd pdn vdrv vdrv sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xpn pd pdn 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 mult=1 m=1

xbuffer in out pd vdd 0 out_buffer
cload out 0 100f

.control
tran 2p 40n 0 5p
let half = @vbuffer[dc] / 2
let low = 0.2 * @vbuffer[dc]
let high = 0.8 * @vbuffer[dc]
let period = 1 / 992e6
let start = 15 * period
let from = 10 * period
let to = 30 * period

* DUTY OF ONE SETTLED CYCLE AT OUT AND AT IN
foreach node out in
  let rise1 = 0
  let fall1 = 0
  let rise2 = 0
  meas tran rise1 when v($node)=half rise=1 td=start
  meas tran fall1 when v($node)=half fall=1 td=rise1
  meas tran rise2 when v($node)=half rise=1 td=fall1
  let duty = 100 * (fall1 - rise1) / (rise2 - rise1)
  let frequency = 1e-6 / (rise2 - rise1)
  echo "duty_{$node}_pct = $&duty"
  echo "frequency_{$node}_mhz = $&frequency"
end

* EDGES, 20 TO 80 %
foreach node in out
  let rising = 0
  let falling = 0
  meas tran rising trig v($node) val=low rise=1 td=start targ v($node) val=high rise=1 td=start
  meas tran falling trig v($node) val=high fall=1 td=start targ v($node) val=low fall=1 td=start
  let rising_ps = rising * 1e12
  let falling_ps = falling * 1e12
  echo "rise_{$node}_ps = $&rising_ps"
  echo "fall_{$node}_ps = $&falling_ps"
end

* POWER OVER 20 CYCLES, AND OUT HELD LOW IN POWER-DOWN
meas tran supply avg i(vbuffer) from=$&from to=$&to
let power_mw = -supply * @vbuffer[dc] * 1e3
echo "power_mw = $&power_mw"
meas tran out_pd_max max v(out) from=33n to=40n
meas tran out_pd_min min v(out) from=33n to=40n
let out_pd_swing_mv = (out_pd_max - out_pd_min) * 1e3
let out_pd_mv = out_pd_max * 1e3
echo "out_pd_mv = $&out_pd_mv"
echo "out_pd_swing_mv = $&out_pd_swing_mv"
.endc
.end
