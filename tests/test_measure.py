import math

import numpy as np
import pytest

from assure_lock import measure
from assure_lock.measure import MeasurementError


def square(frequency, duration, duty=0.5, rise=20e-12, step=1e-12, delay=0.0, vdd=1.8):
    time = np.arange(0.0, duration, step)
    phase = ((time - delay) * frequency) % 1.0
    high = vdd * (phase < duty)
    # finite edges keep the crossings between samples
    kernel = np.ones(max(1, int(rise / step))) / max(1, int(rise / step))
    return time, np.convolve(high, kernel, mode="same")


# EDGES AND FREQUENCY
def test_frequency_of_a_square_wave():
    time, value = square(992e6, 50e-9)
    assert measure.frequency(time, value, 0.9, skip=2) == pytest.approx(992e6, rel=1e-3)


def test_frequency_catches_half_and_double():
    time, value = square(512e6, 60e-9)
    f = measure.frequency(time, value, 0.9)
    assert abs(f / 512e6 - 1) < 1e-3
    assert abs(f / 256e6 - 1) > 0.5 and abs(f / 1024e6 - 1) > 0.4


def test_rise_and_fall_are_not_swapped():
    time, value = square(100e6, 40e-9, duty=0.3)
    rises = measure.crossings(time, value, 0.9, "rise")
    falls = measure.crossings(time, value, 0.9, "fall")
    rises = rises[rises > 1e-9]
    assert rises[0] == pytest.approx(10e-9, abs=20e-12)
    assert falls[0] == pytest.approx(3e-9, abs=20e-12)


def test_duty_cycle_known():
    time, value = square(500e6, 40e-9, duty=0.3)
    assert measure.duty_cycle(time, value, 0.9, skip=1) == pytest.approx(0.3, abs=0.01)


def test_too_few_edges_fail():
    time = np.linspace(0, 1e-9, 100)
    with pytest.raises(MeasurementError):
        measure.frequency(time, np.zeros_like(time), 0.9)


@pytest.mark.parametrize("time, value", [
    ([0.0, 1.0, 0.5], [0.0, 1.0, 0.0]),
    ([0.0, 1.0], [0.0, math.nan]),
    ([0.0], [0.0]),
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
])
def test_garbled_waveform_fails(time, value):
    with pytest.raises(MeasurementError):
        measure.crossings(time, value, 0.5)


def test_bad_edge_name_fails():
    with pytest.raises(MeasurementError):
        measure.crossings([0, 1], [0, 1], 0.5, edge="up")


# COUNTER
def test_counter_recovers_synthetic_edge_train():
    fref = 32e6
    for n in (16, 23, 31):
        fast = np.arange(0, 40, 1.0 / n) / fref + 3e-12
        slow = np.arange(0, 40) / fref
        counts = measure.counts_between(fast, slow)
        assert list(counts) == [n] * 39


def test_counter_sees_a_dropped_and_an_extra_pulse():
    slow = np.array([0.0, 1.0, 2.0, 3.0])
    fast = np.array([0.1, 0.2, 0.3, 1.1, 1.2, 2.1, 2.2, 2.3, 2.4])
    assert list(measure.counts_between(fast, slow)) == [3, 2, 4]


def test_counter_rejects_bad_slow_train():
    with pytest.raises(MeasurementError):
        measure.counts_between([0.1], [1.0])
    with pytest.raises(MeasurementError):
        measure.counts_between([0.1], [1.0, 0.5])


def test_centred_count_holds_while_the_phase_crosses_zero():
    period = 31.25e-9
    ref = np.arange(12) * period
    # fdiv starts 700 ps early and drifts 213 ps later each cycle, so it crosses its ref edges at the fourth
    fdiv = ref - 700e-12 + np.arange(12) * 213e-12
    assert list(measure.counts_around(fdiv, ref[1:-1], period / 2)) == [1] * 10
    assert 0 in measure.counts_between(fdiv, ref[1:])


def test_centred_count_sees_a_missing_and_a_double_edge():
    ref = np.array([0.0, 1.0, 2.0, 3.0])
    fdiv = np.array([0.01, 0.98, 1.02, 2.9])
    assert list(measure.counts_around(fdiv, ref, 0.5)) == [1, 2, 0, 1]
    with pytest.raises(MeasurementError):
        measure.counts_around(fdiv, ref, 0.6)


