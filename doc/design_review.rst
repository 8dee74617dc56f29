Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who had only the requirements and the plan, and again later on the plan and the specification alone. Each fault below was shown on a concrete case. The fixes are in the plan and in the first-cut circuits. No limit was eased.

"Covered by" names what must show the fault gone. A bare name is a specification row in signoff/, judged by the sign-off run, and a stretch row is printed only. A figure printed by a bench is not judged. Cases of the logic bench and its model rows are named with their file in tests/logic, pytest cases with their file in tests/, and a fault by its name in signoff/ (its patch is in tests/faults). Runs outside the sign-off are named with the note that records them. A name marked (pending) is on signoff/pending, where its run is not built yet, and a name marked (missing) is a check that does not exist yet.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - Calibrated at 512 MHz at -40 C and ramped to 125 C, a beta-multiplier offset current rose about two times and the trim ran out near 65 C.
     - high
     - One temperature-flat current (a servo holds vdd/3 across res_high_po) feeds the V-to-I offset, the trim and the pump.
     - temperature_ramp (model rows ramp_n16_cold, ramp_n16_hot, ramp_n31_cold and ramp_n31_hot in tests/logic/rows.py); ring_drift_pct and bias_temp_spread_pct printed by blocks
   * - DR2
     - With a bank unit of 0.13 C0, band 15 at mid-rail stayed near 490 MHz and the search for N = 16 set cal_fail at a fast corner.
     - high
     - Unit 0.18 C0. Band 15 at mid-rail at most 465 MHz at the fastest corner, band 0 at least 1.04 GHz at the slowest.
     - range_low, range_high, band_overlap; f_band0_mid_mhz, f_band15_mid_mhz, f_band0_mid_min_mhz and f_band15_mid_max_mhz printed by blocks; cold_start (model rows cold_start_n16 and cold_start_n31 in tests/logic/rows.py)
   * - DR3
     - A model started exactly on frequency disagreed with a transistor loop that started 0.3 % off by 40 to 50 % of the step.
     - high
     - The transistor loop runs 100 ns with the pump off, and the model starts from the frequency and the first phase error measured there.
     - model_agreement
   * - DR4
     - Tracking on the range thresholds and a held vctrl after a long standby gave 3.0 to 3.45 us relock.
     - high
     - A tracking window at 0.45 and 0.55 vdd, a second comparator pair, lock after 16 cycles of phase_ok and equal counts.
     - relock (model rows relock_n16_low, relock_n16_high, relock_n31_low and relock_n31_high in tests/logic/rows.py); relock_fast (stretch, printed, not met)
   * - DR5
     - A slow residual error never set lock_lost, and with ref stopped locked stayed high.
     - medium
     - A running count difference since lock, and an fdiv-domain watchdog that tri-states the pump.
     - logic case reference_loss in tests/logic/cases.py (logic_bench) for the stopped reference; logic case count_difference_loss in tests/logic/cases.py (logic_bench) for a slow residual error in lock that only the running count difference flags
   * - DR6
     - At ss, -40 C, 1.71 V the V-to-I input was near cut-off at vdd/3, and bandwidth fell to 0.65 MHz.
     - medium
     - The input keeps gm times Rd of at least 4 at vdd/3 at ss -40 C.
     - bandwidth_min, bandwidth_max, peaking; gm Rd at vdd/3 (run A), kv at vdd/3 (run C) and the loop rows (run D) at ss_cold in the corner crossings note (make crossings)
   * - DR7
     - The divider was checked only below the frequency that the clamp allows, so a dropped pulse could latch the loop at the clamp.
     - medium
     - The divider must count right at 1.2 times the clamped ring maximum at the same corner.
     - divider_count, divider_count_alone; fault divider_modulus_net
   * - DR8
     - The first filter gave 1.48 MHz nominal and reached 2.2 MHz at 1.46 times nominal gain.
     - high
     - R = 17 kOhm, C1 = 38 pF, C2 = 1.9 pF, 1.25 MHz nominal.
     - bandwidth_min, bandwidth_max, peaking, typical_filter_bandwidth_min, typical_filter_bandwidth_max, typical_filter_peaking; fault filter_resistor_half
   * - DR9
     - The noise of the mirrored bias current was missing from the jitter budget and alone reached 12 to 20 ps.
     - high
     - Bias, V-to-I and trim noise in the budget, RC-filtered offset and trim mirrors, a last mirror at high overdrive.
     - jitter; its breakdown by source (jitter_bias_ps, jitter_v2i_offset_trim_ps, jitter_v2i_starve_ps) printed by blocks
   * - DR10
     - A fixed trim step became 0.91 to 0.96 % of f near code 0 at the lower threshold.
     - medium
     - 7 bits, LSB 0.4 % at mid-rail and mid-code, tracking on the inner window.
     - trim_step

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R2.1
     - At power-up the 20 kHz filter on the offset current is still charging when the band search counts, so the ring reads far slow and the search rejects the right band.
     - high
     - The V-to-I has a settle input that bypasses the filter resistor. The sequencer must hold it until the bias has settled, before the search starts.
     - logic cases cold_start_n16 and cold_start_n31 in tests/logic/cases.py (logic_bench); cold_start; test_mirror_filter_and_settle_bypass in tests/test_plant.py
   * - R2.2
     - In standby the detector latches UP on the first reference edge. On exit it pumps up for most of a cycle and the loop must pull in a whole cycle.
     - high
     - The detector has an en input that holds both flip-flops reset. The loop bench holds it with the pump for the first 100 ns.
     - lock_typical and lock (released together with the pump); pfd_release_ok printed by blocks; logic case standby in tests/logic/cases.py, with the release rule of tests/logic/loop.py checked in every case; relock
   * - R2.3
     - A vctrl held through a long standby drifts by leakage to the edge of the tracking window, and the ring restarts 8 % off.
     - high
     - Standby exit always presets vctrl to mid-rail.
     - logic case standby in tests/logic/cases.py (logic_bench); relock (model rows relock_n16_low, relock_n16_high, relock_n31_low and relock_n31_high after 10 ms of standby in tests/logic/rows.py); window_preset_settle_ns printed by blocks

