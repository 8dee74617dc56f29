# Logic flow

The logic (top assure_lock_logic, every file in rtl/) is taken from RTL to a routed layout by the stock OpenROAD flow in $FLOW_HOME on sky130hd. The flow's own Makefile does the work. Our part is flow/config.mk, the constraints in flow/assure_lock_logic.sdc and three short hooks. flow/run starts the flow with `make finish` on two cores in a fresh work folder (build/flow by default, from `make flow`), and refuses a folder inside $FLOW_HOME. The flow's `make lvs` fails as installed and is not run.

The `flow` bench (`python3 -m benches.flow`) runs flow/run in its signoff run folder, after taking two cores of the project's shared pool, and reads its figures from the flow's own reports:

| Figure | Source |
|---|---|
| setup_slack_ns, hold_slack_ns | worst over slow and fast in reports/.../6_corner_slack.rpt, written by flow/corner_report.tcl at the end of the final report |
| setup_slack_slow_ns and the other three | each corner and check alone, same report |
| route_violations | last "Number of violations" of the detailed router in logs/.../5_2_route.log, which must agree with the entries of reports/.../5_route_drc.rpt |
| cells, cell_area_um2 | standard cells and their area without taps and fill, from logs/.../6_report.json |
| die_area_um2 | die area, same file |
| run_time_s | wall time of the flow, measured by the bench |

A missing report, a missing section, a line it cannot parse, a corner or check with no timed path, or a router log that disagrees with its DRC report stops the bench with a message and a non-zero exit. The rows setup_slack, hold_slack (at least 0 ns) and route_violations (at most 0) are judged at tt only, because one run of the flow covers both Liberty corners.

## Synthesis and placement

Synthesis reads the RTL through slang and maps on the typical library (tt_025C_1v80). The floorplan is square with a core utilisation of 35 %, and global placement aims at a density of 0.55. Both leave the router plenty of room on a block of about a thousand cells, which routes in under two minutes.

conb_1 next to some cells breaks the kit's npc.2 rule, so flow/padding.tcl pads it by one site on each side before every legalisation (detailed placement, clock tree, repair after placement, global routing).

## Corners

The flow reads two Liberty views in one session (CORNERS = slow fast). Repair after placement, after the clock tree and after global routing works on both at once, and the final report times both.

| Corner | Liberty view | Role |
|---|---|---|
| slow | sky130_fd_sc_hd__ss_n40C_1v60 | setup, and the worse hold of the two ss views |
| fast | sky130_fd_sc_hd__ff_n40C_1v95 | hold |

The kit has no ss view at 125 C or at 1.71 V. At 1.60 V the cold ss view is the slower one for this design, so we use it rather than the usual ss_100C_1v60. Its clock tree is slower too, so the skew between leaves is larger and it is also the worse of the two for hold. flow/views.tcl times a finished run at one view loaded alone. On the layout of the run under Results it gave:

| View | Setup slack (ns) | Hold slack (ns) |
|---|---|---|
| ss_n40C_1v60 (slow) | 2.087 | 0.162 |
| ss_100C_1v60 | 2.418 | 0.288 |
| tt_025C_1v80 | 4.213 | 0.175 |
| ff_100C_1v95 | 4.464 | 0.149 |
| ff_n40C_1v95 (fast) | 4.457 | 0.125 |

The slow view alone gives exactly the flow's slow figures. The flow times both corners in one session, and its fast figures differ from the fast view alone by 26 ps of setup and 6 ps of hold (the flow's hold figure is the lower).

The final report times the layout on OpenRCX's extraction with the platform's rules, one set of parasitics for both corners.

## Derates and margins

Every cell and net delay is derated by 5 %, late by 1.05 and early by 0.95, in both corners. Repair works to a margin of 0.1 ns for setup and for hold (SETUP_SLACK_MARGIN, HOLD_SLACK_MARGIN), over every failing endpoint (TNS_END_PERCENT = 100). The rows judge the final slack against 0. The last repair sees parasitics estimated from global routing, so the final hold slack on the extracted layout can end a little below the 0.1 ns that repair aimed for.

## Clocks

| Clock | Port | Period | Why |
|---|---|---|---|
| ref | ref | 31.25 ns | the 32 MHz reference |
| fdiv | fdiv | 6.75 ns | the fastest divided clock the ring can make |

