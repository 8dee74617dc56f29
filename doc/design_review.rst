Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who had only the requirements and the plan, and again later on the plan and the specification alone. Each fault below was shown on a concrete case. The fixes are in the plan and in the first-cut circuits. No limit was eased.

"Covered by" names the sign-off row or run that must show the fault gone. A name without a colon is a row of signoff/pending, where that run is not built yet.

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
     - temperature_ramp (pending), ring drift at fixed codes from the blocks bench
   * - DR2
     - With a bank unit of 0.13 C0, band 15 at mid-rail stayed near 490 MHz and the search for N = 16 set cal_fail at a fast corner.
     - high
     - Unit 0.18 C0. Band 15 at mid-rail at most 465 MHz at the fastest corner, band 0 at least 1.04 GHz at the slowest.
     - range_low, range_high, band_overlap; f_band0_mid_mhz and f_band15_mid_mhz printed by blocks; cold_start (pending)
   * - DR3
     - A model started exactly on frequency disagreed with a transistor loop that started 0.3 % off by 40 to 50 % of the step.
     - high
     - The transistor loop runs 100 ns with the pump off, and the model starts from the frequency and the first phase error measured there.
     - model_agreement
   * - DR4
     - Tracking on the range thresholds and a held vctrl after a long standby gave 3.0 to 3.45 us relock.
     - high
     - A tracking window at 0.45 and 0.55 vdd, a second comparator pair, lock after 16 cycles of phase_ok and equal counts.
     - relock, relock_fast (pending)
   * - DR5
     - A slow residual error never set lock_lost, and with ref stopped locked stayed high.
     - medium
     - A running count difference since lock, and an fdiv-domain watchdog that tri-states the pump.
     - model_with_logic (pending)
   * - DR6
     - At ss, -40 C, 1.71 V the V-to-I input was near cut-off at vdd/3, and bandwidth fell to 0.65 MHz.
     - medium
     - The input keeps gm times Rd of at least 4 at vdd/3 at ss -40 C.
     - bandwidth_min, bandwidth_max, peaking; corner_crossings (pending)
   * - DR7
     - The divider was checked only below the frequency that the clamp allows, so a dropped pulse could latch the loop at the clamp.
     - medium
     - The divider must count right at 1.2 times the clamped ring maximum at the same corner.
     - divider_count
   * - DR8
     - The first filter gave 1.48 MHz nominal and reached 2.2 MHz at 1.46 times nominal gain.
     - high
     - R = 17 kOhm, C1 = 38 pF, C2 = 1.9 pF, 1.25 MHz nominal.
     - bandwidth_min, bandwidth_max, peaking
   * - DR9
     - The noise of the mirrored bias current was missing from the jitter budget and alone reached 12 to 20 ps.
     - high
     - Bias, V-to-I and trim noise in the budget, RC-filtered offset and trim mirrors, a last mirror at high overdrive.
     - jitter (pending), noise_estimate (pending)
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
     - logic_startup_settle, model_state (pending)
   * - R2.2
     - In standby the detector latches UP on the first reference edge. On exit it pumps up for most of a cycle and the loop must pull in a whole cycle.
     - high
     - The detector has an en input that holds both flip-flops reset. The loop bench holds it with the pump for the first 100 ns.
     - lock_typical (released together with the pump), logic_pfd_reset, model_state (pending)
   * - R2.3
     - A vctrl held through a long standby drifts by leakage to the edge of the tracking window, and the ring restarts 8 % off.
     - high
     - Standby exit always presets vctrl to mid-rail.
     - logic_standby_preset (pending)
