"""Oscillator gain from a small vctrl step on the transistor v2i and ring, at the loop's time scale."""

import numpy as np

from assure_lock import measure

STEP_TIME = 60e-9
WINDOW = 30e-9              # ring edges counted on either side of the step
DELAY = 10e-9               # vctrl settles in about 3 ns through the source
STOP = STEP_TIME + DELAY + WINDOW + 2e-9
VOLTAGE_STEP = 5e-3
TIME_STEP = 20e-12


def _mean(time, value, start, stop):
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    return float(np.trapezoid(np.interp(t, time, value), t) / (stop - start))


def window_figures(time, vctrl, ring, level, start, stop):
    """Ring frequency over the whole periods in [start, stop) and the mean vctrl over the same span."""
    time, vctrl = measure._arrays(time, vctrl)
    _, ring = measure._arrays(time, ring)
    if not time[0] <= start < stop <= time[-1]:
        raise measure.MeasurementError(f"window {start * 1e9:.1f} to {stop * 1e9:.1f} ns outside the waveform")
    edges = measure.crossings(time, ring, level)
    inside = edges[(edges >= start) & (edges < stop)]
    if inside.size < 3:
        raise measure.MeasurementError(f"only {inside.size} ring edges in {start * 1e9:.1f} to {stop * 1e9:.1f} ns")
    return (inside.size - 1) / (inside[-1] - inside[0]), _mean(time, vctrl, inside[0], inside[-1])


def step_gain(time, vctrl, ring, level, step_time=STEP_TIME, window=WINDOW, delay=DELAY):
    """Kvco from the window before step_time and the window from step_time + delay."""
    f_before, v_before = window_figures(time, vctrl, ring, level, step_time - window, step_time)
    f_after, v_after = window_figures(time, vctrl, ring, level, step_time + delay, step_time + delay + window)
    if abs(v_after - v_before) < 1e-4:
        raise measure.MeasurementError(f"vctrl moved {abs(v_after - v_before) * 1e3:.3f} mV, too little to read a gain")
    return {
        "kvco": (f_after - f_before) / (v_after - v_before),
        "f_before": f_before,
        "f_after": f_after,
        "v_before": v_before,
        "v_after": v_after,
    }


def run(sim, band, trim, vctrl, target, settle=0, name="kvco"):
    """One run of the kvco_step deck, vctrl moved from vctrl to target at STEP_TIME: time, vctrl and p1."""
    values = dict(BAND=band, TRIM=trim, SETTLE=settle, VCTRL=f"{vctrl:.6f}", VSTEP=f"{target:.6f}",
                  STEP_TIME=f"{STEP_TIME:.6e}", STEP_END=f"{STEP_TIME + 100e-12:.6e}",
                  STEP=f"{TIME_STEP:.3e}", STOP=f"{STOP:.6e}")
    _, folder = sim.run(name, sim.deck("kvco_step"), values)
    time, (v, ring) = measure.read_wrdata(folder / "kvco.txt", 2)
    return time, v, ring


def measure_kvco(sim, band, trim, vctrl, step=VOLTAGE_STEP, settle=0):
    """Kvco in Hz/V at vctrl: mean of a step up and a step down of the same size."""
    level = sim.vdd / 2
    up = step_gain(*run(sim, band, trim, vctrl - step / 2, vctrl + step / 2, settle, f"kvco_up_s{settle}"), level)
    down = step_gain(*run(sim, band, trim, vctrl + step / 2, vctrl - step / 2, settle, f"kvco_down_s{settle}"), level)
    return {
        "kvco": 0.5 * (up["kvco"] + down["kvco"]),
        "kvco_up": up["kvco"],
        "kvco_down": down["kvco"],
        "frequency": 0.25 * (up["f_before"] + up["f_after"] + down["f_before"] + down["f_after"]),
    }


def static_gain(sim, band, trim, vctrl, step=VOLTAGE_STEP):
    """The same deck and windows with vctrl held, at vctrl - step / 2 and vctrl + step / 2."""
    start, stop = STEP_TIME + DELAY, STEP_TIME + DELAY + WINDOW
    level = sim.vdd / 2
    f_low, v_low = window_figures(*run(sim, band, trim, vctrl - step / 2, vctrl - step / 2, name="kvco_static_low"),
                                  level, start, stop)
    f_high, v_high = window_figures(*run(sim, band, trim, vctrl + step / 2, vctrl + step / 2, name="kvco_static_high"),
                                    level, start, stop)
    return (f_high - f_low) / (v_high - v_low)


