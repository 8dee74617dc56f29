import tomllib
from pathlib import Path

import numpy as np
import pytest
from conftest import synthetic_parameters

from assure_lock.model import Loop, Transfer, bandwidth_and_peaking, jitter_transfer, phase_step
from assure_lock.plant import Controls, ParameterError, Plant, dump_parameters, load_parameters
from benches.blocks import read_transfer
from benches.loop import CYCLES_STEP, agreement

CASE = Path(__file__).parent / "cases" / "model" / "cycles_ss.toml"
ERRORS = np.array([-1.5e-9, -300e-12, -100e-12, 0.0, 100e-12, 300e-12, 1.5e-9])


def linear(icp=20e-6, offset=0.0):
    return Transfer(ERRORS, icp * (ERRORS - offset))


def case():
    data = tomllib.loads(CASE.read_text())
    transfer, kicks = read_transfer(data["transfer"], data["vdd"])
    loop = Loop(icp=data["icp"], resistor=data["resistor"], c1=data["c1"], c2=data["c2"], kvco=data["kvco"],
                ndiv=31, fref=32e6, offset=data["offset"])
    return data, loop, transfer, kicks


# TABLE

def test_charge_runs_on_beyond_the_table():
    transfer = Transfer([-1e-9, 0.0, 1e-9], [-20e-15, 1e-15, 21e-15])
    assert transfer.charge(2e-9) == pytest.approx(41e-15)
    assert transfer.charge(-2e-9) == pytest.approx(-41e-15)
    assert transfer.charge(0.5e-9) == pytest.approx(11e-15)


def test_zero_and_slope():
    transfer = linear(offset=-10e-12)
    assert transfer.zero() == pytest.approx(-10e-12)
    assert transfer.slope() == pytest.approx(20e-6)


def test_voltages_interpolate_and_hold():
    rows = [16e-6 * ERRORS, 24e-6 * ERRORS]
    transfer = Transfer(ERRORS, rows, [0.6, 1.2])
    assert transfer.at(0.9).slope() == pytest.approx(20e-6)
    assert transfer.at(1.5).slope() == pytest.approx(24e-6)
    assert transfer.charge_at(100e-12, 0.9) == pytest.approx(2e-15)
    with pytest.raises(ValueError):
        transfer.charge(0.0)


def test_bad_tables_fail():
    with pytest.raises(ValueError):
        Transfer([0.0, -1e-12, 1e-12], [0.0, 0.0, 0.0])
    with pytest.raises(ValueError):
        Transfer(ERRORS, [ERRORS], [0.9])
    with pytest.raises(ValueError):
        Transfer(ERRORS, ERRORS[:-1])
    with pytest.raises(ValueError):
        Transfer(ERRORS, ERRORS * 0 + 1e-15).zero()


# LOOP MODEL

def test_linear_transfer_is_the_ideal_pump():
    ideal = Loop(offset=-20e-12)
    measured = Loop(offset=-20e-12, transfer=linear(ideal.icp, -20e-12))
    assert measured.gain == pytest.approx(ideal.icp)
    assert phase_step(measured, -1e-9, 60) == pytest.approx(phase_step(ideal, -1e-9, 60), abs=1e-15)
    f = np.logspace(4, 7, 20)
    assert jitter_transfer(measured, f) == pytest.approx(jitter_transfer(ideal, f))


def test_gain_is_the_slope_at_lock():
    # 50 % steeper inside 100 ps of lock, as the drawn pump at ss
    charges = np.where(np.abs(ERRORS) <= 100e-12, 30e-6 * ERRORS, 20e-6 * ERRORS + np.sign(ERRORS) * 1e-15)
    loop = Loop(transfer=Transfer(ERRORS, charges))
    assert loop.gain == pytest.approx(30e-6)
    assert bandwidth_and_peaking(loop)[0] > bandwidth_and_peaking(Loop())[0]


def test_settles_to_the_transfer_zero():
    loop = Loop(offset=0.0, transfer=linear(offset=-30e-12))
    assert phase_step(loop, -1e-9, 300)[-1] == pytest.approx(-30e-12, abs=0.5e-12)


