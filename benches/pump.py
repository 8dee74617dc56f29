"""Detector and pump figures at one corner, and the reference spur from the locked bench."""

import math

from assure_lock.plant import ACQUIRE_CODE

REFERENCE_HZ = 32e6
IREF_SINK = "iref iref 0 {20u*vdd/1.8}"
DEFAULT_CODE = 1        # icp1 icp0 = 01, 20 uA
SWITCHED_TO = (0, 1, 2)  # codes that the acquisition code gives way to at lock


def _need(figures, names, deck):
    missing = [name for name in names if name not in figures]
    if missing:
        raise RuntimeError(f"{deck}: missing {', '.join(missing)}")
    return [figures[name] for name in names]


def detector(sim, icp):
    figures = {}
    timing, _ = sim.run(f"pfd_timing_{sim.corner}", sim.deck("pfd_timing"))
    names = [f"{side}_w{cycle}" for cycle in range(6) for side in ("up", "dn")]
    widths = dict(zip(names, _need(timing, names, "pfd_timing")))
    (window,) = _need(timing, ["ok_window"], "pfd_timing")
    (charge,) = _need(timing, ["q_level"], "pfd_timing")
    verdicts = _need(timing, ["ok_level", "ok_lag", "ok_small_lag", "ok_lead", "ok_small_lead"], "pfd_timing")
    expected = (1, 0, 1, 0, 1)

    # fdiv moved by +5 ps in cycle 4 and by -5 ps in cycle 5
    difference = [widths[f"up_w{cycle}"] - widths[f"dn_w{cycle}"] for cycle in range(6)]
    response = (difference[4] - difference[5]) / 2
    figures["pfd_reset_ps"] = 1e12 * (widths["up_w0"] + widths["dn_w0"] + widths["up_w1"] + widths["dn_w1"]) / 4
    figures["pfd_dead_zone_ps"] = max(0.0, 5.0 - 1e12 * response)
    # The two halves turn at different gate levels by design, so the skew that the loop sees is
    # taken from the charge at zero error, two cycles into the held output.
    figures["pfd_path_skew_ps"] = 1e12 * abs(charge / 2) / icp
    figures["pfd_ok_window_ns"] = 1e9 * window
    figures["pfd_ok_verdicts"] = float(all((level > sim.vdd / 2) == bool(want)
                                           for level, want in zip(verdicts, expected)))

    release, _ = sim.run(f"pfd_enable_{sim.corner}", sim.deck("pfd_enable"))
    held = _need(release, ["lag_up_held", "lag_dn_held", "lead_up_held", "lead_dn_held"], "pfd_enable")
    ok_held, start, error = _need(release, ["lag_ok_held", "lag_up_start", "true_error"], "pfd_enable")
    long_pulses = _need(release, ["lag_up_first", "lead_dn_first"], "pfd_enable")
    short_pulses = _need(release, ["lag_dn_first", "lead_up_first"], "pfd_enable")
    reset = figures["pfd_reset_ps"] * 1e-12
    excess = max(long_pulses) - error
    figures["pfd_release_excess_ps"] = 1e12 * excess
    figures["pfd_release_ok"] = float(max(held) < 0.1 * sim.vdd and ok_held < 0.1 * sim.vdd and start > 0
                                      and min(long_pulses) > error and excess < 1.5 * reset
                                      and max(short_pulses) < 1.5 * reset)
    return figures


def kick(sim):
    """vctrl step and filter charge when cp_en and pfd_en rise on idle inputs, 20 ns later."""
    figures, _ = sim.run(f"cp_kick_{sim.corner}", sim.deck("cp_kick"))
    step, charge, up, dn = _need(figures, ["cp_kick_mv", "cp_kick_fc", "kick_up_max", "kick_dn_max"], "cp_kick")
    if not (math.isfinite(step) and math.isfinite(charge)):
        raise ValueError(f"cp_kick: step {step} mV, charge {charge} fC")
    # a drive that rose means the detector fired, so the step would hold a pump pulse
    if max(up, dn) > 0.5 * sim.vdd:
        raise ValueError(f"cp_kick: up {up} V, dn {dn} V after enable on idle inputs")
    # Positive is charge into vctrl, raising it. The loop model adds it at every enable.
    return {"cp_kick_mv": step, "cp_kick_fc": charge}


