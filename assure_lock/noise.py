"""Phase noise and jitter estimates from the ring's impulse sensitivity and small-signal device noise."""

import math
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23
CONDITION_LIMIT = 100.0     # of the line steps, each scaled to one


class NoiseError(ValueError):
    pass


# IMPULSE SENSITIVITY

def kick_shifts(edges, kick_times, before=4, settle=3, after=4):
    """Delay of an edge train across each kick, in seconds (later edges are positive).

    The edges ahead of the kick and those that follow once the swing has recovered share one period in a
    least-squares fit, each group with its own intercept, so that the shift does not depend on where the
    kick falls between edges."""
    edges = np.sort(np.asarray(edges, dtype=float))
    shifts = []
    for kick in np.atleast_1d(np.asarray(kick_times, dtype=float)):
        first = int(np.searchsorted(edges, kick))
        if first < before or first + settle + after > edges.size:
            raise NoiseError(f"too few edges around the kick at {kick:.4g} s")
        index = np.r_[np.arange(first - before, first), np.arange(first + settle, first + settle + after)]
        after_kick = (index >= first).astype(float)
        design = np.column_stack([index.astype(float), np.ones(index.size), after_kick])
        solution, *_ = np.linalg.lstsq(design, edges[index], rcond=None)
        shifts.append(solution[2])
    return np.array(shifts)


def kick_phases(reference_edges, kick_times):
    """Where each kick falls in the cycle: its time after the reference edge before it, over the period that
    ends at that edge (the next one is moved by the kick)."""
    edges = np.sort(np.asarray(reference_edges, dtype=float))
    phases = []
    for kick in np.atleast_1d(np.asarray(kick_times, dtype=float)):
        k = int(np.searchsorted(edges, kick)) - 1
        if k < 1 or k + 1 >= edges.size:
            raise NoiseError(f"no reference cycle around the kick at {kick:.4g} s")
        phases.append((kick - edges[k]) / (edges[k] - edges[k - 1]))
    return np.array(phases)


def kick_times(edges, cycles, phases):
    """Times at the given phases of the given cycles of an edge train: phase p of cycle c falls at
    edges[c] + p (edges[c + 1] - edges[c])."""
    edges = np.asarray(edges, dtype=float)
    cycles = np.atleast_1d(np.asarray(cycles))
    phases = np.atleast_1d(np.asarray(phases, dtype=float))
    if edges.ndim != 1 or edges.size < 2 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise NoiseError("edges must be finite and increasing, two or more")
    if cycles.shape != phases.shape or cycles.ndim != 1 or not np.issubdtype(cycles.dtype, np.integer):
        raise NoiseError("need one whole cycle number a phase")
    if np.any(cycles < 0) or np.any(cycles + 1 >= edges.size):
        raise NoiseError(f"cycles {cycles.min()} to {cycles.max()} outside the {edges.size - 1} of the edge train")
    if not (np.all(np.isfinite(phases)) and np.all(phases >= 0) and np.all(phases < 1)):
        raise NoiseError("phases must lie in [0, 1)")
    return edges[cycles] + phases * (edges[cycles + 1] - edges[cycles])


def largest_phase_gap(phases):
    """Largest gap between neighbouring phases around the cycle, in cycles (phases in [0, 1))."""
    phases = np.sort(np.asarray(phases, dtype=float).ravel())
    if phases.size < 2 or not np.all(np.isfinite(phases)) or phases[0] < 0 or phases[-1] >= 1:
        raise NoiseError("need two or more finite phases in [0, 1)")
    return float(np.max(np.diff(np.r_[phases, phases[0] + 1])))


def periodic_interp(phases, values, at):
    """Linear interpolation of a function of phase over one period (phases in [0, 1))."""
    phases = np.asarray(phases, dtype=float)
    values = np.asarray(values, dtype=float)
    if phases.size < 2 or phases.shape != values.shape:
        raise NoiseError("need two or more phases, one value each")
    return np.interp(np.mod(at, 1.0), phases, values, period=1.0)


