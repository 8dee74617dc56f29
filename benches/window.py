THRESHOLDS = ("range_lo", "track_lo", "track_hi", "range_hi")
FRACTIONS = {"range_lo": 1 / 3, "track_lo": 0.45, "track_hi": 0.55, "range_hi": 2 / 3}
HOT = 125.0


def need(figures, name, deck):
    if name not in figures:
        raise RuntimeError(f"{deck}: figure {name} missing")
    return figures[name]


def worst(values):
    """The value of largest magnitude, sign kept."""
    return max(values, key=abs)


def measure(sim):
    result = {}

    # PRESET FROM BOTH RAILS AND RELEASE
    figures, _ = sim.run("control_ref_preset", sim.deck("control_ref_preset"))
    result["preset_settle_ns"] = max(need(figures, f"preset_settle_{start}_ns", "control_ref_preset")
                                     for start in ("lo", "hi"))
    result["preset_error_mv"] = worst([need(figures, f"preset_error_{node}_{start}_mv", "control_ref_preset")
                                       for node in ("vctrl", "vc1") for start in ("lo", "hi")])
    result["release_step_mv"] = need(figures, "release_final_mv", "control_ref_preset")
    result["release_peak_mv"] = worst([need(figures, "release_peak_mv", "control_ref_preset"),
                                       need(figures, "release_dip_mv", "control_ref_preset")])
    result["preset_supply_ma"] = need(figures, "preset_supply_ma", "control_ref_preset")

    # SWITCH LEAKAGE, AT THE CORNER AND AT 125 C
    for suffix, temp in (("", None), ("_hot", HOT)):
        name = "control_ref_leak" + suffix
        figures, _ = sim.run(name, sim.deck("control_ref_leak"), temp=temp)
        vctrl = need(figures, "leak_vctrl_na", name)
        vc1 = need(figures, "leak_vc1_na", name)
        result[f"preset_leak{suffix}_na"] = vctrl + vc1
        if not suffix:
            result["control_ref_supply_ua"] = need(figures, "supply_ua", name)

    # TRIP POINTS, HYSTERESIS, KICKBACK, POWER
    figures, _ = sim.run("comparator_trip", sim.deck("comparator_trip"))
    vdd = sim.vdd
    trips = {}
    for threshold in THRESHOLDS:
        up = need(figures, f"{threshold}_up", "comparator_trip")
        down = need(figures, f"{threshold}_dn", "comparator_trip")
        tap = need(figures, f"tap_{threshold}", "comparator_trip")
        if not down < up:
            raise RuntimeError(f"comparator_trip: {threshold} trips inverted ({down} >= {up})")
        trips[threshold] = (up, down)
        result[f"trip_{threshold}_up_v"] = up
        result[f"trip_{threshold}_dn_v"] = down
        result[f"hysteresis_{threshold}_mv"] = (up - down) * 1e3
        result[f"trip_{threshold}_offset_mv"] = ((up + down) / 2 - FRACTIONS[threshold] * vdd) * 1e3
        result[f"tap_{threshold}_error_mv"] = (tap - FRACTIONS[threshold] * vdd) * 1e3
    result["hysteresis_min_mv"] = min(result[f"hysteresis_{t}_mv"] for t in THRESHOLDS)
    result["hysteresis_max_mv"] = max(result[f"hysteresis_{t}_mv"] for t in THRESHOLDS)

    # one edge on each ramp: the second edge falls on the way down, the third is power-down at 740 us
    for output in ("rlo", "tlo", "thi", "rhi"):
        if need(figures, f"edge2_{output}", "comparator_trip") < 380e-6:
            raise RuntimeError(f"comparator_trip: {output} toggled twice on the rising ramp")
    for output in ("rlo", "tlo"):
        if need(figures, f"edge3_{output}", "comparator_trip") < 739e-6:
            raise RuntimeError(f"comparator_trip: {output} toggled twice on the falling ramp")

    result["kickback_mv"] = need(figures, "kick_max", "comparator_trip") * 1e3
    result["comparator_power_uw"] = -need(figures, "icmp", "comparator_trip") * vdd * 1e6
    result["comparator_power_pd_uw"] = -need(figures, "icmp_pd", "comparator_trip") * vdd * 1e6
    result["output_pd_v"] = need(figures, "out_pd", "comparator_trip")

    # RESPONSE TO 20 MV OVERDRIVE
    values = {}
    for threshold, (up, down) in trips.items():
        values[f"{threshold.upper()}_UP"] = f"{up:.6f}"
        values[f"{threshold.upper()}_DN"] = f"{down:.6f}"
    figures, _ = sim.run("comparator_step", sim.deck("comparator_step"), values)
    for threshold in THRESHOLDS:
        for edge in ("up", "dn"):
            result[f"response_{threshold}_{edge}_ns"] = need(figures, f"resp_{threshold}_{edge}", "comparator_step") * 1e9
    result["response_max_ns"] = max(result[f"response_{t}_{e}_ns"] for t in THRESHOLDS for e in ("up", "dn"))
    return result


if __name__ == "__main__":
    import argparse
    from pathlib import Path

    from assure_lock.spice import Simulator
    from benches.dev import CORNERS, ROOT

    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--temp", type=float)
    args = parser.parse_args()
    vdd, temp = CORNERS[args.corner]
    tag = args.corner + ("" if args.temp is None else f"_{args.temp:g}C")
    folder = ROOT / "build" / "dev" / "runs" / f"window_{tag}"
    folder.mkdir(parents=True, exist_ok=True)
    header = ROOT / "build" / "dev" / f"header_{args.corner}.spice"
    if args.temp is not None:
        text = Path(header).read_text().replace(f".temp {temp}", f".temp {args.temp:g}")
        header = folder / "header.spice"
        header.write_text(text)
    netlist = folder / "cells.spice"
    netlist.write_text("".join(path.read_text() for path in sorted((ROOT / "build" / "cells").glob("*.spice"))))
    sim = Simulator(header, netlist, folder, args.corner, vdd, temp if args.temp is None else args.temp)
    for key, value in measure(sim).items():
        print(f"{key} = {value:.6g}")
