import numpy as np
import pytest

from assure_lock.measure import MeasurementError
from benches import kvco

STEP = 60e-9


def stepped_ring(f_before, f_after, v_before, v_after, dt=5e-12, stop=102e-9, settle=3e-9):
    """A 0 to 1 sine whose frequency and vctrl change at STEP; vctrl moves linearly over settle."""
    time = np.arange(0.0, stop, dt)
    frequency = np.where(time < STEP, f_before, f_after)
    phase = np.concatenate(([0.0], np.cumsum(frequency[:-1] * dt)))
    ring = 0.5 + 0.5 * np.sin(2 * np.pi * phase)
    vctrl = np.interp(time, [0, STEP, STEP + settle, stop], [v_before, v_before, v_after, v_after])
    return time, vctrl, ring


def test_known_gain_up():
    result = kvco.step_gain(*stepped_ring(990e6, 993e6, 1.0, 1.005), 0.5)
    assert result["kvco"] == pytest.approx(600e6, rel=0.02)
    assert result["f_before"] == pytest.approx(990e6, rel=1e-4)
    assert result["f_after"] == pytest.approx(993e6, rel=1e-4)
    assert result["v_before"] == pytest.approx(1.0, abs=1e-6)
    assert result["v_after"] == pytest.approx(1.005, abs=1e-6)


def test_known_gain_down_keeps_its_sign():
    result = kvco.step_gain(*stepped_ring(993e6, 990e6, 1.005, 1.0), 0.5)
    assert result["kvco"] == pytest.approx(600e6, rel=0.02)


def test_falling_frequency_gives_negative_gain():
    result = kvco.step_gain(*stepped_ring(993e6, 990e6, 1.0, 1.005), 0.5)
    assert result["kvco"] == pytest.approx(-600e6, rel=0.02)


def test_twice_the_step_in_frequency_is_twice_the_gain():
    single = kvco.step_gain(*stepped_ring(990e6, 993e6, 1.0, 1.005), 0.5)["kvco"]
    double = kvco.step_gain(*stepped_ring(990e6, 996e6, 1.0, 1.005), 0.5)["kvco"]
    assert double / single == pytest.approx(2.0, rel=0.02)


def test_settling_inside_the_delay_is_ignored():
    # vctrl still moving at STEP + 8 ns would bias the mean after the step
    slow = kvco.step_gain(*stepped_ring(990e6, 993e6, 1.0, 1.005, settle=8e-9), 0.5)
    assert slow["v_after"] == pytest.approx(1.005, abs=1e-6)


def test_no_vctrl_change_fails():
    with pytest.raises(MeasurementError):
        kvco.step_gain(*stepped_ring(990e6, 993e6, 1.0, 1.0), 0.5)


def test_stopped_ring_fails():
    time, vctrl, ring = stepped_ring(990e6, 993e6, 1.0, 1.005)
    ring[time > STEP] = 0.0
    with pytest.raises(MeasurementError):
        kvco.step_gain(time, vctrl, ring, 0.5)


def test_short_waveform_fails():
    with pytest.raises(MeasurementError):
        kvco.step_gain(*stepped_ring(990e6, 993e6, 1.0, 1.005, stop=90e-9), 0.5)


def test_garbled_waveform_fails():
    time, vctrl, ring = stepped_ring(990e6, 993e6, 1.0, 1.005)
    vctrl[100] = np.nan
    with pytest.raises(MeasurementError):
        kvco.step_gain(time, vctrl, ring, 0.5)
    with pytest.raises(MeasurementError):
        kvco.step_gain(time, vctrl[:-1], ring, 0.5)


def test_static_window_frequency():
    time, vctrl, ring = stepped_ring(990e6, 990e6, 1.0, 1.0)
    frequency, mean = kvco.window_figures(time, vctrl, ring, 0.5, 70e-9, 100e-9)
    assert frequency == pytest.approx(990e6, rel=1e-4)
    assert mean == pytest.approx(1.0)


