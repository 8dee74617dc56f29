"""Sampled loop model: pump charge per reference cycle into the exact filter update."""

from dataclasses import dataclass

import numpy as np
from scipy.linalg import expm


def _extended(x, xs, ys):
    """Linear interpolation, continued beyond either end with the slope of the last two points."""
    if x < xs[0]:
        return ys[0] + (x - xs[0]) * (ys[1] - ys[0]) / (xs[1] - xs[0])
    if x > xs[-1]:
        return ys[-1] + (x - xs[-1]) * (ys[-1] - ys[-2]) / (xs[-1] - xs[-2])
    return float(np.interp(x, xs, ys))


class Transfer:
    """Charge that detector and pump deliver in one reference cycle against its phase error (fdiv minus ref).

    The table is measured on transistors with out held, at one control voltage or at several (charges then
    has one row per voltage). Beyond its ends the charge runs on with the slope of the last two points.
    """

    def __init__(self, errors, charges, voltages=None):
        errors = np.asarray(errors, dtype=float)
        charges = np.asarray(charges, dtype=float)
        if voltages is not None:
            voltages = np.asarray(voltages, dtype=float)
            if charges.shape != (voltages.size, errors.size):
                raise ValueError(f"charges {charges.shape} is not voltages x errors ({voltages.size} x {errors.size})")
            if voltages.size < 2 or np.any(np.diff(voltages) <= 0):
                raise ValueError("the control voltages must rise")
        elif charges.shape != errors.shape:
            raise ValueError(f"{charges.size} charges for {errors.size} errors")
        if errors.size < 3 or np.any(np.diff(errors) <= 0):
            raise ValueError("the phase errors must rise, at least three of them")
        self.errors, self.charges, self.voltages = errors, charges, voltages

    def at(self, vctrl):
        """The transfer at one control voltage, linear between the measured ones and held beyond them."""
        if self.voltages is None:
            return self
        charges = [np.interp(vctrl, self.voltages, column) for column in self.charges.T]
        return Transfer(self.errors, charges)

    def charge(self, error):
        if self.voltages is not None:
            raise ValueError("pick a control voltage with at() first")
        return float(_extended(error, self.errors, self.charges))

    def charge_at(self, error, vctrl):
        """Charge at a phase error and control voltage, from a table over several voltages."""
        if self.voltages is None:
            return self.charge(error)
        rows = [_extended(error, self.errors, row) for row in self.charges]
        return float(np.interp(vctrl, self.voltages, rows))

    def zero(self):
        """The phase error at which no net charge flows: the lock offset of detector and pump."""
        if self.voltages is not None:
            raise ValueError("pick a control voltage with at() first")
        if not self.charges[0] < 0 < self.charges[-1]:
            raise ValueError("the charge does not change sign over the table")
        k = int(np.nonzero(self.charges > 0)[0][0])
        e, q = self.errors, self.charges
        return float(e[k - 1] - q[k - 1] * (e[k] - e[k - 1]) / (q[k] - q[k - 1]))

    def slope(self, error=None):
        """Charge per second of phase error at error (the lock offset if not given), in amperes."""
        if error is None:
            error = self.zero()
        return float(np.interp(error, self.errors, np.gradient(self.charges, self.errors)))


@dataclass
class Loop:
    icp: float = 20e-6          # A
    resistor: float = 17e3      # ohm
    c1: float = 38e-12          # F
    c2: float = 1.9e-12         # F
    kvco: float = 496e6         # Hz/V at the operating point
    ndiv: int = 31
    fref: float = 32e6
    offset: float = 0.0         # s, static phase offset of detector and pump (fdiv minus ref in lock)
    transfer: Transfer | None = None    # measured charge per cycle at the lock point, in place of icp and offset
    kick: float = 0.0           # C, into vctrl when the pump is enabled

    @property
    def gain(self):
        """Small-signal charge per second of phase error: the transfer's slope at lock, or the pump current."""
        return self.icp if self.transfer is None else self.transfer.slope()

    def charge(self, error):
        """Net charge of one detector cycle into vctrl."""
        if self.transfer is None:
            return self.icp * (error - self.offset)
        return self.transfer.charge(error)

    @property
    def period(self):
        return 1.0 / self.fref

    def filter_matrices(self):
        """State (vc1, vctrl), input pump current into vctrl."""
        r, c1, c2 = self.resistor, self.c1, self.c2
        a = np.array([[-1 / (r * c1), 1 / (r * c1)],
                      [1 / (r * c2), -1 / (r * c2)]])
        b = np.array([0.0, 1 / c2])
        return a, b

    def loop_matrices(self):
        """State (vc1, vctrl, divider time lead); the lead grows at Kvco * dv / (N * Fref) per second."""
        a2, b2 = self.filter_matrices()
        a = np.zeros((3, 3))
        a[:2, :2] = a2
        a[2, 1] = self.kvco / (self.ndiv * self.fref)
        b = np.array([b2[0], b2[1], 0.0])
        return a, b


