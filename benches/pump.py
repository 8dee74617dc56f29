"""Detector and pump figures at one corner, and the reference spur from the locked bench."""

import math

REFERENCE_HZ = 32e6
IREF_SINK = "iref iref 0 {20u*vdd/1.8}"


def _need(figures, names, deck):
    missing = [name for name in names if name not in figures]
    if missing:
        raise RuntimeError(f"{deck}: missing {', '.join(missing)}")
    return [figures[name] for name in names]


def measure(sim):
    figures = {}

    # DETECTOR TIMING
    timing, _ = sim.run(f"pfd_timing_{sim.corner}", sim.deck("pfd_timing"))
    names = [f"{side}_w{cycle}" for cycle in range(6) for side in ("up", "dn")]
    widths = dict(zip(names, _need(timing, names, "pfd_timing")))
    up_delay, dn_delay, up_b_delay, dn_b_delay, ok_delay, ok_near, ok_lag = _need(
        timing, ["up_delay", "dn_delay", "up_b_delay", "dn_b_delay", "ok_delay", "ok_near", "ok_lag"], "pfd_timing")
    difference = [widths[f"up_w{cycle}"] - widths[f"dn_w{cycle}"] for cycle in range(6)]
    response = (difference[4] - difference[5]) / 2   # fdiv moved by +5 ps and -5 ps
    figures["pfd_reset_ps"] = 1e12 * (widths["up_w0"] + widths["dn_w0"]) / 2
    figures["pfd_dead_zone_ps"] = max(0.0, 5.0 - 1e12 * response)
    figures["pfd_path_skew_ps"] = 1e12 * max(abs(up_delay - dn_delay), abs(up_b_delay - dn_b_delay))
    figures["pfd_ok_delay_ns"] = 1e9 * ok_delay
    figures["pfd_ok_verdicts"] = float(ok_near > sim.vdd / 2 and ok_lag < sim.vdd / 2)

    # PUMP CURRENTS AND MATCH
    currents, _ = sim.run(f"cp_dc_{sim.corner}", sim.deck("cp_dc"), {"IREF": IREF_SINK})
    keys = ["cp_match_pct"] + [f"cp_i{side}_code{code}_ua" for code in range(4) for side in ("up", "dn")]
    figures.update(zip(keys, _need(currents, keys, "cp_dc")))

    # OFF LEAKAGE AT 125 C
    hot, _ = sim.run(f"cp_dc_{sim.corner}_125C", sim.deck("cp_dc"), {"IREF": IREF_SINK}, temp=125)
    figures["cp_leak_na"] = max(_need(hot, ["cp_leak_on_na", "cp_leak_off_na"], "cp_dc at 125 C"))

    # FILTER VALUES
    passives, _ = sim.run(f"cp_filter_{sim.corner}", sim.deck("cp_filter"))
    figures.update(zip(["filter_r_ohm", "filter_c1_f", "filter_c2_f"],
                       _need(passives, ["filter_r_ohm", "filter_c1_f", "filter_c2_f"], "cp_filter")))
    return figures


def spur(sim, kvco_hz_per_v):
    """Narrowband FM spur in dBc from the 32 MHz ripple of vctrl in lock."""
    figures, _ = sim.run(f"spur_{sim.corner}", sim.deck("spur"))
    (amplitude,) = _need(figures, ["ripple_a1_v"], "spur")
    if not amplitude > 0 or not kvco_hz_per_v > 0:
        raise ValueError(f"spur: ripple {amplitude} V, Kvco {kvco_hz_per_v} Hz/V")
    return 20 * math.log10(kvco_hz_per_v * amplitude / (2 * REFERENCE_HZ))
