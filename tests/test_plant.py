import math

import numpy as np
import pytest
from conftest import BAND0_MID, EXPONENT, VDD, starve, synthetic_parameters

from assure_lock.plant import Controls, ParameterError, Plant, dump_parameters, load_parameters

PERIOD = 1 / 32e6


def settled_plant(params, band=2, n_code=15, vctrl=VDD / 2):
    """Bias up, mirrors charged, vctrl preset, divider held."""
    plant = Plant(params)
    controls = Controls(band=band, n_code=n_code, pd=False, bias_pd=False, settle=True, preset_mid=True)
    for _ in range(200):
        plant.advance(PERIOD, controls)
    plant.vctrl = plant.vc1 = vctrl
    controls.settle = controls.preset_mid = False
    return plant, controls


def test_divider_period_is_n_ring_cycles(synthetic):
    plant, controls = settled_plant(synthetic, band=2, n_code=15)
    controls.div_rst_n = True
    edges = []
    for k in range(12):
        step = plant.advance(PERIOD, controls)
        edges += [k * PERIOD + t for t in step.fdiv_edges]
    expected = 31 / (BAND0_MID / (1 + 0.23 * 2))
    assert len(edges) >= 10
    assert (edges[-1] - edges[0]) / (len(edges) - 1) == pytest.approx(expected, rel=1e-4)


def test_held_divider_and_power_down_give_no_edges(synthetic):
    plant, controls = settled_plant(synthetic)
    assert plant.advance(PERIOD, controls).fdiv_edges == []
    controls.div_rst_n, controls.pd = True, True
    assert plant.advance(PERIOD, controls).fdiv_edges == []


def test_lone_reference_edge_charges_the_filter(synthetic):
    plant, controls = settled_plant(synthetic)
    controls.pfd_en = controls.cp_en = True
    plant.advance(PERIOD, controls)
    c1, c2 = synthetic["filter"]["c1"], synthetic["filter"]["c2"]
    before = c1 * plant.vc1 + c2 * plant.vctrl
    plant.advance(PERIOD, controls, ref_edge=10e-9)
    after = c1 * plant.vc1 + c2 * plant.vctrl
    # up stays on from the edge to the end of the step, less the leakage over the whole step
    expected = 20e-6 * (PERIOD - 10e-9) - synthetic["pump"]["leakage"] * PERIOD
    assert after - before == pytest.approx(expected, rel=1e-6)
    assert plant.up and not plant.down


def test_phase_error_sign_and_reset(synthetic):
    plant, controls = settled_plant(synthetic, band=2, n_code=15)
    first_edge = 31 / (BAND0_MID / 1.46)
    controls.div_rst_n = controls.pfd_en = controls.cp_en = True
    # reference 2 ns ahead of the first fdiv edge: fdiv late, positive error
    step = plant.advance(2 * PERIOD, controls, ref_edge=first_edge - 2e-9)
    # the up pulse speeds the ring up a little before the fdiv edge
    assert step.phase_error == pytest.approx(2e-9, abs=20e-12)
    assert not step.phase_ok
    assert not (plant.up or plant.down)


def test_phase_ok_for_a_small_error(synthetic):
    plant, controls = settled_plant(synthetic, band=2, n_code=15)
    first_edge = 31 / (BAND0_MID / 1.46)
    controls.div_rst_n = controls.pfd_en = controls.cp_en = True
    step = plant.advance(2 * PERIOD, controls, ref_edge=first_edge + 300e-12)
    assert step.phase_error == pytest.approx(-300e-12, abs=5e-12)
    assert step.phase_ok


def test_kick_moves_vctrl_on_pump_enable():
    params = synthetic_parameters(kick=15e-15, leakage=0.0)
    plant, controls = settled_plant(params)
    plant.advance(PERIOD, controls)
    c1, c2 = params["filter"]["c1"], params["filter"]["c2"]
    before = c1 * plant.vc1 + c2 * plant.vctrl
    controls.cp_en = True
    plant.advance(PERIOD, controls)
    assert c1 * plant.vc1 + c2 * plant.vctrl - before == pytest.approx(15e-15, rel=1e-6, abs=0)


@pytest.mark.parametrize("vctrl, flags", [(1.00, {"track_hi"}), (0.80, {"track_lo"}), (1.25, {"track_hi", "range_hi"}),
                                          (0.55, {"track_lo", "range_lo"}), (0.90, set())])
def test_comparators(synthetic, vctrl, flags):
    plant, controls = settled_plant(synthetic, vctrl=vctrl)
    step = plant.advance(PERIOD, controls)
    names = {"track_lo", "track_hi", "range_lo", "range_hi"}
    assert {name for name in names if getattr(step, name)} == flags


def test_comparator_hysteresis(synthetic):
    plant, controls = settled_plant(synthetic, vctrl=1.0)
    assert plant.advance(PERIOD, controls).track_hi
    # just under the threshold but inside the hysteresis: still high
    plant.vctrl = plant.vc1 = 0.55 * VDD - 2e-3
    assert plant.advance(PERIOD, controls).track_hi
    plant.vctrl = plant.vc1 = 0.55 * VDD - 5e-3
    assert not plant.advance(PERIOD, controls).track_hi


