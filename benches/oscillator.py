"""Oscillator sweep: v2i and ring tuning over bands, control voltage, trim and temperature."""

import argparse
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from assure_lock.measure import band_overlap_pct
from assure_lock.spice import SimulationError

WORKERS = 8         # threads; the simulator caps the runs at once
BANDS = range(16)
WINDOW = (1 / 3, 1 / 2, 2 / 3)  # control points, fractions of vdd
TRACKING = (0.45, 0.55)
MID = 0.5
STEPS = ((0, 1), (31, 32), (63, 64), (95, 96), (126, 127))
TARGETS_MHZ = (992, 512)
RANGE_TEMPS = (-40.0, 27.0, 125.0)
DRIVERS = ("v2i", "bias")  # schematic cells that drive the drawn ring in its own bench
CYCLES = 17  # simulated cycles, at 0.9 of the expected frequency


class MissingFigure(RuntimeError):
    pass


def _name(tag, temp, band, trim, fraction):
    return f"ring_{tag}_{temp:g}C_b{band}_t{trim}_v{fraction * 1000:.0f}"


def _job(sim, tag, temp, band, trim, fraction, guess, window=1):
    """One ring_tune run; guess is the expected frequency in Hz, window stretches the run."""
    name = _name(tag, temp, band, trim, fraction)
    values = dict(BAND=band, TRIM=trim, VCTRL=f"{fraction * sim.vdd:.5f}",
                  FMAX=f"{guess:.5g}", TSTOP=f"{window * CYCLES / (0.9 * guess):.5g}")
    try:
        figures, _ = sim.run(name, sim.deck("ring_tune"), values, temp=temp)
    except SimulationError:
        # a guess far too high leaves too few cycles, so retry once with a long window
        values["TSTOP"] = f"{3 * CYCLES / (0.9 * guess):.5g}"
        figures, _ = sim.run(name, sim.deck("ring_tune"), values, temp=temp)
    for key in ("freq", "power"):
        if key not in figures:
            raise MissingFigure(f"{name}: no {key}")
    return figures["freq"], figures["power"]


def _run_all(sim, tag, jobs):
    """jobs: {key: (temp, band, trim, fraction, guess, window)} -> {key: (freq, power)}"""
    # two different runs under one name would share a run folder at once
    named = {}
    for args in jobs.values():
        name = _name(tag, *args[:4])
        if named.setdefault(name, args) != args:
            raise ValueError(f"{name}: two different runs under one name, {named[name]} and {args}")
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {key: pool.submit(_job, sim, tag, *args) for key, args in jobs.items()}
        return {key: future.result() for key, future in futures.items()}


def _first_guess(band):
    # near the fast corner, so the step holds at every corner and the doubled window holds enough cycles
    return 1.8e9 / (1 + 0.22 * band)


def creep(sim, band):
    """Change of frequency at mid-rail and trim 64 from 50 ns to 2 us after the ring starts, in percent."""
    # 25 points a cycle: the two windows share the step's error, and a creep of 0.005 % still shows
    figures, _ = sim.run(f"ring_creep_b{band}", sim.deck("ring_creep"),
                         {"BAND": band, "FMAX": f"{1.2 * _first_guess(band):.5g}", "POINTS": 25})
    for key in ("f_early", "f_late", "creep_pct"):
        if key not in figures:
            raise MissingFigure(f"ring_creep_b{band}: no {key}")
    return figures


