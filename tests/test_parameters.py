import math

import numpy as np
import pytest

from assure_lock.parameters import (FIT_FROM, FitError, RingLaw, fit_release, log_quadratic, read_columns, read_table,
                                   release_response, ring_fit, settled_current, time_constant)


def test_log_quadratic_known_answer():
    currents = np.array([10e-6, 20e-6, 30e-6, 45e-6])
    x = np.log(currents)
    frequencies = np.exp(2.0 + 0.9 * x - 0.01 * x * x)
    a, b, c, low, high, error = log_quadratic(currents, frequencies)
    assert (a, b, c) == pytest.approx((2.0, 0.9, -0.01), abs=1e-6)
    assert (low, high) == pytest.approx((x[0], x[-1]))
    assert error < 1e-9


def test_log_quadratic_reports_its_error():
    currents = np.array([10e-6, 20e-6, 30e-6, 40e-6])
    frequencies = np.array([1e9, 2e9, 2e9, 3e9])
    assert log_quadratic(currents, frequencies)[-1] > 0.05


def test_log_quadratic_refuses_a_ring_that_slows():
    with pytest.raises(FitError):
        log_quadratic([10e-6, 20e-6, 30e-6], [1e9, 1.2e9, 1.1e9])


@pytest.mark.parametrize("currents, frequencies", [([1e-6, 0.0, 2e-6], [1e9, 2e9, 3e9]),
                                                   ([1e-6, 2e-6], [1e9, 2e9]),
                                                   ([1e-6, 2e-6, 3e-6], [1e9, 2e9])])
def test_log_quadratic_rejects_bad_input(currents, frequencies):
    with pytest.raises(FitError):
        log_quadratic(currents, frequencies)


def test_ring_law_goes_straight_on_outside_its_span():
    law = RingLaw(1.0, 2.0, -0.5, 0.0, 1.0)
    assert law.log_frequency(0.5) == pytest.approx(1.0 + 1.0 - 0.125)
    # end slopes 2.0 at 0 and 1.0 at 1
    assert law.log_frequency(-1.0) == pytest.approx(1.0 - 2.0)
    assert law.log_frequency(3.0) == pytest.approx(2.5 + 2.0)


def test_settled_current_is_linear_in_code():
    vgrid = np.array([0.0, 1.0, 2.0])
    base, top = np.array([1.0, 2.0, 3.0]), np.array([3.0, 5.0, 7.0])
    assert settled_current(vgrid, base, top, 1.0, 0) == pytest.approx(2.0)
    assert settled_current(vgrid, base, top, 1.0, 127) == pytest.approx(5.0)
    assert settled_current(vgrid, base, top, 0.5, 63.5) == pytest.approx(0.5 * (1.5 + 4.0))


def test_ring_fit_needs_every_band():
    vgrid = np.linspace(0, 1.8, 10)
    base = np.tile(10e-6 + 10e-6 * vgrid, (2, 1))
    top = 1.5 * base
    points = {(t, b): [(0.6, 1e9), (0.9, 1.2e9), (1.2, 1.4e9)] for t in (27.0, 125.0) for b in range(16)}
    law, _ = ring_fit((27.0, 125.0), vgrid, base, top, points)
    assert law["c"].shape == (2, 16)
    del points[(125.0, 7)]
    with pytest.raises(FitError):
        ring_fit((27.0, 125.0), vgrid, base, top, points)


def test_time_constant():
    assert time_constant(4.605170e-6, 100) == pytest.approx(1e-6, rel=1e-6)
    with pytest.raises(FitError):
        time_constant(0.0, 100)


