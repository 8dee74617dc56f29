import math

import pytest
from conftest import StubSim

from benches import pump


def test_spur_of_a_known_ripple():
    # 1 mV of 32 MHz ripple at 496 MHz/V: beta = 496e3 / 32e6, spur = 20 log(beta / 2)
    expected = 20 * math.log10(496e6 * 1e-3 / (2 * 32e6))
    assert pump.spur(pump.locked(StubSim({"ripple_a1_v": 1e-3, "power_uw": 180.0}))["ripple_a1_v"], 496e6) == pytest.approx(expected)
    assert expected == pytest.approx(-42.21, abs=0.01)


def test_spur_doubles_with_gain_and_ripple():
    base = pump.spur(1e-3, 250e6)
    assert pump.spur(1e-3, 500e6) - base == pytest.approx(6.0206, abs=1e-3)
    assert pump.spur(2e-3, 250e6) - base == pytest.approx(6.0206, abs=1e-3)


def test_locked_run_without_a_ripple_or_power_fails():
    with pytest.raises(RuntimeError, match="ripple_a1_v"):
        pump.locked(StubSim({"power_uw": 180.0}))
    with pytest.raises(RuntimeError, match="power_uw"):
        pump.locked(StubSim({"ripple_a1_v": 1e-3}))
    with pytest.raises(ValueError):
        pump.spur(0.0, 500e6)