Review of the first loop
------------------------

The first closed loop was reviewed as netlists and sign-off waveforms, with short decks at ss and tt. The repairs below are in the circuits, benches and logic, each with the run that shows it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RV1
     - At the 63 to 64 carry of the binary trim, 40 mismatch samples at tt gave steps from -0.30 to +2.41 LSB, 6 of them backwards, and mean plus 3 sigma reached about 1.1 % of f.
     - high
     - trim5 and trim6 select three unary groups of 32 units, decoded in the V-to-I, so a major carry swaps at most 32 units for 31. The units grew from W 0.5 L 4 to W 1.1 L 8.
     - trim_step_mismatch (bench trim, 12 samples at tt, carries 15-16 to 111-112 at both tracking thresholds), trim_step
   * - RV2
     - kv = (dI/dV)/I falls as the trim code adds offset current. At ss kv spanned 0.31 to 0.93 /V over code and temperature, while the rows were taken at code 64 only.
     - high
     - The rows are taken at the band that the search picks at -40, 27 and 125 C and the code that tracking reaches from it at each of them, over the tracking window, for every N. The plant carries kv against code from the V-to-I's starve tables at trim 0 and 127. No lever had to be pulled: the filter and pump values stand, and the codes reached span 31 to 107 at ss in the clean-clone sign-off run.
     - bandwidth_min, bandwidth_max, peaking; reached_trim_min, reached_trim_max and reached_outside_window printed by blocks
   * - RV3
     - The settling run had the V-to-I behavioural and the ring on its own static curve, so the model was compared with itself. The one whole transistor loop saw 628 MHz/V where the DC sweep gave 518 MHz/V.
     - high
     - The V-to-I stays on transistors in the settling run, with the ring as a current-controlled stand-in on the real starve load. The model's Kvco comes from a short transient on the transistor V-to-I and ring. The ten transistor cycles are compared with the model cycle by cycle, the model driven by the ring's own phase from a run of the same window with the pump held off. The whole transistor loop is a make target, run at tt and recorded.
     - model_agreement, lock, lock_typical; the whole transistor loop of make loop-transistors at tt, ss and ff in the README
   * - RV4
     - vctrl rose 4 to 6 mV when cp_en and pfd_en rose, before any detector pulse, on every standby exit and reference return.
     - medium
     - The pump's units and cascodes stay biased while it is disabled, and cp_en parks the switch gates in the dump state. What is left is printed as cp_kick_mv and cp_kick_fc, and the plant adds that charge when cp_en rises.
     - cp_kick_mv, cp_kick_fc printed by blocks; relock; test_kick_moves_vctrl_on_pump_enable in tests/test_plant.py
   * - RV5
     - Each starve line was referenced to one small diode and copied 18 times per stage, with a 15 % systematic n to p offset.
     - medium
     - Output diodes of three units behind a gain of three, so the ring copies each six times, and a level shift that matches the drain voltage of the n to p copy.
     - n_to_p_ratio printed by the trim bench (mean and sigma over 12 samples); jitter. The output diodes were later made nine and four stages' worth for noise (attempts on the jitter row)
   * - RV6
     - Every schematic was written by a generator script, so an edit in xschem was lost at the next run.
     - low
     - The scripts are gone. The .sch files are the sources and keep their sizing notes beside the devices.
     - CI builds every netlist from the .sch files
   * - RV7
     - The blocks benches of three corners ran four ring workers each beside the loop benches, a load near 28 on 8 cores, and the loop bench re-ran the full ring sweep.
     - medium
     - Every ngspice run of every bench process waits for a core of one pool that all of them share (assure_lock.spice.CoreSlots, a lock file a core), so the corners of the command benches (blocks, loop, dynamics) together hold at most 8 runs, and the loop's long runs keep a core each once they start; the pump and trim decks, which signoff runs itself, stay outside the pool. Each corner's process also caps its own runs (blocks 8, loop 3); every blocks run that does not need the ring sweep is queued before it, the divider test reads three fdiv periods at 25 points a period, the loop bench measures only the band it uses, and its model measurements and ten cycles run beside its settling run. The model's pump current comes from two operating points (cp_bias) instead of the whole cp_dc sweep with the bias cell, which needed gmin stepping at every point (75 s a run). The filter fault is judged by the dynamics bench (3 s) instead of blocks at three corners. .ci/run took 5237 s on commit 5be016b (spec 3793 s, faults 1431 s); a `signoff run` on a clone of 68efeb9 took 1599 s for the spec and 4 s for the faults, and .ci/run on a clean clone of e049af1 with an empty HOME took 1744 s in all (spec 1735 s, faults 4 s), with the same figures (README).
     - the CI wall time that .ci/run prints; tests/test_core_slots.py