def loop_waves(gain, ndiv=31, cycles=40, dt=50e-12):
    """vctrl ringing about 1 V, and fdiv edges from a ring at 992 MHz + gain * (vctrl - 1)."""
    time = np.arange(0.0, cycles * 31.25e-9 + 2e-9, dt)
    vctrl = 1.0 + 5e-3 * np.exp(-time / 400e-9) * np.cos(2 * np.pi * time / 600e-9)
    phase = np.concatenate(([0.0], np.cumsum((992e6 + gain * (vctrl[:-1] - 1.0)) * dt)))
    edges = np.interp(np.arange(ndiv, phase[-1], ndiv), phase, time)
    return time, vctrl, edges


def test_cycle_gain_known_answer():
    time, vctrl, edges = loop_waves(600e6)
    assert kvco.cycle_gain(time, vctrl, edges, 31) == pytest.approx(600e6, rel=0.01)


def test_cycle_gain_doubles_with_the_gain():
    time, vctrl, edges = loop_waves(300e6)
    assert kvco.cycle_gain(time, vctrl, edges, 31) == pytest.approx(300e6, rel=0.01)


def test_cycle_gain_sign():
    time, vctrl, edges = loop_waves(-600e6)
    assert kvco.cycle_gain(time, vctrl, edges, 31) == pytest.approx(-600e6, rel=0.01)


def test_cycle_gain_needs_movement_and_edges():
    time, vctrl, edges = loop_waves(600e6)
    with pytest.raises(MeasurementError):
        kvco.cycle_gain(time, np.ones_like(vctrl), edges, 31)
    with pytest.raises(MeasurementError):
        kvco.cycle_gain(time, vctrl, edges[:3], 31)
    with pytest.raises(MeasurementError):
        kvco.cycle_gain(time, vctrl, edges[::-1], 31)


def kicked_ring(gain, charge_area, dt=20e-12, stop=204e-9):
    """vctrl at 1 V with, from 40 ns, a bump of the given integral (V s) decaying over 47 ns, and the ring
    following it at gain Hz/V on top of a drift that both runs share."""
    time = np.arange(0.0, stop, dt)
    after = np.clip(time - kvco.KICK_TIME, 0.0, None)
    bump = np.where(time >= kvco.KICK_TIME, charge_area / 47e-9 * np.exp(-after / 47e-9), 0.0)
    vctrl = 1.0 + bump
    frequency = 986e6 + 1e6 * time / 1e-6 + gain * bump
    phase = np.concatenate(([0.0], np.cumsum(frequency[:-1] * dt)))
    return time, vctrl, 0.5 + 0.5 * np.sin(2 * np.pi * phase)


def test_kick_known_gain():
    reference = kicked_ring(536e6, 0.0)
    result = kvco.kick_gain(reference, kicked_ring(536e6, 0.34e-9), 0.5)
    assert result["kvco"] == pytest.approx(536e6, rel=0.01)


def test_kick_of_either_sign_and_twice_the_gain():
    reference = kicked_ring(600e6, 0.0)
    down = kvco.kick_gain(reference, kicked_ring(600e6, -0.34e-9), 0.5)["kvco"]
    double = kvco.kick_gain(reference, kicked_ring(1200e6, 0.34e-9), 0.5)["kvco"]
    assert down == pytest.approx(600e6, rel=0.01)
    assert double == pytest.approx(1200e6, rel=0.01)


def test_kick_without_change_fails():
    reference = kicked_ring(536e6, 0.0)
    with pytest.raises(MeasurementError):
        kvco.kick_gain(reference, kicked_ring(536e6, 0.0), 0.5)


def test_kick_runs_that_differ_before_fail():
    reference = kicked_ring(536e6, 0.0)
    time, vctrl, ring = kicked_ring(536e6, 0.34e-9)
    with pytest.raises(MeasurementError):
        kvco.kick_gain(reference, (time, vctrl, np.roll(ring, 7)), 0.5)


def test_kick_short_or_garbled_run_fails():
    reference = kicked_ring(536e6, 0.0)
    with pytest.raises(MeasurementError):
        kvco.kick_gain(reference, kicked_ring(536e6, 0.34e-9, stop=150e-9), 0.5)
    time, vctrl, ring = kicked_ring(536e6, 0.34e-9)
    ring[5000] = np.inf
    with pytest.raises(MeasurementError):
        kvco.kick_gain(reference, (time, vctrl, ring), 0.5)