def test_mirror_filter_and_settle_bypass(synthetic):
    plant = Plant(synthetic)
    controls = Controls(band=0, pd=False, bias_pd=False, preset_mid=True)
    for _ in range(100):
        plant.advance(PERIOD, controls)
    slow = plant.advance(PERIOD, controls).frequency
    settled = plant.frequency(0, 64, VDD / 2)
    assert slow < 0.9 * settled
    controls.settle = True
    for _ in range(40):
        step = plant.advance(PERIOD, controls)
    assert step.frequency == pytest.approx(settled, rel=1e-3)


def test_trim_raises_frequency(synthetic):
    plant = Plant(synthetic)
    assert plant.frequency(3, 127, 0.9) > plant.frequency(3, 64, 0.9) > plant.frequency(3, 0, 0.9)


def test_temperature_blends_tables(synthetic):
    plant = Plant(synthetic)
    plant.temp = 76.0
    current = 0.5 * (starve(0.9, 64, 27.0) + starve(0.9, 64, 125.0))
    a = 0.5 * (synthetic["ring"]["a"][1][5] + synthetic["ring"]["a"][2][5])
    assert plant.frequency(5, 64, 0.9) == pytest.approx(math.exp(a + EXPONENT * math.log(current)), rel=1e-4)
    plant.temp = 125.0
    hot = plant.frequency(5, 64, 0.9)
    plant.temp = 27.0
    assert plant.frequency(5, 64, 0.9) > hot


def test_parameter_file_round_trip(synthetic, tmp_path):
    path = tmp_path / "params.toml"
    dump_parameters(synthetic, path, "a test")
    assert path.read_text().splitlines()[0] == "# Generated by a test. Do not edit."
    loaded = load_parameters(path)
    assert loaded["filter"]["r"] == synthetic["filter"]["r"]
    assert Plant(loaded).frequency(2, 64, 0.9) == pytest.approx(BAND0_MID / 1.46, rel=1e-9)


def test_parameter_file_missing_table_fails(synthetic, tmp_path):
    del synthetic["pump"]
    path = tmp_path / "params.toml"
    dump_parameters(synthetic, path, "a test")
    with pytest.raises(ParameterError):
        load_parameters(path)


def test_parameter_file_wrong_shape_fails(synthetic, tmp_path):
    synthetic["ring"]["a"] = synthetic["ring"]["a"][:2]
    path = tmp_path / "params.toml"
    dump_parameters(synthetic, path, "a test")
    with pytest.raises(ParameterError):
        load_parameters(path)


# RELEASE OF THE STATIC PATH
@pytest.mark.parametrize("bypass", [400e-9, 2e-6])
def test_release_drift_follows_the_static_lags(bypass):
    from assure_lock.parameters import release_response
    from benches.blocks import RELEASE_FALL, RELEASE_SPAN, RELEASE_START, model_release_drift

    params = synthetic_parameters()
    params["v2i"]["tau_bypass"] = bypass
    drift = model_release_drift(Plant(params), 15, 64)

    # the share of the static current at the middle of each 20-cycle window, through the ring's law
    plant = Plant(params)
    fall = RELEASE_FALL - RELEASE_START
    lags = (params["v2i"]["tau_source"], bypass, params["v2i"]["tau_filter"])
    static = plant.static_current(64, VDD / 2)
    early_period = 1 / plant.frequency_at(15, 64, VDD / 2, static * release_response([fall], fall, *lags)[0])
    late_period = 1 / plant.frequency(15, 64, VDD / 2)
    early, late = release_response([fall + 10 * early_period, fall + RELEASE_SPAN - 10 * late_period], fall, *lags)
    expected = plant.frequency_at(15, 64, VDD / 2, static * late) / plant.frequency_at(15, 64, VDD / 2, static * early)
    assert drift == pytest.approx(100 * (expected - 1), rel=0.03)
    assert drift > 1


def test_release_drift_small_once_the_lines_settle_in_the_bypass(synthetic):
    from benches.blocks import model_release_drift

    assert abs(model_release_drift(Plant(synthetic), 15, 64)) < 0.05


@pytest.mark.parametrize("settle, lag", [(True, "tau_bypass"), (False, "tau_filter")])
def test_trim_step_reaches_the_ring_through_the_line_lag(synthetic, settle, lag):
    plant, controls = settled_plant(synthetic)
    for _ in range(400):
        plant.advance(PERIOD, controls)
    before = plant.static
    controls.trim, controls.settle = 110, settle
    target = plant.static_current(110, plant.vctrl)
    # one line lag after the step, with the diodes' own lag in cascade
    duration = synthetic["v2i"][lag]
    for _ in range(round(duration / 1e-9)):
        plant.advance(1e-9, controls)
    source, line = synthetic["v2i"]["tau_source"], synthetic["v2i"][lag]
    gap = (source * math.exp(-duration / source) - line * math.exp(-duration / line)) / (source - line)
    assert (target - plant.static) / (target - before) == pytest.approx(gap, rel=1e-3)


def test_share_at_the_fall_is_the_mean_just_before_it():
    from assure_lock.measure import MeasurementError
    from benches.blocks import share_at

    times = (np.arange(100) + 0.5) * 1e-9
    share = times / 100e-9
    assert share_at(times, share, 50e-9, window=10e-9) == pytest.approx(0.45, abs=1e-9)
    with pytest.raises(MeasurementError):
        share_at(times, share, 200e-9, window=10e-9)