Review of logic, model and corners
----------------------------------

The landed logic, model and corners were read as netlists and sign-off waveforms, the whole transistor loop was run at ss and ff, eight mode changes were driven through the RTL around the typical plant, and the ring's sensitivity to load was run at ss. RV8, RV9 and RV13 are repaired in the ring and its drawing, RV10 in the logic, and RV11 and RV12 in the pump and detector after a rerun at the corner crossings.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RV8
     - Band 0 at 2vdd/3 reached 1167 MHz at ss and 125 C on a schematic with 4 fF a node. Loads estimated from the kit's extraction coefficients (8 fF a node, 0.6 fF a plate) took it to about 950 MHz, under ring_range_high.
     - high
     - The estimated loads went into the ring schematic first. The drawn ring then came out slower still (about 23 fF a node and 1.4 to 2.1 fF a plate unit to other nets), so the ring was sized on its extraction: 28 starve units in place of 18, switches of W 12 and W 10 and bank units of 2.9 um. On the drawn ring band 0 reaches 1120 MHz at ss and band 15 at vdd/3 is 400 MHz at ff, a margin of 13 % and 22 %. The loop filter's R went from 17 to 19.5 kOhm for the drawn ring's lower gain.
     - ring_range_high (signoff/ring.toml, extracted), range_high, range_low, band_overlap, cold_start; the ratio of extracted to schematic frequency in the README
   * - RV9
     - The whole transistor loop at ss locked but overshot to +459 ps and agreed with the model to 43.6 %, because the floating bottom plates of the off bank units let the ring creep for microseconds after every start.
     - high
     - A minimum pfet on each bank group, gated by the group's band bit, ties an off group's plates to its node, so they follow the node and never float. The frequency at fixed vctrl holds within 0.003 % from 50 ns to 2 us after the start at every corner (blocks bench, CI run on 7e23d37), and the ten cycles now agree with a constant-frequency model as well as with one driven by the ring's free phase.
     - ring_creep_band0_pct and ring_creep_band15_pct printed by blocks, cycles_agreement_pct and cycles_agreement_constant_pct printed by loop, model_agreement; the whole transistor runs at tt, ss and ff in the README
   * - RV10
     - Mode changes through the RTL left the logic waiting for ever or with flags that lie: DIV written in lock, forced codes out of reach, the trim at its end by drift, cal_fail kept after a new enable, a calibrate with the standby exit dropped, a missing reference edge in lock not flagged.
     - medium
     - Acquire gives up after 256 reference cycles (8 us, against 78 at most in the model rows) and searches, and a second time-out, or one with force_codes set, ends in fail with cal_fail. A loss with the trim at its end in the direction of the range comparator and a DIV write that changes N start a search. A new enable clears cal_fail, a calibrate written in bias or standby is kept, and four reference cycles of phase_ok low in lock are a loss.
     - logic_bench and logic_cases, with the six cases div_write_in_lock, forced_codes_out_of_reach, trim_end_search, cal_fail_on_enable, calibrate_with_standby_exit and reference_edge_slip in tests/logic/cases.py (13 of 13 pass at tt, make logic-bench on 4ce0858); cold_start, relock and temperature_ramp at every corner through the blocks bench's model rows
   * - RV11
     - At icp = 3 the pump's up and down currents differ by 5.6 to 6.1 % at ss and 2vdd/3, against a budget of 5 %.
     - low
     - One shared W 4 cascode over the four unit groups left the p units 0.14 to 0.19 V of source-drain voltage at code 3. Each unit group now has its own cascode on both sides (a177a85). Worst up and dn mismatch at code 3 over vdd/3 to 2vdd/3 went from 6.19 to 0.63 % at ss, 1.71 V, -40 C and from 5.68 to 1.62 % at ss, 1.71 V, 125 C with the bench's sink, and is 2.76 % at worst fed by the bias cell (ss transistors, low resistors). Code 1 moved by under 0.3 %.
     - cp_dc's every-code mismatch in the corner crossings (runs A and B of the crossings note, make crossings on 5c4ea22 and a177a85); static_phase_error_mismatch (bench pump, tt, ss and ff) and the CI run
   * - RV12
     - The detector's up-to-down skew reached about 12 ps at ff, 125 C and 1.71 V, against a budget of 10 ps.
     - low
     - Rerun at the crossing, the skew was 12.35 ps. The dn and dn_b pull-downs of the detector go from W 0.84 to W 0.42 (a177a85), which centres the two crossings: 7.80 ps at ff, 1.71 V, 125 C and -5.86 ps at ss, 1.71 V, -40 C. The reset pulse moved by 0.6 % at most.
     - pfd_path_skew_ps in the corner crossings (runs A and B of the crossings note) and printed by blocks at every corner
   * - RV13
     - Grouped bank capacitors used m= with mult at 1, so a mismatch run scaled their spread as one unit's. p1 drives the divider input (W 1.2 / 0.6) while p2 and p3 drive a buffer input of W 1 / 0.5.
     - low
     - Every bank unit is its own capacitor (45 instances) and is drawn as such. The tap loads are left as they are and stated in the ring note, because they sit behind the tap inverters and every ring node sees the same load.
     - the ring's schematic and extracted netlist, the ring note
   * - RV18
     - With force_codes set, band 11 at N = 16 and trim 64 locked at 511.8 MHz with vctrl at 1.381 V and range_hi asserted, and locked stayed high with no flag. With forced codes and tracking off the trim cannot move, so the asserted range comparator is the trim end and the loop has no margin left against drift.
     - low
     - With force_codes set and track_en clear, either range comparator asserted in lock is taken as the trim end whatever the code. The logic sets trim_end and lock_lost and goes to fail with cal_fail, without a search, as a loss at the trim end already does with forced codes. With track_en set, tracking still moves the forced trim and only a trim at its end counts.
     - logic case forced_codes_range_lock in tests/logic/cases.py (logic_bench), with a band past range_hi and one past range_lo (15 of 15 pass at tt, make logic-bench on 2e6ee05 with the repair). On the plant renewed for the split oscillator its range_hi half finds no lock past range_hi, because the V-to-I's clamp begins about 0.05 V above it, and the case is a listed miss of the logic bench (the logic note gives the run); the range_lo half passes