def test_read_table(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text(" 0.0 1e-6\n 0.5 2e-6\n 1.0 4e-6\n")
    x, y = read_table(path)
    assert list(x) == [0.0, 0.5, 1.0] and y[2] == 4e-6


@pytest.mark.parametrize("text", [" 0.0 1e-6\n 0.5 x\n 1.0 4e-6\n", " 0.0 1e-6\n", " 0.0\n 0.5\n 1.0\n"])
def test_read_table_garbled_fails(tmp_path, text):
    path = tmp_path / "table.txt"
    path.write_text(text)
    with pytest.raises(FitError):
        read_table(path)


# RELEASE OF THE STATIC PATH
FALL = 406.25e-9
FILTER = 5e-6


def test_release_response_known_points():
    times = np.array([-1e-9, 0.0, FALL, FALL + FILTER])
    share = release_response(times, FALL, 20e-9, 100e-9, FILTER)
    assert share[0] == 0.0 and share[1] == pytest.approx(0.0, abs=1e-12)
    # two lags of 20 and 100 ns: the gap at the fall is (100 e^-t/100 - 20 e^-t/20) / 80
    gap = (100 * math.exp(-406.25 / 100) - 20 * math.exp(-406.25 / 20)) / 80
    assert share[2] == pytest.approx(1 - gap, rel=1e-9)
    # the diodes have settled by the fall, so the lines close the gap with the filter's time constant
    assert 1 - share[3] == pytest.approx(gap / math.e, rel=1e-3)


def test_release_response_equal_lags():
    times = np.array([50e-9])
    share = release_response(times, FALL, 50e-9, 50e-9, FILTER)
    assert share[0] == pytest.approx(1 - 2 / math.e, rel=1e-6)


@pytest.mark.parametrize("source, bypass", [(30e-9, 400e-9), (400e-9, 30e-9), (60e-9, 2e-6)])
def test_fit_release_finds_both_lags(source, bypass):
    times = np.linspace(-100e-9, FALL + 4e-6, 900)
    share = release_response(times, FALL, source, bypass, FILTER)
    tau_source, tau_bypass, worst = fit_release(times, share, FALL, FILTER)
    assert tau_source == pytest.approx(source, rel=0.02)
    assert tau_bypass == pytest.approx(bypass, rel=0.02)
    assert worst < 1e-4


def test_fit_release_takes_the_faster_lag_for_the_diodes_when_both_settle():
    times = np.linspace(-100e-9, FALL + 4e-6, 900)
    share = release_response(times, FALL, 40e-9, 15e-9, FILTER)
    tau_source, tau_bypass, worst = fit_release(times, share, FALL, FILTER)
    assert tau_source < tau_bypass < 100e-9 and worst < 1e-4


def test_fit_release_leaves_out_the_slew_from_the_rails():
    times = np.linspace(-100e-9, FALL + 4e-6, 900)
    share = release_response(times, FALL, 30e-9, 400e-9, FILTER)
    slewing = times < FIT_FROM * FALL
    share[slewing] = np.clip(times[slewing] / 300e-9, 0.0, None)
    tau_source, tau_bypass, worst = fit_release(times, share, FALL, FILTER)
    assert tau_source == pytest.approx(30e-9, rel=0.02) and tau_bypass == pytest.approx(400e-9, rel=0.02)


def test_fit_release_reports_its_error():
    times = np.linspace(0.0, FALL + 4e-6, 400)
    share = np.where(times < 1e-6, 0.5, 1.0)
    assert fit_release(times, share, FALL, FILTER)[2] > 0.1


@pytest.mark.parametrize("times, share, fall", [
    (np.linspace(0, 5e-6, 10), np.ones(10), FALL),
    (np.linspace(0, 5e-6, 100), np.ones(99), FALL),
    (np.linspace(0, 5e-6, 100), np.full(100, np.nan), FALL),
    (np.linspace(0, 5e-6, 100), np.ones(100), 6e-6),
])
def test_fit_release_rejects_bad_input(times, share, fall):
    with pytest.raises(FitError):
        fit_release(times, share, fall, FILTER)


def test_read_columns(tmp_path):
    path = tmp_path / "probe.txt"
    path.write_text(" 0 1e-6 0 2e-6\n 1e-9 3e-6 1e-9 4e-6\n 2e-9 5e-6 2e-9 6e-6\n")
    times, (first, second) = read_columns(path, 2)
    assert list(times) == [0.0, 1e-9, 2e-9]
    assert list(first) == [1e-6, 3e-6, 5e-6] and list(second) == [2e-6, 4e-6, 6e-6]


@pytest.mark.parametrize("text", [" 0 1e-6 0 2e-6\n 1e-9 3e-6 2e-9 4e-6\n 2e-9 5e-6 2e-9 6e-6\n",
                                  " 0 1e-6 0 2e-6\n 1e-9 3e-6 1e-9\n 2e-9 5e-6 2e-9 6e-6\n",
                                  " 0 1e-6 0 x\n 1e-9 3e-6 1e-9 4e-6\n 2e-9 5e-6 2e-9 6e-6\n",
                                  " 0 1e-6 0 2e-6\n"])
def test_read_columns_garbled_fails(tmp_path, text):
    path = tmp_path / "probe.txt"
    path.write_text(text)
    with pytest.raises(FitError):
        read_columns(path, 2)
