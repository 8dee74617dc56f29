# Forced codes locked outside the range window

With force_codes set, a range comparator counted toward a loss only with the trim at its end in that direction, as in normal operation. With tracking off a forced trim never moves, so a forced band could lock with vctrl outside the range window and hold it with no flag. Band 11 at N = 16 and trim 64 locked at 511.8 MHz with vctrl at 1.381 V and range_hi asserted, and locked stayed high (Design review, section Review of logic, model and corners, RV18).

Fix: with force_codes set and track_en clear, either range comparator asserted in lock is taken as the trim end. The logic sets trim_end and lock_lost and goes to fail with cal_fail, without a search, as a loss at the trim end does with forced codes. In the forced_codes_range_lock case band 11 and band 4 (vctrl at 0.446 V, range_lo) each fell to fail one cycle after lock, with trim_end set.