def measure(sim, temps=None):
    temps = [sim.temp] if temps is None else list(temps)
    own = sim.temp if sim.temp in temps else temps[0]

    # FIRST ESTIMATE AT MID-RAIL
    estimate = _run_all(sim, "estimate", {b: (own, b, 64, MID, _first_guess(b), 2) for b in BANDS})

    # TUNING TABLE
    # All points of one band share one step, set for its top of window, and one window. The other
    # temperatures need only the window's ends and mid-rail for the drift and the model's fit.
    jobs = {}
    for t in temps:
        points = WINDOW + TRACKING if t == own else WINDOW
        for b in BANDS:
            for fraction in points:
                jobs[(t, b, fraction)] = (t, b, 64, fraction, 1.15 * estimate[b][0], 1.3)
    table = _run_all(sim, "table", jobs)
    mid = {(t, b): table[(t, b, MID)] for t in temps for b in BANDS}
    f_table = {(b, round(fraction * sim.vdd, 5), t): table[(t, b, fraction)][0]
               for (t, b, fraction) in table}

    # KV, SPAN AND OVERLAP
    vdd = sim.vdd
    kv = {}
    for b in BANDS:
        low, high = table[(own, b, TRACKING[0])][0], table[(own, b, TRACKING[1])][0]
        kv[b] = (high - low) / ((TRACKING[1] - TRACKING[0]) * vdd) / table[(own, b, MID)][0]
    span_pct, overlap_pct = {}, []
    for t in temps:
        for b in BANDS:
            bottom, top = table[(t, b, WINDOW[0])][0], table[(t, b, WINDOW[-1])][0]
            span_pct[(b, t)] = 100 * (top - bottom) / table[(t, b, MID)][0]
        spans = [(table[(t, b, WINDOW[0])][0], table[(t, b, WINDOW[-1])][0]) for b in BANDS]
        overlap_pct.append(band_overlap_pct(spans))

    # TRIM STEPS AND RANGE
    # Every code of one band and threshold runs with the same step and window, so that
    # the 0.3 % differences are not lost in the spread between differently timed runs.
    mid_own = {b: mid[(own, b)][0] for b in BANDS}
    trim_bands = sorted({min(BANDS, key=lambda b: abs(mid_own[b] - target * 1e6)) for target in TARGETS_MHZ})
    jobs = {}
    for b in trim_bands:
        for fraction in TRACKING:
            guess = 1.25 * table[(own, b, fraction)][0]
            for pair in STEPS:
                for code in pair:
                    jobs[(b, fraction, code)] = (own, b, code, fraction, guess, 1.75)
        for code in (0, 63, 64, 127):
            jobs[(b, MID, code)] = (own, b, code, MID, 1.25 * mid_own[b], 1.75)
    for t in temps:
        jobs[("clamp", t)] = (t, 0, 127, 1.0, 1.5 * mid[(t, 0)][0], 2)
    trims = _run_all(sim, "trim", jobs)
    steps = {}
    for b in trim_bands:
        for fraction in TRACKING:
            for low, high in STEPS:
                f_low, f_high = trims[(b, fraction, low)][0], trims[(b, fraction, high)][0]
                steps[(b, fraction, low)] = 100 * (f_high - f_low) / f_low
    lsb_pct = {b: 100 * (trims[(b, MID, 64)][0] / trims[(b, MID, 63)][0] - 1) for b in trim_bands}
    trim_low_pct = {b: 100 * (trims[(b, MID, 0)][0] / trims[(b, MID, 64)][0] - 1) for b in trim_bands}
    trim_high_pct = {b: 100 * (trims[(b, MID, 127)][0] / trims[(b, MID, 64)][0] - 1) for b in trim_bands}

    # TEMPERATURE DRIFT AT FIXED CODES
    # half the full swing over temperature, as a share of its centre
    drift = 0.0
    for b in BANDS:
        for fraction in WINDOW:
            values = [table[(t, b, fraction)][0] for t in temps]
            drift = max(drift, (max(values) - min(values)) / (max(values) + min(values)))

    # POWER NEAR 992 MHZ
    nearest = min(BANDS, key=lambda b: abs(mid_own[b] - 992e6))

    bottoms = [table[(t, 15, WINDOW[0])][0] for t in temps]
    tops = [table[(t, 0, WINDOW[-1])][0] for t in temps]
    return {
        "f_table": f_table,
        "kv_mid": kv,
        "kv_min": min(kv.values()),
        "kv_max": max(kv.values()),
        "span_pct": span_pct,
        "span_min_pct": min(span_pct.values()),
        "span_max_pct": max(span_pct.values()),
        "f_lowest_mhz": max(bottoms) / 1e6,
        "f_highest_mhz": min(tops) / 1e6,
        "band_overlap_pct": min(overlap_pct),
        "trim_bands": trim_bands,
        "trim_steps_pct": steps,
        "trim_step_pct": max(abs(v) for v in steps.values()),
        "trim_lsb_pct": lsb_pct,
        "trim_low_pct": trim_low_pct,
        "trim_high_pct": trim_high_pct,
        "f_band0_mid_mhz": mid_own[0] / 1e6,
        "f_band15_mid_mhz": mid_own[15] / 1e6,
        "f_band0_mid_min_mhz": min(mid[(t, 0)][0] for t in temps) / 1e6,
        "f_band15_mid_max_mhz": max(mid[(t, 15)][0] for t in temps) / 1e6,
        "f_clamp_mhz": max(trims[("clamp", t)][0] for t in temps) / 1e6,
        "f_clamp_by_temp_mhz": {t: trims[("clamp", t)][0] / 1e6 for t in temps},
        "trim_table": {(key[0], round(key[1] * vdd, 5), key[2]): value[0]
                       for key, value in trims.items() if key[0] != "clamp"},
        "drift_pct": 100 * drift,
        "power_band": nearest,
        "power_mw": mid[(own, nearest)][1] * 1e3,
    }