def _step(a, b, duration, current):
    """Exact state update over duration with a constant input current."""
    n = a.shape[0]
    block = np.zeros((n + 1, n + 1))
    block[:n, :n] = a
    block[:n, n] = b
    e = expm(block * duration)
    return e[:n, :n], e[:n, n] * current


def jitter_transfer(loop, frequencies):
    """Output over reference phase, impulse pump charge at each reference edge."""
    a, b = loop.loop_matrices()
    t = loop.period
    ad = expm(a * t)
    bd = ad @ b
    c = np.array([0.0, 0.0, 1.0])
    # charge = gain * (t_ref - t_div_edge): a lead of the divider reads as negative error
    acl = ad - loop.gain * np.outer(bd, c)
    bcl = loop.gain * bd
    z = np.exp(2j * np.pi * np.asarray(frequencies, dtype=float) * t)
    system = z[:, None, None] * np.eye(3) - acl
    x = np.linalg.solve(system, np.broadcast_to(bcl, (z.size, 3))[..., None])[..., 0]
    return x @ c


def bandwidth_and_peaking(loop, points=2000):
    """-3 dB frequency and peak of the jitter transfer, up to half the reference."""
    f = np.logspace(3, np.log10(loop.fref / 2) - 1e-6, points)
    h = np.abs(jitter_transfer(loop, f))
    h = h / h[0]
    peaking_db = 20 * np.log10(h.max())
    below = np.nonzero(h < 10 ** (-3 / 20))[0]
    if below.size == 0:
        raise ValueError("jitter transfer never falls 3 dB below half the reference")
    k = below[0]
    # interpolate in log frequency
    f3 = np.exp(np.interp(np.log(10 ** (-3 / 20)), np.log([h[k], h[k - 1]]), np.log([f[k], f[k - 1]])))
    return f3, peaking_db


def phase_step(loop, first_error, cycles, start_frequency=None, free_drift=None, enabled=None):
    """Phase error of each cycle (fdiv minus ref, seconds) after a step. Each cycle's charge (loop.charge)
    flows as a pulse of the pump current, as long as the charge needs.

    The ring's own phase, with the pump off, enters as a disturbance in one of two forms:
    start_frequency, a constant frequency whose offset from N * Fref adds a frequency step, or
    free_drift, the free-running phase error of each cycle less that of the first (seconds), as a run
    with the pump held off measures it, start-up creep included.
    enabled, where given, is the time from the pump's enable to the first edge; the pump's kick enters
    vctrl then, and first_error already holds what it moved before that edge.
    """
    if start_frequency is not None and free_drift is not None:
        raise ValueError("give the ring's free phase as start_frequency or free_drift, not both")
    a, b = loop.loop_matrices()
    t = loop.period
    if free_drift is None:
        offset = 0.0 if start_frequency is None else start_frequency / loop.ndiv - loop.fref
        # the divider leads by offset / Fref of a period each cycle before any correction
        free_drift = -offset / loop.fref * t * np.arange(cycles)
    free_drift = np.asarray(free_drift, dtype=float)
    if free_drift.shape != (cycles,) or free_drift[0] != 0.0:
        raise ValueError(f"free_drift needs {cycles} values from 0, one for each cycle")
    state = np.zeros(3)
    if enabled is not None:
        ad, _ = _step(a, b, enabled, 0.0)
        state = ad @ np.array([0.0, loop.kick / loop.c2, 0.0])
        state[2] = 0.0
    errors = []
    for cycle in range(cycles):
        error = first_error + free_drift[cycle] - state[2]
        errors.append(error)
        charge = loop.charge(error)
        width = min(abs(charge) / loop.icp, t)
        current = loop.icp if charge > 0 else -loop.icp
        ad, bd = _step(a, b, width, current)
        state = ad @ state + bd
        ad, bd = _step(a, b, t - width, 0.0)
        state = ad @ state + bd
    return np.array(errors)
