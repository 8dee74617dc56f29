"""Waveform measurements shared by the benches and the model."""

import math

import numpy as np


class MeasurementError(ValueError):
    pass


def _arrays(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasurementError("time and value must be equal 1-D arrays of two or more points")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(value)):
        raise MeasurementError("waveform holds a non-finite point")
    if np.any(np.diff(time) < 0):
        raise MeasurementError("time is not monotonic")
    return time, value


def crossings(time, value, level, edge="rise"):
    """Interpolated times at which value crosses level on the given edge."""
    if edge not in ("rise", "fall"):
        raise MeasurementError(f"edge must be rise or fall, not {edge!r}")
    time, value = _arrays(time, value)
    above = value >= level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency(time, value, level, skip=0, edge="rise"):
    """Mean frequency over whole periods, after dropping the first skip edges."""
    edges = crossings(time, value, level, edge)[skip:]
    if edges.size < 3:
        raise MeasurementError(f"only {edges.size} edges after skipping {skip}")
    return (edges.size - 1) / (edges[-1] - edges[0])


def duty_cycle(time, value, level, skip=0):
    """High time over period, averaged over the whole periods after skip rising edges."""
    rises = crossings(time, value, level, "rise")[skip:]
    falls = crossings(time, value, level, "fall")
    if rises.size < 2:
        raise MeasurementError("fewer than two rising edges")
    highs = []
    for start, stop in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > start) & (falls < stop)]
        if inside.size != 1:
            raise MeasurementError("not one falling edge in a period")
        highs.append((inside[0] - start) / (stop - start))
    return float(np.mean(highs))


def counts_between(fast_edges, slow_edges):
    """Number of fast edges in each interval [slow[k], slow[k+1]) of the slow edge train."""
    fast = np.sort(np.asarray(fast_edges, dtype=float))
    slow = np.asarray(slow_edges, dtype=float)
    if slow.size < 2:
        raise MeasurementError("need two or more slow edges")
    if np.any(np.diff(slow) <= 0):
        raise MeasurementError("slow edges are not increasing")
    return np.diff(np.searchsorted(fast, slow, side="left"))


def counts_around(edges, centres, half_width):
    """Number of edges within [c - half_width, c + half_width) of each centre.

    Unlike counts_between, a train that moves across its centres gives 1 in every window.
    """
    edges = np.sort(np.asarray(edges, dtype=float))
    centres = np.asarray(centres, dtype=float)
    if centres.size < 1 or not half_width > 0:
        raise MeasurementError("need one or more centres and a positive half width")
    if np.any(np.diff(centres) < 2 * half_width * (1 - 1e-3)):
        raise MeasurementError("windows overlap")
    return np.searchsorted(edges, centres + half_width, side="left") - np.searchsorted(edges, centres - half_width, side="left")


def phase_errors(ref_edges, fdiv_edges):
    """fdiv minus ref time for each fdiv edge, paired with the nearest ref edge."""
    ref = np.sort(np.asarray(ref_edges, dtype=float))
    fdiv = np.asarray(fdiv_edges, dtype=float)
    if ref.size < 1 or fdiv.size < 1:
        raise MeasurementError("no edges to pair")
    index = np.clip(np.searchsorted(ref, fdiv), 1, ref.size - 1) if ref.size > 1 else np.zeros(fdiv.size, int)
    if ref.size > 1:
        before = ref[index - 1]
        after = ref[index]
        nearest = np.where(np.abs(fdiv - before) <= np.abs(after - fdiv), before, after)
    else:
        nearest = ref[index]
    return fdiv - nearest


def mean_power(time, supply_current, vdd, start, stop):
    """Mean power drawn from a supply over [start, stop], current positive into the circuit."""
    time, current = _arrays(time, supply_current)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError(f"window {start}..{stop} outside the waveform")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    i = np.interp(t, time, current)
    return float(vdd * np.trapezoid(i, t) / (stop - start))


def band_overlap_pct(spans):
    """Least overlap of adjacent bands, as a share of the narrower span, in percent.

    spans: (low, high) frequency of each band over the control window, in band order.
    Bands that do not meet give a negative overlap.
    """
    if len(spans) < 2:
        raise MeasurementError("need two or more bands")
    worst = math.inf
    for (low_a, high_a), (low_b, high_b) in zip(spans[:-1], spans[1:]):
        if not (high_a > low_a and high_b > low_b):
            raise MeasurementError("a band has no span")
        overlap = min(high_a, high_b) - max(low_a, low_b)
        worst = min(worst, 100.0 * overlap / min(high_a - low_a, high_b - low_b))
    return worst


def largest_step_pct(frequencies):
    """Largest step between consecutive codes, as a share of the lower frequency, in percent."""
    f = np.asarray(frequencies, dtype=float)
    if f.size < 2 or np.any(f <= 0):
        raise MeasurementError("need two or more positive frequencies")
    return float(np.max(np.abs(np.diff(f)) / np.minimum(f[:-1], f[1:])) * 100.0)


def fom_db(f0_hz, offset_hz, phase_noise_dbc, power_mw):
    """Oscillator figure of merit, L(df) - 20 log(f0/df) + 10 log(P / 1 mW)."""
    if f0_hz <= 0 or offset_hz <= 0 or power_mw <= 0:
        raise MeasurementError("frequency, offset and power must be positive")
    return phase_noise_dbc - 20.0 * math.log10(f0_hz / offset_hz) + 10.0 * math.log10(power_mw)


def read_wrdata(path, columns):
    """Read an ngspice wrdata file of columns vectors: returns time and one array a vector."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"{path}: {error}") from error
    if data.shape[1] != 2 * columns or data.shape[0] < 2:
        raise MeasurementError(f"{path}: {data.shape[1]} columns where {2 * columns} were expected")
    return data[:, 0], [data[:, 2 * k + 1] for k in range(columns)]
