import numpy as np
import pytest

from assure_lock.measure import MeasurementError
from benches import loop
from benches.loop import agreement
from benches.netlists import fitted_current_ring


def test_known_difference():
    measured = [-1000e-12, -600e-12, -300e-12]
    modelled = [-1000e-12, -500e-12, -320e-12]
    assert agreement(measured, modelled, -1e-9) == pytest.approx(10.0)


def test_worst_cycle_in_either_order():
    early = agreement([0.0, 0.0, 0.0], [300e-12, 100e-12, 0.0], -1e-9)
    late = agreement([0.0, 0.0, 0.0], [0.0, 100e-12, 300e-12], -1e-9)
    assert early == pytest.approx(30.0) and late == pytest.approx(30.0)


def test_sign_of_the_difference_does_not_matter():
    assert agreement([0.0], [-250e-12], 1e-9) == pytest.approx(25.0)
    assert agreement([-250e-12], [0.0], 1e-9) == pytest.approx(25.0)


def test_share_of_a_smaller_step_is_larger():
    assert agreement([0.0], [20e-12], -200e-12) == pytest.approx(10.0)


def test_unequal_or_empty_sequences_fail():
    with pytest.raises(MeasurementError):
        agreement([0.0, 1e-12], [0.0], -1e-9)
    with pytest.raises(MeasurementError):
        agreement([], [], -1e-9)


def test_garbled_input_fails():
    with pytest.raises(MeasurementError):
        agreement([0.0, np.nan], [0.0, 0.0], -1e-9)
    with pytest.raises(MeasurementError):
        agreement([0.0], [0.0], 0.0)


def _arrays(text, name):
    line = next(line for line in text.splitlines() if line.startswith(".model oscillator"))
    inside = line.split(f"{name}=[", 1)[1].split("]", 1)[0]
    return [float(x) for x in inside.split()]


def test_current_ring_table():
    text = fitted_current_ring(2, [0.8, 1.0, 1.2, 1.4, 2.0], [800e6, 900e6, 1000e6])
    assert _arrays(text, "cntl_array") == [0.8, 1.0, 1.2, 1.4, 2.0]
    # 500 MHz per mA at both ends
    assert _arrays(text, "freq_array") == pytest.approx([700e6, 800e6, 900e6, 1000e6, 1300e6])
    assert ".subckt ring_starve_load" in text and "xload istarve_p istarve_n istatic_p istatic_n current" in text


def test_current_ring_rejects_falling_or_short_tables():
    with pytest.raises(ValueError):
        fitted_current_ring(2, [0.8, 1.2, 1.0, 1.4, 2.0], [800e6, 900e6, 1000e6])
    with pytest.raises(ValueError):
        fitted_current_ring(2, [0.8, 1.0, 1.2, 1.4, 2.0], [1000e6, 900e6, 800e6])
    with pytest.raises(ValueError):
        fitted_current_ring(2, [0.8, 1.0, 1.2, 2.0], [800e6, 900e6, 1000e6])


class _Sim:
    vdd = 1.8
    temp = 27.0


def _curved(frequency):
    """oscillator._job stand-in: the ring's frequency as a function of vctrl, whatever the guess."""
    def job(sim, tag, temp, band, trim, fraction, guess, window=1):
        return frequency(fraction * sim.vdd), 1e-3
    return job


def test_near_lock_adds_two_points_beside_the_lock_point(monkeypatch):
    def bowed(v):
        return 1e9 * (0.2 + 1.2 * v - 0.4 * v * v)
    monkeypatch.setattr(loop.oscillator, "_job", _curved(bowed))
    v = np.array([0.6, 0.9, 1.2])
    v_all, f_all = loop.near_lock(_Sim(), 0, v, bowed(v), 0.85)
    near = [0.85 - loop.NEAR_LOCK * 1.8, 0.85 + loop.NEAR_LOCK * 1.8]
    assert v_all == pytest.approx(sorted([0.6, 0.9, 1.2] + near))
    assert f_all == pytest.approx(bowed(v_all))
    # the chord through the new points is the curve's slope at the lock point, not the chord from 0.6 V
    chord = (bowed(near[1]) - bowed(near[0])) / (near[1] - near[0])
    assert chord == pytest.approx(1e9 * (1.2 - 0.8 * 0.85))


def test_near_lock_rejects_a_curve_that_does_not_rise(monkeypatch):
    monkeypatch.setattr(loop.oscillator, "_job", _curved(lambda v: 1e9 * (2.0 - v)))
    v = np.array([0.6, 0.9, 1.2])
    with pytest.raises(MeasurementError):
        loop.near_lock(_Sim(), 0, v, 1e9 * np.array([0.8, 0.9, 1.0]), 0.85)
