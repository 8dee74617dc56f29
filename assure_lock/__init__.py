"""assure-lock: measurement, model and bench support for the clock generator IP."""
