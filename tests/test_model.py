import numpy as np
import pytest

from assure_lock.model import Loop, bandwidth_and_peaking, jitter_transfer, phase_step


def continuous_transfer(loop, f):
    """Type-II loop with the same filter, continuous time: H = G / (1 + G)."""
    s = 2j * np.pi * np.asarray(f)
    r, c1, c2 = loop.resistor, loop.c1, loop.c2
    impedance = (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * c1 * c2 / (c1 + c2)))
    gain = loop.icp * impedance * loop.kvco / (loop.ndiv * s)
    return gain / (1 + gain)


def test_jitter_transfer_is_one_at_low_frequency():
    h = jitter_transfer(Loop(), [1e3])
    assert abs(h[0]) == pytest.approx(1.0, abs=1e-3)


def test_slow_loop_matches_continuous_time():
    # a tenth of the pump current puts fc far below the reference, where sampling hardly matters
    loop = Loop(icp=2e-6)
    f = np.logspace(4, 6, 30)
    sampled = np.abs(jitter_transfer(loop, f))
    assert np.allclose(sampled, np.abs(continuous_transfer(loop, f)), rtol=0.02)


def test_nominal_bandwidth_and_peaking():
    bandwidth, peaking = bandwidth_and_peaking(Loop())
    # the plan's nominal loop: 1.25 MHz
    assert bandwidth == pytest.approx(1.25e6, rel=0.03)
    assert 1.0 < peaking < 2.5


def test_more_gain_gives_more_bandwidth_in_either_direction():
    low, _ = bandwidth_and_peaking(Loop(icp=10e-6))
    nominal, _ = bandwidth_and_peaking(Loop())
    high, _ = bandwidth_and_peaking(Loop(icp=40e-6))
    assert low < nominal < high
    assert not 0.9 < nominal / low < 1.1 and not 0.9 < high / nominal < 1.1


def test_phase_step_settles_and_keeps_its_sign():
    late = phase_step(Loop(), -1e-9, 200)
    early = phase_step(Loop(), 1e-9, 200)
    assert late[0] == -1e-9 and abs(late[-1]) < 2e-12
    assert np.allclose(early, -late, atol=1e-14)
    # the loop corrects: the error shrinks over the first cycles
    assert abs(late[5]) < 0.6e-9


def test_phase_step_settles_to_the_pump_offset():
    errors = phase_step(Loop(offset=-50e-12), -1e-9, 300)
    assert errors[-1] == pytest.approx(-50e-12, abs=2e-12)


def test_frequency_offset_is_pulled_in():
    # a ring 0.3 % fast: the divider leads, and the type-II loop still ends with no error
    loop = Loop()
    errors = phase_step(loop, 0.0, 400, start_frequency=1.003 * loop.ndiv * loop.fref)
    assert errors[5] < 0 and abs(errors[-1]) < 2e-12


def test_free_drift_of_a_constant_frequency_is_the_frequency_step():
    # a ring 0.1 % fast leads by 0.1 % of a reference period each cycle with the pump off
    loop = Loop()
    lead = 1e-3 * loop.period * np.arange(12)
    by_frequency = phase_step(loop, -200e-12, 12, start_frequency=1.001 * loop.ndiv * loop.fref)
    by_drift = phase_step(loop, -200e-12, 12, free_drift=-lead)
    assert np.allclose(by_frequency, by_drift, rtol=0, atol=1e-16)


def test_free_drift_must_start_at_zero_and_cover_every_cycle():
    with pytest.raises(ValueError):
        phase_step(Loop(), -200e-12, 5, free_drift=np.ones(5))
    with pytest.raises(ValueError):
        phase_step(Loop(), -200e-12, 5, free_drift=np.zeros(4))
