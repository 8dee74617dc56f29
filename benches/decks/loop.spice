assure-lock closed loop, N = @NDIV@
.include "@HEADER@"
.include "@NETLIST@"
.include "@DIVIDER@"
.include "@ROOT@/cells/pll.spice"
.include "@KITCELLS@"
.param ndiv = @NDIV@
.option method=trap
.option klu

* SUPPLIES
* vdd feeds the IP alone, so its current is the IP's power
vdd vdd 0 {vdd}
vbench bench 0 {vdd}

* REFERENCE
vrefsource refsource 0 pulse(0 {vdd} @REF_DELAY@ 100p 100p @REF_HIGH@ @REF_PERIOD@)
xrefdriver refsource 0 0 bench bench ref sky130_fd_sc_hd__buf_2

* CODES AND CONTROLS
@CODES@
* divider released at 6 ns, detector and pump from @PUMP_START@
vdivsource divsource 0 pwl(0 0 6n 0 6.1n {vdd})
xdivdriver divsource 0 0 bench bench div_rst_n sky130_fd_sc_hd__buf_2
vpumpsource pumpsource 0 pwl(0 0 @PUMP_START@ 0 @PUMP_RISE@ {vdd})
xpumpdriver pumpsource 0 0 bench bench cp_en sky130_fd_sc_hd__buf_2
xpfddriver pumpsource 0 0 bench bench pfd_en sky130_fd_sc_hd__buf_2

* LOOP
xpll ref clk_out fdiv vctrl band0 band1 band2 band3 trim0 trim1 trim2 trim3 trim4 trim5 trim6
+ n0 n1 n2 n3 icp0 icp1 pd bias_pd settle cp_en pfd_en preset_mid div_rst_n
+ phase_ok track_lo track_hi range_lo range_hi vdd 0 assure_lock_pll
cload clk_out 0 100f
* the operating point starts every block settled, and the first ring node is pulled low to start it
.ic v(vctrl)=@VCTRL@ v(xpll.vc1)=@VCTRL@ v(xpll.xring.n1)=0

.save @PROBES@
.tran @STEP@ @STOP@
.control
run
wrdata loop.txt @PROBES@
rusage totiter
.endc
.end
