import math

import numpy as np
import pytest

from assure_lock.parameters import FitError, power_law, read_table, ring_fit, settled_current, time_constant


def test_power_law_known_answer():
    currents = np.array([10e-6, 20e-6, 30e-6, 45e-6])
    frequencies = 2e9 * (currents / 10e-6) ** 0.8
    a, b, error = power_law(currents, frequencies)
    assert b == pytest.approx(0.8, abs=1e-9)
    assert a == pytest.approx(math.log(2e9) - 0.8 * math.log(10e-6), abs=1e-6)
    assert error < 1e-9


def test_power_law_reports_its_error():
    currents = np.array([10e-6, 20e-6, 30e-6])
    frequencies = np.array([1e9, 2e9, 2e9])
    assert power_law(currents, frequencies)[2] > 0.05


@pytest.mark.parametrize("currents, frequencies", [([1e-6, 0.0, 2e-6], [1e9, 2e9, 3e9]),
                                                   ([1e-6, 2e-6], [1e9, 2e9, 3e9]),
                                                   ([1e-6], [1e9])])
def test_power_law_rejects_bad_input(currents, frequencies):
    with pytest.raises(FitError):
        power_law(currents, frequencies)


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
    a, b, _ = ring_fit((27.0, 125.0), vgrid, base, top, points)
    assert a.shape == (2, 16)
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