def code_kick(sim):
    """Charge into a held out at vdd/3, vdd/2 and 2vdd/3 when icp switches from 11 to 00, 01 and 10 with the pump
    enabled and idle, less the same window without the switch, in fC (positive raises vctrl)."""
    figures, _ = sim.run(f"cp_code_kick_{sim.corner}", sim.deck("cp_code_kick"))
    sides = ("lo", "mid", "hi")
    copies = ("hold",) + tuple(f"to{code}" for code in SWITCHED_TO)
    charges = dict(zip([(side, copy) for side in sides for copy in copies],
                       _need(figures, [f"code_kick_{side}_{copy}_fc" for side in sides for copy in copies],
                             "cp_code_kick")))
    if not all(math.isfinite(value) for value in charges.values()):
        raise ValueError(f"cp_code_kick: charges {charges}")

    # every copy must reach its code, and a drive that rose means the detector fired
    for copy, code in [("hold", ACQUIRE_CODE)] + [(f"to{code}", code) for code in SWITCHED_TO]:
        bits = _need(figures, [f"code_kick_{copy}_icp0_v", f"code_kick_{copy}_icp1_v"], "cp_code_kick")
        for bit, level in enumerate(bits):
            want = (code >> bit) & 1
            if not abs(level - want * sim.vdd) < 0.1 * sim.vdd:
                raise ValueError(f"cp_code_kick: icp{bit} at {level} V in the copy that ends at code {code:02b}")
    (drive,) = _need(figures, ["code_kick_drive_max_v"], "cp_code_kick")
    if not drive < 0.5 * sim.vdd:
        raise ValueError(f"cp_code_kick: a drive reached {drive} V on idle inputs")

    return {f"cp_code_kick_to{code:02b}_{side}_fc": charges[side, f"to{code}"] - charges[side, "hold"]
            for code in SWITCHED_TO for side in sides}


def measure(sim):
    figures = {}

    # PUMP CURRENTS AND MATCH
    currents, _ = sim.run(f"cp_dc_{sim.corner}", sim.deck("cp_dc"), {"IREF": IREF_SINK})
    keys = ["cp_match_pct"] + [f"cp_i{side}_code{code}_ua" for code in range(4) for side in ("up", "dn")]
    figures.update(zip(keys, _need(currents, keys, "cp_dc")))
    figures["icp_up_ua"] = figures[f"cp_iup_code{DEFAULT_CODE}_ua"]
    figures["icp_dn_ua"] = figures[f"cp_idn_code{DEFAULT_CODE}_ua"]
    if not min(figures["icp_up_ua"], figures["icp_dn_ua"]) > 0:
        raise ValueError(f"cp_dc: pump currents {figures['icp_up_ua']}, {figures['icp_dn_ua']} uA")

    # DETECTOR WITH THE PUMP AS LOAD
    figures.update(detector(sim, 0.5e-6 * (figures["icp_up_ua"] + figures["icp_dn_ua"])))

    # OFF LEAKAGE AT 125 C
    hot, _ = sim.run(f"cp_dc_{sim.corner}_125C", sim.deck("cp_dc"), {"IREF": IREF_SINK}, temp=125)
    figures["cp_leak_na"] = max(_need(hot, ["cp_leak_on_na", "cp_leak_off_na"], "cp_dc at 125 C"))

    # TURN-ON KICK
    figures.update(kick(sim))

    # FILTER VALUES
    passives, _ = sim.run(f"cp_filter_{sim.corner}", sim.deck("cp_filter"))
    figures.update(zip(["filter_r_ohm", "filter_c1_f", "filter_c2_f"],
                       _need(passives, ["filter_r_ohm", "filter_c1_f", "filter_c2_f"], "cp_filter")))
    return figures


def balance(sim):
    """Charge balance of detector and pump at vdd/3, vdd/2 and 2vdd/3, as the lock offset that it implies."""
    figures, _ = sim.run(f"cp_offset_{sim.corner}", sim.deck("cp_offset"))
    keys = ["cp_offset_lo_ps", "cp_offset_mid_ps", "cp_offset_hi_ps", "cp_slope_ua"]
    return dict(zip(keys, _need(figures, keys, "cp_offset")))


def locked(sim):
    """Detector and pump in lock on the spur deck: the 32 MHz ripple of vctrl in volts (ripple_a1_v) and their
    power (power_uw)."""
    figures, _ = sim.run(f"spur_{sim.corner}", sim.deck("spur"))
    keys = ["ripple_a1_v", "power_uw"]
    return dict(zip(keys, _need(figures, keys, "spur")))


def spur(amplitude, kvco_hz_per_v):
    """Narrowband FM spur in dBc from the ripple's amplitude and the oscillator gain."""
    if not amplitude > 0 or not kvco_hz_per_v > 0:
        raise ValueError(f"spur: ripple {amplitude} V, Kvco {kvco_hz_per_v} Hz/V")
    return 20 * math.log10(kvco_hz_per_v * amplitude / (2 * REFERENCE_HZ))
