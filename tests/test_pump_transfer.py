import tomllib
from pathlib import Path

import numpy as np
import pytest
from conftest import synthetic_parameters

from assure_lock.measure import MeasurementError
from assure_lock.model import Loop, Transfer, bandwidth_and_peaking, jitter_transfer, phase_step
from assure_lock.plant import Controls, ParameterError, Plant, check_transfer, dump_parameters, load_parameters
from assure_lock.spice import parse_figures
from benches.blocks import code_currents, read_transfer, slope_ratios, transfer_table
from benches.loop import CYCLES_STEP, agreement

CASE = Path(__file__).parent / "cases" / "model" / "cycles_ss.toml"
TOP_CODE = Path(__file__).parent / "cases" / "pump" / "cp_transfer_tt_code3.txt"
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
    assert transfer.charge(2e-9) == pytest.approx(41e-15, rel=1e-9, abs=0)
    assert transfer.charge(-2e-9) == pytest.approx(-41e-15, rel=1e-9, abs=0)
    assert transfer.charge(0.5e-9) == pytest.approx(11e-15, rel=1e-9, abs=0)


def test_zero_and_slope():
    transfer = linear(offset=-10e-12)
    assert transfer.zero() == pytest.approx(-10e-12, abs=0.01e-12)
    assert transfer.slope() == pytest.approx(20e-6)


def test_voltages_interpolate_and_hold():
    rows = [16e-6 * ERRORS, 24e-6 * ERRORS]
    transfer = Transfer(ERRORS, rows, [0.6, 1.2])
    assert transfer.at(0.9).slope() == pytest.approx(20e-6)
    assert transfer.at(1.5).slope() == pytest.approx(24e-6)
    assert transfer.charge_at(100e-12, 0.9) == pytest.approx(2e-15, rel=1e-9, abs=0)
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
    assert kicks == pytest.approx([11.5e-15] * 3, rel=0.01, abs=0)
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


# CODES

def test_read_transfer_at_code_11():
    transfer, kicks = read_transfer(parse_figures(TOP_CODE.read_text()), 1.8, 3)
    middle = transfer.at(0.9)
    # long pulses carry the code's 40 uA, and the slope at lock is 1.41 times that at tt
    assert (middle.charge(1.5e-9) - middle.charge(-1.5e-9)) / 3e-9 == pytest.approx(40e-6, rel=0.06)
    assert middle.slope() == pytest.approx(56.5e-6, rel=0.02)
    assert kicks == pytest.approx([15.6e-15] * 3, rel=0.01, abs=0)


def test_read_transfer_at_another_code_fails():
    figures = parse_figures(TOP_CODE.read_text())
    with pytest.raises(MeasurementError, match="not 1"):
        read_transfer(figures, 1.8, 1)
    low = dict(figures, transfer_icp1_v=0.0)
    with pytest.raises(MeasurementError, match="icp1"):
        read_transfer(low, 1.8, 3)
    unnamed = {key: value for key, value in figures.items() if key != "transfer_code"}
    with pytest.raises(MeasurementError):
        read_transfer(unnamed, 1.8, 3)


def sink_figures():
    """cp_dc currents in uA at the bench sink, 1 % above nominal with dn 2 % above up."""
    figures = {}
    for code in range(4):
        figures[f"cp_iup_code{code}_ua"] = 10.1 * (code + 1)
        figures[f"cp_idn_code{code}_ua"] = 1.02 * 10.1 * (code + 1)
    return figures


def test_code_currents_scale_to_the_bias_cell():
    currents = code_currents(sink_figures(), 19e-6)
    assert currents == pytest.approx([9.5e-6, 19e-6, 28.5e-6, 38e-6], rel=1e-9, abs=0)


def test_slope_ratios_at_every_code_and_voltage():
    currents = [10e-6, 20e-6, 30e-6, 40e-6]
    transfers = {code: Transfer(ERRORS, [(1.2 + 0.1 * row) * current * ERRORS for row in range(3)],
                                [0.6, 0.9, 1.2]) for code, current in enumerate(currents)}
    ratios = slope_ratios(transfers, currents, 1.8)
    assert len(ratios) == 12
    assert ratios["pump_slope_ratio_code3_lo"] == pytest.approx(1.2)
    assert ratios["pump_slope_ratio_code0_hi"] == pytest.approx(1.4)
    with pytest.raises(KeyError):
        slope_ratios({1: transfers[1]}, currents, 1.8)


def test_transfer_table_holds_every_code_and_switch():
    transfers = {code: Transfer(ERRORS, [20e-6 * ERRORS] * 3, [0.6, 0.9, 1.2]) for code in range(4)}
    kicks = {f"cp_code_kick_to{code:02b}_{side}_fc": -0.5 * (code + 1)
             for code in range(3) for side in ("lo", "mid", "hi")}
    table = transfer_table(transfers, kicks, 1.8)
    check_transfer(table, "a test")
    assert table["switch_to2"] == pytest.approx([-1.5e-15] * 3, rel=1e-9, abs=0)
    assert np.shape(table["charge_code3"]) == (3, ERRORS.size)
    del kicks["cp_code_kick_to01_mid_fc"]
    with pytest.raises(KeyError):
        transfer_table(transfers, kicks, 1.8)


# PLANT

