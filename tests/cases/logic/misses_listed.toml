[cases.tt.cold_start_n16]
reason = "band 11 picked where the plant's nearest is band 12"

[research.ss.calibrate_after_drift_to_top_trim]
reason = "cal_fail after the calibrate"
