"""Model parameters of one corner from block figures."""

import math

import numpy as np

SETTLED_SHARE = 0.01        # settle times are read to 1 % of the final value
PRESET_ERROR = 1e-3         # V, the preset settling figure is read to 1 mV
FIT_FROM = 0.75             # share of the settle time from which the release run is fitted


class FitError(ValueError):
    pass


def read_table(path):
    """Two columns of wrdata output: x, y."""
    rows = []
    for number, line in enumerate(open(path), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            rows.append([float(fields[0]), float(fields[1])])
        except (ValueError, IndexError) as error:
            raise FitError(f"{path}:{number}: cannot read {line.strip()!r}") from error
    if len(rows) < 3:
        raise FitError(f"{path}: {len(rows)} rows")
    return np.array(rows).T


def read_columns(path, count):
    """wrdata output of count vectors over one time axis: the times and a row for each vector."""
    rows = []
    for number, line in enumerate(open(path), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2 * count:
            raise FitError(f"{path}:{number}: {len(fields)} columns for {count} vectors")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise FitError(f"{path}:{number}: cannot read {line.strip()!r}") from error
        if any(values[2 * k] != values[0] for k in range(count)):
            raise FitError(f"{path}:{number}: vectors on different time points")
        rows.append([values[0]] + values[1::2])
    if len(rows) < 3:
        raise FitError(f"{path}: {len(rows)} rows")
    table = np.array(rows).T
    return table[0], table[1:]


def log_quadratic(currents, frequencies):
    """ln f = a + b x + c x^2 with x = ln I by least squares, exact through three points; returns a, b, c,
    the span of x and the largest relative error of the fit."""
    currents = np.asarray(currents, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if currents.size < 3 or currents.size != frequencies.size:
        raise FitError(f"{currents.size} currents for {frequencies.size} frequencies")
    if np.any(currents <= 0) or np.any(frequencies <= 0):
        raise FitError("currents and frequencies must be positive")
    x = np.log(currents)
    c, b, a = np.polyfit(x, np.log(frequencies), 2)
    law = RingLaw(a, b, c, x.min(), x.max())
    error = np.max(np.abs(np.exp([law.log_frequency(value) for value in x]) / frequencies - 1))
    if law.slope(x.min()) <= 0 or law.slope(x.max()) <= 0:
        raise FitError(f"ring law falls with current over {currents.min():.3g} to {currents.max():.3g} A")
    return float(a), float(b), float(c), float(x.min()), float(x.max()), float(error)


class RingLaw:
    """ln f against x = ln I: a quadratic over the fitted span of x, and straight on with its end slopes outside,
    so that the ring never slows with more current."""

    def __init__(self, a, b, c, low, high):
        self.a, self.b, self.c, self.low, self.high = a, b, c, low, high

    def slope(self, x):
        return self.b + 2 * self.c * x

    def log_frequency(self, x):
        edge = min(max(x, self.low), self.high)
        return self.a + self.b * edge + self.c * edge * edge + self.slope(edge) * (x - edge)


def settled_current(vgrid, base, top, vctrl, trim):
    """Starve current at a code, linear between the tables at trim 0 and 127."""
    low = np.interp(vctrl, vgrid, base)
    return low + trim / 127 * (np.interp(vctrl, vgrid, top) - low)


RING_LAW = ("a", "b", "c", "low", "high")


def ring_fit(temps, vgrid, base, top, points, bands=range(16)):
    """points: {(temp, band): [(vctrl, f), ...]} at trim 64 -> {name: temps x bands} of the ring law of each band
    and temperature (log_quadratic, RING_LAW) and the worst error."""
    law = {name: np.zeros((len(temps), len(bands))) for name in RING_LAW}
    worst = 0.0
    for row, temp in enumerate(temps):
        for band in bands:
            pairs = points.get((temp, band))
            if not pairs or len(pairs) < 3:
                raise FitError(f"band {band} has too few points at {temp} C")
            v, f = np.array(sorted(pairs)).T
            currents = settled_current(vgrid, base[row], top[row], v, 64)
            *values, error = log_quadratic(currents, f)
            for name, value in zip(RING_LAW, values):
                law[name][row, band] = value
            worst = max(worst, error)
    return law, worst


def lag_gaps(t, source_gap, line_gap, source_tau, line_tau):
    """Gaps of two first-order lags in cascade after t, each from its target, for a constant target: the source
    follows the target with source_tau and the line follows the source with line_tau."""
    source_decay = np.exp(-t / source_tau)
    line_decay = np.exp(-t / line_tau)
    if abs(source_tau - line_tau) < 1e-6 * line_tau:
        coupled = source_gap * t / line_tau * line_decay
    else:
        coupled = source_gap * source_tau / (source_tau - line_tau) * (source_decay - line_decay)
    return source_gap * source_decay, line_gap * line_decay + coupled


def release_response(times, fall, tau_source, tau_bypass, tau_filter):
    """Static current as a share of its settled value after a release of pd at time 0: the diodes follow
    with tau_source, the lines follow the diodes with tau_bypass until settle falls at fall, then with
    tau_filter."""
    times = np.asarray(times, dtype=float)
    _, line = lag_gaps(np.clip(times, 0.0, fall), -1.0, -1.0, tau_source, tau_bypass)
    source_gap, line_gap = lag_gaps(fall, -1.0, -1.0, tau_source, tau_bypass)
    _, after = lag_gaps(np.clip(times - fall, 0.0, None), source_gap, line_gap, tau_source, tau_filter)
    share = np.where(times <= fall, 1.0 + line, 1.0 + after)
    return np.where(times < 0, 0.0, share)


def fit_release(times, share, fall, tau_filter):
    """tau_source and tau_bypass of the static path from its share of the settled current after a release
    of pd at time 0, with settle falling at fall and the filter's own time constant known, and the largest
    difference between the fitted and the measured share.

    The fit runs from FIT_FROM of the settle time on. Before that the lines slew from the rails, which two lags
    do not describe and which no count sees. The two lags give the same response while the bypass is on, so only
    what the diodes still move after the fall tells them apart. Where that is nothing, the faster lag is taken
    as the diodes' own."""
    from scipy.optimize import least_squares

    times = np.asarray(times, dtype=float)
    share = np.asarray(share, dtype=float)
    if times.size < 20 or times.size != share.size or not np.all(np.isfinite(share)):
        raise FitError(f"release: {times.size} times for {share.size} shares")
    if not 0 < fall < times[-1] or not np.any(times > fall) or not np.any((times > 0) & (times < fall)):
        raise FitError(f"release: settle falls at {fall} s outside the run from {times[0]} to {times[-1]} s")
    if not tau_filter > 0:
        raise FitError(f"release: filter time constant {tau_filter} s")
    kept = times >= FIT_FROM * fall

    def error(logs):
        return release_response(times[kept], fall, *np.exp(logs), tau_filter) - share[kept]

    # the cost has a valley for each order of the lags, so the best grid points start a fit in both orders
    grid = np.log(np.geomspace(1e-9, 30e-6, 36))
    ranked = sorted((float(np.sum(error((a, b)) ** 2)), a, b) for a in grid for b in grid)
    fits = []
    for _, a, b in ranked[:4]:
        for start in ((a, b), (b, a)):
            fitted = least_squares(error, start, xtol=1e-12, ftol=1e-12)
            tau_source, tau_bypass = np.exp(fitted.x)
            rms = float(np.sqrt(2 * fitted.cost / kept.sum()))
            fits.append((rms, tau_source > tau_bypass, float(tau_source), float(tau_bypass)))
    # fits within 1e-5 of the best rms error are the same fit
    best = min(rms for rms, *_ in fits)
    _, tau_source, tau_bypass = min(fit[1:] for fit in fits if fit[0] <= best + 1e-5)
    worst = float(np.max(np.abs(error(np.log([tau_source, tau_bypass])))))
    return tau_source, tau_bypass, worst


def time_constant(settle_time, swing):
    """First-order time constant from the time to settle within SETTLED_SHARE (or an absolute error)."""
    if not settle_time > 0 or not swing > 0:
        raise FitError(f"settle time {settle_time} s over a swing of {swing}")
    return settle_time / math.log(swing)


def build(corner, vdd, temps, vgrid, base, top, ring, blocks):
    """The parameter set that assure_lock.plant.load_parameters reads.

    blocks holds the figures of the side benches: pump currents by code (A), leakage (A), kick (C),
    filter R, C1, C2, the reset pulse and phase window (s), the static path's time constants (s, the
    filter's from the mirror corner, the diodes' and the bypass's from the release run), the bias
    start-up (s), the preset settling (s), the trip points and the largest hysteresis (V).
    """
    comparator = {name: 0.5 * (blocks[f"trip_{name}_up"] + blocks[f"trip_{name}_dn"])
                  for name in ("range_lo", "track_lo", "track_hi", "range_hi")}
    comparator["hysteresis"] = blocks["hysteresis"]
    return {
        "corner": corner,
        "vdd": vdd,
        "temps": [float(t) for t in temps],
        "vctrl": [float(v) for v in vgrid],
        "current": {"base": np.asarray(base).tolist(), "top": np.asarray(top).tolist()},
        "ring": {name: np.asarray(ring[name]).tolist() for name in RING_LAW},
        "pump": {"up": list(blocks["pump_up"]), "down": list(blocks["pump_down"]),
                 "leakage": blocks["leakage"], "kick": blocks["kick"]},
        "filter": {"r": blocks["r"], "c1": blocks["c1"], "c2": blocks["c2"]},
        "detector": {"reset": blocks["reset"], "window": blocks["window"]},
        "v2i": {"tau_filter": blocks["tau_filter"], "tau_source": blocks["tau_source"],
                "tau_bypass": blocks["tau_bypass"]},
        "bias": {"tau": time_constant(blocks["bias_startup"], 1 / SETTLED_SHARE)},
        "preset": {"tau": time_constant(blocks["preset_settle"], (vdd / 2) / PRESET_ERROR)},
        "comparator": comparator,
    }
