"""Model parameters of one corner from block figures."""

import math

import numpy as np

SETTLED_SHARE = 0.01        # settle times are read to 1 % of the final value
PRESET_ERROR = 1e-3         # V, the preset settling figure is read to 1 mV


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


def power_law(currents, frequencies):
    """ln f = a + b ln I by least squares; returns a, b and the largest relative error of the fit."""
    currents = np.asarray(currents, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if currents.size < 2 or currents.size != frequencies.size:
        raise FitError(f"{currents.size} currents for {frequencies.size} frequencies")
    if np.any(currents <= 0) or np.any(frequencies <= 0):
        raise FitError("currents and frequencies must be positive")
    b, a = np.polyfit(np.log(currents), np.log(frequencies), 1)
    error = np.max(np.abs(np.exp(a + b * np.log(currents)) / frequencies - 1))
    return float(a), float(b), float(error)


def settled_current(vgrid, base, top, vctrl, trim):
    """Starve current at a code, linear between the tables at trim 0 and 127."""
    low = np.interp(vctrl, vgrid, base)
    return low + trim / 127 * (np.interp(vctrl, vgrid, top) - low)


def ring_fit(temps, vgrid, base, top, points, bands=range(16)):
    """points: {(temp, band): [(vctrl, f), ...]} at trim 64 -> a, b (temps x bands) and the worst error."""
    a = np.zeros((len(temps), len(bands)))
    b = np.zeros_like(a)
    worst = 0.0
    for row, temp in enumerate(temps):
        for band in bands:
            pairs = points.get((temp, band))
            if not pairs or len(pairs) < 3:
                raise FitError(f"band {band} has too few points at {temp} C")
            v, f = np.array(sorted(pairs)).T
            currents = settled_current(vgrid, base[row], top[row], v, 64)
            a[row, band], b[row, band], error = power_law(currents, f)
            worst = max(worst, error)
    return a, b, worst


def time_constant(settle_time, swing):
    """First-order time constant from the time to settle within SETTLED_SHARE (or an absolute error)."""
    if not settle_time > 0 or not swing > 0:
        raise FitError(f"settle time {settle_time} s over a swing of {swing}")
    return settle_time / math.log(swing)


def build(corner, vdd, temps, vgrid, base, top, ring_a, ring_b, blocks):
    """The parameter set that assure_lock.plant.load_parameters reads.

    blocks holds the figures of the side benches: pump currents by code (A), leakage (A), kick (C),
    filter R, C1, C2, the reset pulse and phase window (s), the mirror corner (Hz), the settle time
    with the bypass (s), the bias start-up (s), the preset settling (s), the trip points and the
    largest hysteresis (V).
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
        "ring": {"a": np.asarray(ring_a).tolist(), "b": np.asarray(ring_b).tolist()},
        "pump": {"up": list(blocks["pump_up"]), "down": list(blocks["pump_down"]),
                 "leakage": blocks["leakage"], "kick": blocks["kick"]},
        "filter": {"r": blocks["r"], "c1": blocks["c1"], "c2": blocks["c2"]},
        "detector": {"reset": blocks["reset"], "window": blocks["window"]},
        "v2i": {"tau_filter": 1 / (2 * math.pi * blocks["mirror_corner"]),
                "tau_settle": time_constant(blocks["settle"], 1 / SETTLED_SHARE)},
        "bias": {"tau": time_constant(blocks["bias_startup"], 1 / SETTLED_SHARE)},
        "preset": {"tau": time_constant(blocks["preset_settle"], (vdd / 2) / PRESET_ERROR)},
        "comparator": comparator,
    }