# LINE GAINS

def line_gains(states):
    """Frequency gain of each line, Hz/V, from windows of one run: states holds a row a window of the
    frequency and the mean voltage of every line, the first window the base and each later one with a
    different line stepped."""
    states = np.asarray(states, dtype=float)
    if states.ndim != 2 or states.shape[1] < 2 or states.shape[0] != states.shape[1]:
        raise NoiseError("need a base window and one window a line, each with the frequency and every line")
    if not np.all(np.isfinite(states)):
        raise NoiseError("a window's frequency or line voltage is not finite")
    moved = states[1:] - states[0]
    steps = moved[:, 1:]
    size = np.linalg.norm(steps, axis=1)
    if np.any(size == 0):
        raise NoiseError("a window moved no line")
    # the lines are coupled through the V-to-I, so a step moves more than its own line; windows whose
    # moves are nearly alike leave the gains unknown
    if np.linalg.cond(steps / size[:, None]) > CONDITION_LIMIT:
        raise NoiseError("the windows do not tell the lines apart")
    return np.linalg.solve(steps, moved[:, 0])


# DEVICE NOISE AT THE BIAS POINTS

def cyclostationary_rate_psd(offsets, isf, flicker, flicker_slope, white, reference_frequency):
    """Single-sided PSD of the ring's timing rate (dx/dt, 1/Hz) at the offsets.

    isf: (K,) s/C at K equally spaced bias points of one cycle; flicker: (D, K) flicker density of each
    device into the node, A/sqrt(Hz) at reference_frequency; flicker_slope: (D,) exponent of 1/f; white:
    (D, K) white density, A^2/Hz. A device's flicker is slow beside the cycle, so it enters through the
    cycle mean of isf times its modulated amplitude. Its white noise enters through the mean of the
    squares, which holds for every sideband of every harmonic."""
    offsets = np.asarray(offsets, dtype=float)
    isf = np.asarray(isf, dtype=float)
    flicker = np.atleast_2d(np.asarray(flicker, dtype=float))
    white = np.atleast_2d(np.asarray(white, dtype=float))
    slope = np.atleast_1d(np.asarray(flicker_slope, dtype=float))
    if flicker.shape != white.shape or flicker.shape[1] != isf.size or slope.size != flicker.shape[0]:
        raise NoiseError("isf, flicker, white and slopes do not match")
    if np.any(flicker < 0) or np.any(white < 0):
        raise NoiseError("a noise density is negative")
    coherent = (flicker * isf).mean(axis=1)
    rate = np.zeros_like(offsets)
    for amplitude, exponent in zip(coherent, slope):
        rate += amplitude ** 2 * (reference_frequency / offsets) ** exponent
    rate += (white * isf ** 2).mean(axis=1).sum()
    return rate


def timing_from_rate(offsets, rate_psd):
    """Timing PSD (s^2/Hz) of x, whose rate dx/dt has the given PSD."""
    offsets = np.asarray(offsets, dtype=float)
    return np.asarray(rate_psd, dtype=float) / (2 * math.pi * offsets) ** 2


def timing_from_frequency(offsets, frequency_psd, f0):
    """Timing PSD (s^2/Hz) of an oscillator at f0 whose frequency has the PSD frequency_psd (Hz^2/Hz)."""
    return timing_from_rate(offsets, np.asarray(frequency_psd, dtype=float) / f0 ** 2)


def phase_noise_dbc(timing_psd, f0):
    """L(f) in dBc/Hz from a single-sided timing PSD, as S_phi / 2."""
    phase = (2 * math.pi * f0) ** 2 * np.asarray(timing_psd, dtype=float)
    if np.any(phase <= 0):
        raise NoiseError("phase noise PSD not positive")
    return 10 * np.log10(phase / 2)


def sampled_edge_psd(sigma, rate):
    """Timing PSD of independent edges of rms sigma at rate per second, flat up to rate / 2."""
    return 2 * sigma ** 2 / rate


