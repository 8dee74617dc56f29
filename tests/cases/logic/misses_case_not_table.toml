[research.tt]
calibrate_after_drift_to_top_trim = "a reason without its table"
