import math

import pytest
from conftest import StubSim

from benches import pump


def idle(step, charge):
    return {"cp_kick_mv": step, "cp_kick_fc": charge, "kick_up_max": 0.01, "kick_dn_max": 0.03}


def test_kick_keeps_its_sign():
    assert pump.kick(StubSim(idle(4.14, 10.8))) == {"cp_kick_mv": 4.14, "cp_kick_fc": 10.8}
    assert pump.kick(StubSim(idle(-0.5, -1.3))) == {"cp_kick_mv": -0.5, "cp_kick_fc": -1.3}


def test_kick_with_a_detector_pulse_fails():
    for drive in ("kick_up_max", "kick_dn_max"):
        figures = idle(0.1, 0.3)
        figures[drive] = 1.7
        with pytest.raises(ValueError):
            pump.kick(StubSim(figures))


def test_kick_missing_or_garbled_fails():
    figures = idle(0.1, 0.3)
    del figures["cp_kick_fc"]
    with pytest.raises(RuntimeError):
        pump.kick(StubSim(figures))
    with pytest.raises(ValueError):
        pump.kick(StubSim(idle(math.nan, 0.3)))
    with pytest.raises(ValueError):
        pump.kick(StubSim(idle(0.1, math.inf)))