def cycle_gain(time, vctrl, fdiv_edges, ndiv):
    """Kvco inside a loop: ring frequency of each fdiv period against the mean vctrl over that period."""
    time, vctrl = measure._arrays(time, vctrl)
    edges = np.asarray(fdiv_edges, dtype=float)
    if edges.size < 4 or np.any(np.diff(edges) <= 0) or edges[0] < time[0] or edges[-1] > time[-1]:
        raise measure.MeasurementError("need four or more increasing fdiv edges inside the waveform")
    frequencies = ndiv / np.diff(edges)
    controls = np.array([_mean(time, vctrl, start, stop) for start, stop in zip(edges[:-1], edges[1:])])
    if np.ptp(controls) < 1e-4:
        raise measure.MeasurementError("vctrl hardly moves over these periods")
    slope, _ = np.polyfit(controls, frequencies, 1)
    return float(slope)


KICK_TIME = 40e-9
KICK_WIDTH = 1e-9           # a pump pulse of a 1 ns phase error
KICK_STOP = 200e-9


def _phase(edges, time):
    return np.interp(time, edges, np.arange(edges.size))


def kick_gain(reference, kicked, level, start=KICK_TIME, stop=KICK_STOP):
    """Kvco from two runs that differ only by a charge into vctrl at start.

    Each run is (time, vctrl, ring). The extra ring cycles by stop, over the integral of the extra vctrl
    from start to stop, is the gain that the loop sees, and the slow drift of the ring cancels.
    """
    waves = []
    for time, vctrl, ring in (reference, kicked):
        time, vctrl = measure._arrays(time, vctrl)
        _, ring = measure._arrays(time, ring)
        if not time[0] < start < stop <= time[-1]:
            raise measure.MeasurementError("the run does not cover the kick and the read-out")
        edges = measure.crossings(time, ring, level)
        if edges.size < 3 or edges[0] > start or edges[-1] < stop:
            raise measure.MeasurementError("the ring does not run over the kick and the read-out")
        waves.append((time, vctrl, edges))
    (t0, v0, e0), (t1, v1, e1) = waves
    before0, before1 = e0[e0 < start - 1e-9], e1[e1 < start - 1e-9]
    if before0.size != before1.size or np.max(np.abs(before0 - before1)) > 1e-12:
        raise measure.MeasurementError("the two runs differ before the kick")
    cycles = _phase(e1, stop) - _phase(e0, stop)
    area = (_mean(t1, v1, start, stop) - _mean(t0, v0, start, stop)) * (stop - start)
    if abs(area) < 1e-14:
        raise measure.MeasurementError("the kick hardly moves vctrl")
    return {"kvco": cycles / area, "cycles": cycles, "area": area}


def run_kick(sim, band, trim, vctrl, current, name):
    values = dict(BAND=band, TRIM=trim, SETTLE=0, VCTRL=f"{vctrl:.6f}", KICK=f"{current:.6e}",
                  KICK_TIME=f"{KICK_TIME:.6e}", KICK_WIDTH=f"{KICK_WIDTH:.6e}",
                  STEP=f"{TIME_STEP:.3e}", STOP=f"{KICK_STOP + 2e-9:.6e}")
    _, folder = sim.run(name, sim.deck("kvco_kick"), values)
    time, (v, ring) = measure.read_wrdata(folder / "kick.txt", 2)
    return time, v, ring


def measure_kick(sim, band, trim, vctrl, current):
    """Kvco in Hz/V at vctrl from a pump pulse of either sign against a run without one."""
    level = sim.vdd / 2
    reference = run_kick(sim, band, trim, vctrl, 0.0, "kick_none")
    up = kick_gain(reference, run_kick(sim, band, trim, vctrl, current, "kick_up"), level)
    down = kick_gain(reference, run_kick(sim, band, trim, vctrl, -current, "kick_down"), level)
    return {"kvco": 0.5 * (up["kvco"] + down["kvco"]), "kvco_up": up["kvco"], "kvco_down": down["kvco"]}