def test_kick_before_the_first_edge():
    loop = Loop(kick=10e-15)
    plain = phase_step(loop, -200e-12, 10)
    kicked = phase_step(loop, -200e-12, 10, enabled=20e-9)
    assert kicked[0] == plain[0]
    # charge into vctrl speeds the ring, so fdiv comes earlier
    assert np.all(kicked[1:] < plain[1:])
    assert phase_step(Loop(), -200e-12, 10, enabled=20e-9) == pytest.approx(phase_step(Loop(), -200e-12, 10))


def test_read_transfer_of_the_deck():
    data, loop, transfer, kicks = case()
    assert transfer.errors.size == 17 and transfer.voltages == pytest.approx([0.57, 0.855, 1.14])
    assert kicks == pytest.approx([11.5e-15] * 3, rel=0.01)
    middle = transfer.at(data["lock_vctrl"])
    # long pulses carry about the pump current, short ones half as much again
    assert (middle.charge(1.5e-9) - middle.charge(-1.5e-9)) / 3e-9 == pytest.approx(loop.icp, rel=0.06)
    assert middle.slope() / loop.icp == pytest.approx(1.5, abs=0.1)


def test_ten_cycles_at_ss_with_transfer_and_kick():
    data, loop, transfer, kicks = case()
    measured = data["errors"]
    drift = np.array(data["free_drift"])
    ideal = phase_step(loop, measured[0], 10, free_drift=drift)
    loop.transfer = transfer.at(data["lock_vctrl"])
    loop.kick = float(np.interp(data["lock_vctrl"], transfer.voltages, kicks))
    modelled = phase_step(loop, measured[0], 10, free_drift=drift, enabled=data["enabled"])
    assert agreement(measured, ideal, CYCLES_STEP) > 15
    assert agreement(measured, modelled, CYCLES_STEP) < 5


# PLANT

def with_transfer(params, transfer):
    params = dict(params)
    params["transfer"] = {"vctrl": transfer.voltages.tolist(), "error": transfer.errors.tolist(),
                          "charge": transfer.charges.tolist()}
    return params


def one_pair(params, error):
    """vctrl after one ref and fdiv pair error apart, with the pump on and the ring held still."""
    plant = Plant(params)
    controls = Controls(pd=False, bias_pd=False, cp_en=True, pfd_en=True)
    plant.vctrl = plant.vc1 = params["vdd"] / 2
    plant.bias = 1.0
    plant._ref_edge(0.0, controls)
    plant._fdiv_edge(error, controls)
    before = plant.vctrl
    plant._reset(plant.reset_at, controls)
    return plant.vctrl - before, plant


def test_plant_takes_the_transfer_at_reset():
    params = synthetic_parameters()
    vdd = params["vdd"]
    steep = 1.5 * 0.5 * (params["pump"]["up"][1] + params["pump"]["down"][1])
    transfer = Transfer(ERRORS, [steep * ERRORS] * 3, [vdd / 3, vdd / 2, 2 * vdd / 3])
    up, down = params["pump"]["up"][1], params["pump"]["down"][1]
    reset = params["detector"]["reset"]
    for error in (-200e-12, 50e-12):
        step, _ = one_pair(with_transfer(params, transfer), error)
        ideal = up * (reset + max(error, 0)) - down * (reset + max(-error, 0))
        assert step == pytest.approx((steep * error - ideal) / params["filter"]["c2"])
    step, _ = one_pair(params, -200e-12)
    assert step == 0.0


def test_plant_transfer_round_trip(tmp_path):
    params = synthetic_parameters()
    transfer = Transfer(ERRORS, [20e-6 * ERRORS] * 3, [0.6, 0.9, 1.2])
    path = tmp_path / "params.toml"
    dump_parameters(with_transfer(params, transfer), path, "a test")
    assert load_parameters(path)["transfer"]["error"] == pytest.approx(ERRORS.tolist())
    broken = with_transfer(params, transfer)
    broken["transfer"]["charge"] = broken["transfer"]["charge"][:2]
    dump_parameters(broken, path, "a test")
    with pytest.raises(ParameterError):
        load_parameters(path)