def with_transfer(params, transfers, switches=None):
    """params with a [transfer] table of the given codes' tables and code switch charges (C) over vdd/3 to 2vdd/3."""
    params = dict(params)
    vdd = params["vdd"]
    table = {"vctrl": [vdd / 3, vdd / 2, 2 * vdd / 3]}
    for code, transfer in transfers.items():
        table[f"error_code{code}"] = transfer.errors.tolist()
        table[f"charge_code{code}"] = transfer.charges.tolist()
    for code, charges in (switches or {}).items():
        table[f"switch_to{code}"] = list(charges)
    params["transfer"] = table
    return params


def steep(params, code, factor=1.5):
    """A transfer at one code, linear at factor times its current at every control voltage."""
    current = 0.5 * (params["pump"]["up"][code] + params["pump"]["down"][code])
    return Transfer(ERRORS, [factor * current * ERRORS] * 3, [params["vdd"] / k for k in (3, 2, 1.5)])


def one_pair(params, error, code=1):
    """vctrl after one ref and fdiv pair error apart, with the pump on at a code and the ring held still."""
    plant = Plant(params)
    controls = Controls(icp=code, pd=False, bias_pd=False, cp_en=True, pfd_en=True)
    plant.vctrl = plant.vc1 = params["vdd"] / 2
    plant.bias = 1.0
    plant._ref_edge(0.0, controls)
    plant._fdiv_edge(error, controls)
    before = plant.vctrl
    plant._reset(plant.reset_at, controls)
    return plant.vctrl - before, plant


def test_plant_takes_the_transfer_of_its_code():
    params = synthetic_parameters()
    reset = params["detector"]["reset"]
    # code 11 is 1.2 times steeper than its current, code 01 twice; neither is scaled from the other
    measured = with_transfer(params, {1: steep(params, 1, 2.0), 3: steep(params, 3, 1.2)})
    for code, factor in ((1, 2.0), (3, 1.2)):
        up, down = params["pump"]["up"][code], params["pump"]["down"][code]
        for error in (-200e-12, 50e-12):
            step, _ = one_pair(measured, error, code)
            ideal = up * (reset + max(error, 0)) - down * (reset + max(-error, 0))
            wanted = (factor * 0.5 * (up + down) * error - ideal) / params["filter"]["c2"]
            assert step == pytest.approx(wanted, rel=1e-9, abs=0)
    step, _ = one_pair(params, -200e-12)
    assert step == 0.0


def test_plant_without_the_code_transfer_fails():
    params = with_transfer(synthetic_parameters(), {1: steep(synthetic_parameters(), 1)})
    with pytest.raises(ParameterError, match="code 11"):
        one_pair(params, 50e-12, code=3)
    assert Plant(params).pump_transfer(1).errors.size == ERRORS.size


def test_code_switch_charge_at_lock():
    params = synthetic_parameters(leakage=0.0)
    vdd = params["vdd"]
    switched = with_transfer(params, {1: steep(params, 1), 3: steep(params, 3)}, {1: [-3e-15, -2e-15, -1e-15]})
    c1, c2 = params["filter"]["c1"], params["filter"]["c2"]
    for vctrl, wanted in ((vdd / 2, -2e-15), (0.75 * vdd / 2 + 0.25 * 2 * vdd / 3, -1.75e-15), (0.2, -3e-15)):
        plant = Plant(switched)
        plant.vctrl = plant.vc1 = vctrl
        plant.advance(1 / 32e6, Controls(icp=3, pd=True))
        before = c1 * plant.vc1 + c2 * plant.vctrl
        plant.advance(1 / 32e6, Controls(icp=1, pd=True))
        assert c1 * plant.vc1 + c2 * plant.vctrl - before == pytest.approx(wanted, rel=1e-6, abs=0)
        # back to 11 is not measured and carries nothing
        before = c1 * plant.vc1 + c2 * plant.vctrl
        plant.advance(1 / 32e6, Controls(icp=3, pd=True))
        assert c1 * plant.vc1 + c2 * plant.vctrl - before == pytest.approx(0.0, abs=1e-21)
    plant = Plant(switched)
    plant.advance(1 / 32e6, Controls(icp=3, pd=True))
    with pytest.raises(ParameterError, match="11 to 00"):
        plant.advance(1 / 32e6, Controls(icp=0, pd=True))


def test_plant_transfer_round_trip(tmp_path):
    params = synthetic_parameters()
    transfers = {code: steep(params, code) for code in range(4)}
    path = tmp_path / "params.toml"
    dump_parameters(with_transfer(params, transfers, {0: [1e-15] * 3}), path, "a test")
    loaded = load_parameters(path)
    assert loaded["transfer"]["error_code2"] == pytest.approx(ERRORS.tolist(), rel=1e-9, abs=0)
    assert Plant(loaded).pump_transfer(2).at(0.9).slope() == pytest.approx(1.5 * 30e-6)
    broken = with_transfer(params, transfers)
    broken["transfer"]["charge_code2"] = broken["transfer"]["charge_code2"][:2]
    dump_parameters(broken, path, "a test")
    with pytest.raises(ParameterError, match="charge_code2"):
        load_parameters(path)


def test_plant_refuses_the_single_table():
    params = synthetic_parameters()
    transfer = steep(params, 1)
    params["transfer"] = {"vctrl": transfer.voltages.tolist(), "error": transfer.errors.tolist(),
                          "charge": transfer.charges.tolist()}
    with pytest.raises(ParameterError, match="every code"):
        Plant(params)