Review of the oscillator's noise and power
------------------------------------------

The landing that met the jitter row with the V-to-I at 16 times the reference was read as netlists, sign-off logs and the phase-noise plot at ss, against the plan's noise and power budgets. RV15 and RV16 are repaired in the V-to-I and the ring and its drawing, RV14 and RV19 in the benches and the make targets, and RV18 above in the logic. RV17 is answered in the loop filter, and its cause stays in the split ring.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RV14
     - The ISF kicks were timed at multiples of 1/F0 while the ring of the ISF runs ran at 996.1, 995.5 and 996.4 MHz, so the largest gap between kick phases was 0.072 to 0.079 of a cycle against 0.042, and at ff two kicks landed 0.0015 of a cycle apart.
     - medium
     - A run without kicks gives the ring's own edges, and each kick is placed at its phase of its own cycle of that train. The single kicks alternate in sign so that their delays do not pile up. The bench fails when the largest gap exceeds 1.5/24 of a cycle and prints the ISF run's frequency and the gap: 0.048, 0.048 and 0.046 of a cycle at 1011.4, 1004.2 and 1010.8 MHz (blocks bench, development runs on 637aca2).
     - isf_ring_mhz and isf_largest_gap_cycles printed by blocks; tests/test_kick_schedule.py with rings 0.5 % off 992 MHz, which a nominal-period schedule fails
   * - RV15
     - At tt the V-to-I and ring took 17.8 of the loop's 19.1 mW, because the static offset and trim current, two thirds of each stage's, ran through the fast output diodes of nine and four stages' worth, and the offset and trim units' noise (4.9 ps) was not filtered.
     - high
     - Two paths. The offset and trim currents reach the ring through their own diodes onto istatic_p and istatic_n, filtered by 0.25 MOhm and about 20 pF after the last noisy device (corner 28 to 37 kHz), with a W 4 bypass while settle is asserted. Only the input's current runs on istarve_p and istarve_n, through diodes of one stage's worth. The plant passes a trim step through the filter's time constant. V-to-I and ring 3.43 mW and all blocks 4.74 mW at tt, static path 1.9 ps of jitter at most, temperature_ramp 0 losses at every corner (development runs on 637aca2).
     - power, power_goal, jitter, jitter_goal, oscillator_fom, temperature_ramp, trim_step and trim_step_mismatch; the jitter breakdown by source (jitter_v2i_fast_ps, jitter_v2i_static_ps, jitter_v2i_input_ps)
   * - RV16
     - The free-running oscillator fell about 28 dB a decade from 1 kHz to beyond 1 MHz at ss, so the flicker of the L 0.3 and L 0.35 starve devices set the jitter and the 1 MHz figure of merit.
     - medium
     - Starve units and the fast and static diodes at pfet W 3.5 L 1 and nfet W 1.25 L 0.7, 11 fast and 10 static units a side and stage. Holding the saturation voltage with three times the width loaded the inner nodes so that the ring stopped being starved (failure note on the wide starve units), so the width stays and the saturation voltage rises. The ring's share went from 10.3 to 7.1 ps at tt, range_high is 1103 MHz at ss and band 15 at vdd/3 is 286 MHz at ff.
     - range_high, ring_range_high, band_overlap, jitter, oscillator_fom
   * - RV17
     - Over N the bandwidth spanned 1.22 to 2.03 MHz over the corners while the row allows 2.2 MHz, and the VCO-referred jitter falls about as one over the bandwidth.
     - low
     - Not repaired. The long starve units raise kv on the slow bands, where the ring is fully starved, so kv spans 0.48 to 0.99 /V over bands and corners against 0.45 to 0.66 before. The filter was re-centred on that spread (R 11.7 kOhm, C1 55 pF after the fast diode was stacked), and the bandwidth spans 0.85 to 2.00 MHz at the codes reached, with 2.39 dB of peaking at most (clean-clone CI run on f37b24f). At 992 MHz it now sits lower than before, which the jitter estimate carries. At the corner crossings the loop model misses peaking (3.11 dB at ss_passives_low), bandwidth_min (0.770 MHz there) and bandwidth_max (2.211 MHz at ff_passives_high), run H of the corner crossings note: kv falls by about half from -40 to 125 C at 1.71 V. Those three stand on signoff/pending (failure note on the loop's gain over temperature at the crossings).
     - bandwidth_min, bandwidth_max, peaking, jitter, jitter_goal (met at ss with 8.89 ps after the fast nfet diode was stacked, attempts note on the jitter goal)
   * - RV19
     - make loop-transistors stopped on a clean clone for a missing development header, and the noise and blocks benches imported each other.
     - low
     - The target builds the header of its own corner, after the ring's GDS, and the lock-point helpers moved to assure_lock/lockpoint.py and the pump's bias lines to benches/netlists.py.
     - tests/test_lockpoint.py, which also checks that the noise bench does not import the blocks bench; the target's run from a clean clone of 2e6ee05 with the new Makefile (header built in 5 s)

Review of the split oscillator and the drawn pump
-------------------------------------------------

The landing that drew the charge pump was read as netlists, layout scripts, logic and model. RV24 is repaired in the model and the benches. RV22 is repaired in the pump and answered in the benches. RV20 was repaired later, in the sequencer and the V-to-I's bypass. RV21 and RV23 belong to later work.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RV20
     - Searches after tracking, and starts from pd, counted a settling ring, since the trim loaded after settle and the bypasses sat near threshold.
     - high
     - Codes load as settle starts, and the bypasses are lvt transmission gates.
     - restart cases, release_drift_pct
   * - RV22
     - The drawn pump's offset rested on drive ports that ended beside the pass gates; ending them at the cell's edge moved it by 25 to 45 ps, the pump bench joined the detector to the pump with no wire, and it locked at vdd/2 alone.
     - medium
     - Each switch gate has its own driver beside its steering pair, a NAND with cp_en or a NOR with cp_off and then an inverter that makes the overlap, and the detector's four drives are full swing and unskewed (3b24a88), so the drive wiring moves only the drivers' input edges. The drive ports are on metal3 at the cell's top edge. The top level and every testbench that joins the detector to the pump carry 4 fF on each drive, the route of a detector placed beside that edge (50 um of metal2 at the kit's coefficients). The pump bench locks at vdd/3, vdd/2 and 2vdd/3 and its figure is the worst of the three, which the loop bench's static_phase_error also takes. Mismatch rows of the project's own hold the pump's offset and the trim step at ss and ff with the locked rows' samples and statistic. With 0, 4 and 16 fF on each drive the offset at vdd/2 moves by 3.2, 5.1 and 0.9 ps at tt, ss and ff (failure note on the drawn pump's switch gates). pump_phase_offset is -6.1, -8.4 and +8.5 ps and the mismatch spread -46.5 to 54.9, -69.0 to 62.7 and -29.1 to 43.3 ps at tt, ss and ff (clean-clone CI run on 8b298c0, extracted pump), against -72.1 to 62.1, -92.1 to 48.3 and -60.7 to 63.4 ps with the pass gates. Local drivers with a latch on each half were tried first and missed the mismatch rows (3 sigma -164.9 ps at tt and +191.2 ps at ss).
     - pump_phase_offset, static_phase_error, static_phase_error_mismatch, static_phase_error_mismatch_corners, trim_step_mismatch_corners
   * - RV24
     - With every bench on the extracted pump the model agreed with the ten transistor cycles to 15.7 to 19.2 %, because it took the pump as ideal currents.
     - high
     - A transfer testbench (cp_transfer) measures the charge per cycle of detector and extracted pump against phase error, 17 errors of either sign through the reset pulse, at vdd/3, vdd/2 and 2vdd/3, and its enable kick. The loop model delivers that charge each cycle and the kick before the first edge, the plant corrects each detector cycle to it, and the small-signal gain is its slope at lock. The ten cycles' mean error at ss came from the kick (11.5 fC on the extraction, none on the schematic), and the settling run's static error from the offset at the lock voltage. model_agreement is 4.15, 2.48 and 2.89 % at tt, ss and ff and the settling run's 1.54, 1.65 and 1.82 % (clean-clone CI run on b3496db), and with the pump's switch drivers 2.44, 2.23 and 1.25 % and 1.53, 1.78 and 1.04 % (clean-clone CI run on 8b298c0). The committed typical plant of the logic and dynamics benches carries the transfer as well (make model-params). The slope is 1.4 to 1.6 times the pump's current, which puts bandwidth_max at 2.66 to 3.16 MHz (signoff/pending). Runt pulses at the dump-switch gates explain part of the excess on the pump with pass gates, but not on the switch drivers (attempts record on the loop gain).
     - model_agreement, the settling run's agreement, bandwidth_min, bandwidth_max, peaking; tests/test_pump_transfer.py; the whole transistor run on the extracted ring and pump

Review of the pump's switch drivers and the model on the pump's transfer
------------------------------------------------------------------------

The landing that gave the pump its own switch drivers and the model the drawn pump's transfer was read as netlists, layout script, extraction, RTL, plant and notes. With the model on the drawn pump's transfer, the binding bandwidth row was missed at every corner. RV25 to RV27 are repaired in the detector, the pump's drawing, the benches and the plant. RV28 and RV29 stay open for the work on every resting lock point and on fast relock.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RV25
     - The transfer's slope at lock was 1.4 to 1.6 times the pump's current (28.9, 22.3 and 38.2 uA at tt, ss and ff against 20.0, 16.3 and 24.5 uA), so bandwidth_max read 2.83, 2.66 and 3.16 MHz. Each half's current at the end of the 249, 319 and 194 ps reset was far from settled.
     - high
     - A width sweep of each pump half alone (testbench cp_width, the other half parked in dump, codes 00 to 11, three control voltages) shows almost no charge for the first 100 ps, while the switch drivers move the gates, and dQ/dw at 2 to 3 times the current near 150 to 200 ps. It is within 5 % of the current from 250 to 300 ps at ff, 300 to 500 ps at tt and 400 to 700 ps at ss. The detector's reset now runs from one delay stage, a NAND of the two flops, one L 0.3 inverter of the drivers' device types and a NOR with en_b, and the phase window is eight copies of that stage. The reset is 527, 654 and 416 ps and the window 1.88, 2.43 and 1.45 ns at tt, ss and ff. The slope at lock at code 01 and vdd/2 is 1.02, 1.00 and 1.04 times the current, and the present filter gives 1.02 to 2.00, 0.85 to 1.99 and 1.20 to 2.08 MHz with 2.08, 1.88 and 2.34 dB (blocks bench of the clean-clone .ci/run on 39b0185). Over every code and control voltage the slope is 0.99 to 1.13 times the current, and what remains is a step of a few tenths of a femtocoulomb within 60 ps of zero error that a longer reset does not remove (pump_transfer_slope, pending). The 12 mismatch samples span -55.3 to 80.9, -83.0 to 110.4 and -33.8 to 68.5 ps (same run), about half again wider than with the short reset, and a longer reset of 0.54 to 0.84 ns missed the mismatch row at ss (failure note on the long reset at the slow corner).
     - bandwidth_min, bandwidth_max, peaking, typical_filter_bandwidth_max, static_phase_error_mismatch, static_phase_error_mismatch_corners; pump_slope_ratio_codeC_lo, _mid and _hi printed by blocks; tests/test_pump_width.py
   * - RV26
     - The drawn pump kicked 14.8, 14.5 and 14.9 fC into a held out at every enable, from 7.92 fF between cp_en and out, and icp1 ran beside dump with 8.25 fF.
     - medium
     - The risers are reordered so that out and dump each run between two supply lines over their whole length, with the code logic and cp_en furthest out, and no switching net runs beside a bias line. The script stops on a track order that breaks these rules. The coupling from out and dump to every digital port is 0.06 to 0.10 fF, printed by the pump figures. The enable kick into the filter is -0.08, 0.02 and -0.03 fC and the worst code-switch kick into a held out -0.28, -0.29 and -0.31 fC at tt, ss and ff (make pump-figures on c2889bb). The last 0.84 fC came from cp_en beside vbpc and cp_off beside vbn (failure note on the enable kick of the drawn pump). The drawing grew to 12924 um2.
     - cp_kick_fc and cp_code_kick printed by blocks; the coupling, enable kick and code-switch kick of make pump-figures; tests/test_pump_figures.py; charge_pump_cascode_bias
   * - RV27
     - The logic acquires at code 11 on a transfer measured at code 01 and scaled by the ratio of currents, and the switch from 11 to the register's code at lock carried no charge.
     - medium
     - cp_transfer runs at one code, and the blocks bench runs it at codes 00 to 11 side by side at every corner. The plant takes the table of the code its controls give and stops with an error naming a missing code. cp_code_kick measures the charge of the switch from 11 to 00, 01 and 10 into a held out at three control voltages, and the plant adds it at the switch. Scaling code 01's table had put the slope within 2.4 to 3.6 % of the other codes' own, but not their zeros (2.7 to 13.5 ps at 2vdd/3 on the old detector). A switch into code 11 is not measured, and the plant adds no charge for it.
     - relock, cold_start, temperature_ramp; tests/test_plant.py, tests/test_pump_transfer.py and tests/test_pump_code_kick.py
   * - RV28
     - The loop's gain goes as 1/Rd and with the V-to-I's Gm/I over the window and temperature, and the clamp allows 1.33 times the mid-rail current at 125 C, so the bandwidth spreads by about two to one over the codes reached.
     - high
     - The V-to-I's second input, over two gate-source drops, adds gain in the upper window, and the filter is re-centred (12.7 kOhm, one C2 unit). Resting lock points give 0.916 to 1.90 MHz, 2.18 dB peaking (clean-clone CI, e7416ba).
     - bandwidth_min, bandwidth_after_search_min, bandwidth_reached_min, bandwidth_max, peaking and their after-search and codes-reached rows; crossings:loop:peaking, crossings:loop:bandwidth_min and crossings:loop:bandwidth_max (pending)
   * - RV29
     - Relock rests on the mid-rail preset, C1's charge through R and about 1 us of fixed time, not on the bandwidth.
     - medium
     - Open. It is taken by the work on fast relock. Relock is 2.38, 2.50 and 2.16 us at tt, ss and ff with the linear pump (blocks bench of the clean-clone .ci/run on 39b0185), and relock_fast (1.5 us) is missed.
     - relock, relock_fast