def clamp(sim, temps=RANGE_TEMPS):
    """The clamped maximum (band 0, trim 127, vctrl at vdd) at each temperature, in Hz, with the same
    first guess from band 0 at mid-rail that the sweep uses."""
    estimate = _run_all(sim, "clamp_estimate", {t: (t, 0, 64, MID, _first_guess(0), 2) for t in temps})
    runs = _run_all(sim, "clamp", {t: (t, 0, 127, 1.0, 1.5 * estimate[t][0], 2) for t in temps})
    return {t: runs[t][0] for t in temps}


def range_ends(sim):
    """Band 0 at 2vdd/3 and band 15 at vdd/3 over temperature, and both bands at mid-rail at the corner's own."""
    jobs = {}
    for t in RANGE_TEMPS:
        jobs[("top", t)] = (t, 0, 64, WINDOW[-1], _first_guess(0), 2)
        jobs[("bottom", t)] = (t, 15, 64, WINDOW[0], _first_guess(15), 2)
    jobs["band0"] = (sim.temp, 0, 64, MID, _first_guess(0), 2)
    jobs["band15"] = (sim.temp, 15, 64, MID, _first_guess(15), 2)
    runs = _run_all(sim, "range", jobs)
    return {
        "f_highest_mhz": min(runs[("top", t)][0] for t in RANGE_TEMPS) / 1e6,
        "f_lowest_mhz": max(runs[("bottom", t)][0] for t in RANGE_TEMPS) / 1e6,
        "f_band0_mid_mhz": runs["band0"][0] / 1e6,
        "f_band15_mid_mhz": runs["band15"][0] / 1e6,
        "power_band0_mw": runs["band0"][1] * 1e3,
    }


def bench(sim):
    """The drawn ring's bench: signoff hands the ring alone, so the V-to-I and bias come from their schematics."""
    cells = sim.root / "build" / "cells"
    missing = [name for name in DRIVERS if not (cells / f"{name}.spice").exists()]
    if missing:
        raise FileNotFoundError(f"schematic netlists {missing} not built in {cells}: run make netlists")
    netlist = sim.workdir / "ring_with_drivers.spice"
    netlist.write_text(sim.netlist.read_text() + "".join((cells / f"{name}.spice").read_text() for name in DRIVERS))
    sim.netlist = netlist
    return range_ends(sim)


def main(argv=None):
    """The range ends at one corner on the development headers and the current netlists."""
    from benches.dev import CORNERS, simulator

    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--ring", help="ring netlist in place of the schematic, for example build/extracted/ring.spice")
    args = parser.parse_args(argv)

    tag = "schematic" if args.ring is None else Path(args.ring).stem
    folder = Path(__file__).resolve().parent.parent / "build" / "oscillator" / f"{tag}_{args.corner}"
    sim = simulator(args.corner, folder, args.ring, workers=WORKERS)
    for key, value in range_ends(sim).items():
        print(f"{key} = {value:.6g}")


if __name__ == "__main__":
    main()
