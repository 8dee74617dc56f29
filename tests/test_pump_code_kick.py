import math
from pathlib import Path

import pytest
from conftest import StubSim

from assure_lock.spice import parse_figures
from benches import pump

CASE = Path(__file__).parent / "cases" / "pump" / "cp_code_kick_tt.txt"


def figures():
    return parse_figures(CASE.read_text())


def test_code_kick_is_the_switch_less_the_held_copy():
    kicks = pump.code_kick(StubSim(figures()))
    assert len(kicks) == 9
    assert kicks["cp_code_kick_to01_mid_fc"] == pytest.approx(0.270958 - 0.562012)
    assert kicks["cp_code_kick_to00_lo_fc"] == pytest.approx(-0.435668 - 0.514196)
    assert kicks["cp_code_kick_to10_hi_fc"] == pytest.approx(0.107163 - 0.546246)


def test_code_kick_keeps_its_sign():
    raised = figures()
    raised["code_kick_mid_to1_fc"] = raised["code_kick_mid_hold_fc"] + 2.0
    assert pump.code_kick(StubSim(raised))["cp_code_kick_to01_mid_fc"] == pytest.approx(2.0)


def test_code_kick_missing_or_garbled_fails():
    missing = figures()
    del missing["code_kick_hi_hold_fc"]
    with pytest.raises(RuntimeError):
        pump.code_kick(StubSim(missing))
    garbled = figures()
    garbled["code_kick_lo_to2_fc"] = math.nan
    with pytest.raises(ValueError):
        pump.code_kick(StubSim(garbled))


def test_code_kick_without_the_switch_fails():
    stuck = figures()
    stuck["code_kick_to1_icp1_v"] = 1.8
    with pytest.raises(ValueError):
        pump.code_kick(StubSim(stuck))


def test_code_kick_with_a_detector_pulse_fails():
    fired = figures()
    fired["code_kick_drive_max_v"] = 1.7
    with pytest.raises(ValueError):
        pump.code_kick(StubSim(fired))