The fastest fdiv is the clamped ring maximum at ff divided by the smallest ratio, N = 16. The blocks bench gave 2353 MHz on the extracted ring in the sign-off run of commit 7e23d37, that is 147.1 MHz or 6.80 ns. We constrain 6.75 ns, so that a ring a few MHz faster after the next extraction is still covered.

Both clocks are propagated once the tree is built. They are asynchronous to each other.

## Port budgets

Inputs and outputs are timed against the mean arrival of ref at the registers, through at_mean_arrival from the project's SDC helper (/opt/signoff/sdc.tcl). Before the tree this is plain `-clock ref`. The stock repair after the clock tree would still use that ideal form, so it is skipped (SKIP_CTS_REPAIR_TIMING = 1), and flow/post_cts.tcl reads the SDC again with ::clock_tree_built set, repairs, and legalises. The SDC file is passed as LOGIC_SDC, because SDC_FILE is no longer set at that step.

- The register bus (reg_we, reg_addr, reg_wdata) comes from flops on the reference and may use 30 % of the period outside the block (input delay 9.375 ns max, 0 min).
- Every output leaves 30 % of the period to the analog blocks or the read bus (output delay 9.375 ns max, 0 min). reg_addr to reg_rdata therefore gets 40 % of the period inside the block.
- Every input that is neither a clock nor listed as asynchronous is taken as part of the register bus. A port added to the RTL is then timed as a reference-domain input until the SDC says otherwise.
- Inputs are driven by buf_2 and outputs load 20 fF.

## Exceptions

| Paths | Constraint | Why it holds |
|---|---|---|
| from track_lo, track_hi, range_lo, range_hi, phase_ok, rst_n | max delay 5 ns, no hold or removal check | each lands only on the first flop of a two-flop synchroniser or on the clear pins of a reset synchroniser |
| ref to fdiv, fdiv to ref | max delay 6.75 ns (one fdiv period), no hold or removal check | the counts cross as Gray codes into two-flop synchronisers, and the loss flag only clears the reference-domain reset synchroniser |

The bound of one fdiv period keeps the bits of a Gray code within one edge of each other at the receiving flops, so a sample mid-change reads as one neighbour or the other. All max delays ignore clock latency. No path is fully false and no clocks are grouped, so every crossing keeps a bound.

The clear arcs of the flops are not timed (OpenSTA's default), so no path runs from rst_n or from the loss flag through a clear pin to an output.

On the layout of the run under Results, every timed path from the asynchronous inputs and across the two clocks ends at the first flop of a synchroniser (the comparator and phase_ok synchroniser, the 8-bit fdiv count synchroniser, the 4-bit reference count synchroniser in the fdiv domain) or at the clear pins of the three reset synchronisers (ref_reset, fdiv_reset, ref_lost_sync), as listed by OpenSTA's report_checks at the slow view.

## Results

The figures come from `signoff sim signoff/assure_lock.toml flow --out build/signoff/flow_h` at commit 35d0d79, whose RTL is that of commit 70940e7, on two cores. They are from the routed layout with OpenRCX parasitics. The same command at commits 331d949 and 7a9c715, on the RTL of commit 4ce0858 (which differs only in a comment), gave the same slacks, cells and areas.

| Slack (ns) | slow | fast | Row |
|---|---|---|---|
| setup | 2.087 | 4.482 | setup_slack, at least 0 |
| hold | 0.162 | 0.120 | hold_slack, at least 0 |

| Figure | Value | Row |
|---|---|---|
| route violations after detailed routing | 0 | route_violations, at most 0 |
| standard cells without taps and fill (flops) | 1151 (176) | |
| their area (um2) | 11790 | |
| die area (um2) | 32202 | |
| run time of the flow (s) | 191 | |

The worst setup path at slow is the fdiv domain's 8-bit edge counter, from count[0] to count[7], with 2.09 ns of slack in the 6.75 ns period. The worst reference-domain setup path runs from the synchronised fdiv count to the sequencer's count register, with 7.01 ns of slack. The worst hold check at both corners is the removal of the synchronised reset at the comparator synchroniser's flops (0.16 ns at slow, 0.12 ns at fast). The detailed router went from 503 violations after its first pass to 0 after its fifth. The flow's antenna checks found no net or pin violations.

## Not run

- The flow's LVS (`make lvs`), which fails as installed.
- A DRC or LVS of the GDS outside the flow. The detailed router's count and the flow's antenna check are the only layout checks here.
- signoff's own timing and layout checks. The logic has no configuration of kind block, so its slack rows rest on the flow's report.
