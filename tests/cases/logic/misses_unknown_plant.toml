[research.ff.calibrate_after_drift_to_top_trim]
reason = "a plant that the bench does not run"