def switched_current_psd(white, flicker, duty):
    """Mean output current PSD of a source that conducts for duty of each cycle.

    White noise, far wider than the pulse, adds as its share of time; flicker, slow beside the cycle,
    adds as the square of the mean of its amplitude."""
    if not 0 <= duty <= 1:
        raise NoiseError(f"duty {duty} outside 0 to 1")
    return duty * np.asarray(white, dtype=float) + duty ** 2 * np.asarray(flicker, dtype=float)


# INTEGRATION

def integrated_rms(frequency, psd, low, high, points=4000):
    """rms of a single-sided PSD from low to high, interpolated in log-log between its points."""
    frequency = np.asarray(frequency, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if frequency.ndim != 1 or frequency.shape != psd.shape or frequency.size < 2:
        raise NoiseError("frequency and psd must be equal 1-D arrays of two or more points")
    if not (np.all(np.isfinite(psd)) and np.all(psd > 0) and np.all(np.diff(frequency) > 0)):
        raise NoiseError("psd must be finite and positive on increasing frequencies")
    if not frequency[0] <= low < high <= frequency[-1]:
        raise NoiseError(f"{low:g} to {high:g} Hz is not inside the spectrum's {frequency[0]:g} to {frequency[-1]:g} Hz")
    grid = np.geomspace(low, high, points)
    values = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(psd)))
    return math.sqrt(float(np.sum(np.diff(grid) * (values[1:] + values[:-1]) / 2)))


# NGSPICE OUTPUT

def read_raw(path):
    """Vectors of an ASCII ngspice raw file with one plot, as {name: array}."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise NoiseError(f"{path}: {error}") from error
    header = {}
    k = 0
    while k < len(lines) and not lines[k].startswith("Variables:"):
        key, _, value = lines[k].partition(":")
        header[key.strip()] = value.strip()
        k += 1
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError) as error:
        raise NoiseError(f"{path}: no variable or point count") from error
    if "complex" in header.get("Flags", ""):
        raise NoiseError(f"{path}: complex data where a noise density was expected")
    names = []
    for line in lines[k + 1:k + 1 + count]:
        fields = line.split()
        if len(fields) < 3 or fields[0] != str(len(names)):
            raise NoiseError(f"{path}: garbled variable line {line!r}")
        names.append(fields[1])
    k += 1 + count
    if len(names) != count or k >= len(lines) or not lines[k].startswith("Values:"):
        raise NoiseError(f"{path}: variable list cut short")
    tokens = " ".join(lines[k + 1:]).split()
    if len(tokens) != points * (count + 1):
        raise NoiseError(f"{path}: {len(tokens)} values where {points * (count + 1)} were expected")
    try:
        table = np.array(tokens, dtype=float).reshape(points, count + 1)
    except ValueError as error:
        raise NoiseError(f"{path}: {error}") from error
    if np.any(table[:, 0] != np.arange(points)):
        raise NoiseError(f"{path}: point numbers out of order")
    values = table[:, 1:]
    if not np.all(np.isfinite(values)):
        raise NoiseError(f"{path}: a value is not finite")
    return {name: values[:, j] for j, name in enumerate(names)}


def device_noise(vectors):
    """Each device's output noise from ngspice's per-generator densities: {device: (flicker, white)}, both
    as densities squared (unit^2/Hz). A device is an onoise vector with a 1overf sibling; ngspice joins the
    names with underscores for some devices and with dots for others."""
    devices = {}
    for name, total in vectors.items():
        if not name.startswith(("onoise_", "onoise.")) or name.endswith(("_1overf", ".1overf")):
            continue
        flicker = vectors.get(name + "_1overf", vectors.get(name + ".1overf"))
        if flicker is None:
            continue
        white = np.clip(total ** 2 - flicker ** 2, 0.0, None)
        devices[name[len("onoise_"):]] = (flicker ** 2, white)
    if not devices:
        raise NoiseError("no device densities in the noise output")
    return devices