# PHASE ERROR
def test_phase_error_sign_and_size():
    ref = np.arange(10) * 31.25e-9
    late = ref + 120e-12
    early = ref - 80e-12
    assert np.allclose(measure.phase_errors(ref, late), 120e-12)
    assert np.allclose(measure.phase_errors(ref, early[1:]), -80e-12)


# POWER
def test_mean_power_of_known_current():
    time = np.linspace(0, 1e-6, 1001)
    current = 1e-3 + 1e-3 * (time > 0.5e-6)
    assert measure.mean_power(time, current, 1.8, 0.0, 1e-6) == pytest.approx(2.7e-3, rel=2e-3)
    assert measure.mean_power(time, current, 1.8, 0.6e-6, 1e-6) == pytest.approx(3.6e-3, rel=1e-6)


def test_power_window_outside_fails():
    with pytest.raises(MeasurementError):
        measure.mean_power([0, 1e-6], [1e-3, 1e-3], 1.8, 0.0, 2e-6)


# BANDS AND TRIM
def test_band_overlap_known_value():
    spans = [(800e6, 1100e6), (700e6, 860e6), (600e6, 760e6)]
    # 60/160 and 60/160 of the narrower span
    assert measure.band_overlap_pct(spans) == pytest.approx(37.5)


def test_band_overlap_picks_the_worst_in_either_order():
    a = [(800e6, 1100e6), (700e6, 860e6), (600e6, 710e6)]
    worst = 100 * 10 / 110
    assert measure.band_overlap_pct(a) == pytest.approx(worst)
    assert measure.band_overlap_pct(list(reversed(a))) == pytest.approx(worst)
    b = [(600e6, 710e6), (700e6, 860e6), (800e6, 1100e6)]
    assert measure.band_overlap_pct(b) == pytest.approx(worst)


def test_band_gap_is_negative():
    assert measure.band_overlap_pct([(800e6, 900e6), (600e6, 780e6)]) == pytest.approx(-20.0)


def test_band_without_span_fails():
    with pytest.raises(MeasurementError):
        measure.band_overlap_pct([(800e6, 800e6), (600e6, 790e6)])
    with pytest.raises(MeasurementError):
        measure.band_overlap_pct([(800e6, 900e6)])


def test_largest_step_in_both_orders():
    rising = [100.0, 100.4, 101.0, 101.3]
    assert measure.largest_step_pct(rising) == pytest.approx(0.6 / 100.4 * 100)
    assert measure.largest_step_pct(list(reversed(rising))) == pytest.approx(0.6 / 100.4 * 100)


def test_step_of_garbled_codes_fails():
    with pytest.raises(MeasurementError):
        measure.largest_step_pct([100.0])
    with pytest.raises(MeasurementError):
        measure.largest_step_pct([100.0, -1.0])


# FIGURE OF MERIT
def test_fom_of_the_12_ghz_oscillator():
    assert measure.fom_db(12e9, 600e3, -102.2, 7.7) == pytest.approx(-179.4, abs=0.05)


def test_fom_terms_have_their_signs():
    base = measure.fom_db(1e9, 1e6, -100.0, 1.0)
    assert base == pytest.approx(-160.0)
    assert measure.fom_db(2e9, 1e6, -100.0, 1.0) == pytest.approx(base - 6.0206, abs=1e-3)
    assert measure.fom_db(1e9, 1e6, -100.0, 2.0) == pytest.approx(base + 3.0103, abs=1e-3)


def test_fom_rejects_nonsense():
    with pytest.raises(MeasurementError):
        measure.fom_db(1e9, 0.0, -100.0, 1.0)


# FILES
def test_read_wrdata(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("0 0.1 0 1.0\n1e-9 0.2 1e-9 1.1\n2e-9 0.3 2e-9 1.2\n")
    time, (a, b) = measure.read_wrdata(path, 2)
    assert list(time) == [0, 1e-9, 2e-9] and list(b) == [1.0, 1.1, 1.2]


def test_read_wrdata_garbled_or_missing(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("0 0.1 0\n1e-9 x 1e-9\n")
    with pytest.raises(MeasurementError):
        measure.read_wrdata(path, 2)
    with pytest.raises(MeasurementError):
        measure.read_wrdata(tmp_path / "none.txt", 1)
