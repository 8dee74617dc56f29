import ast
from pathlib import Path

import pytest

from assure_lock.lockpoint import TRACKING, kvco_model, lock_point, resting_points, tracked_code
from assure_lock.plant import Plant

ROOT = Path(__file__).resolve().parent.parent


def test_lock_point_runs_the_ring_at_the_target(synthetic):
    plant = Plant(synthetic, temp=27.0)
    target = plant.frequency(2, 64, 0.8)
    assert lock_point(plant, 2, 64, target) == pytest.approx(0.8, abs=1e-6)


def test_lock_point_outside_the_rails_is_none(synthetic):
    plant = Plant(synthetic, temp=27.0)
    assert lock_point(plant, 2, 64, 1.5 * plant.frequency(2, 64, 0.95 * plant.vdd)) is None
    assert lock_point(plant, 2, 64, 0.5 * plant.frequency(2, 64, 0.05 * plant.vdd)) is None


@pytest.mark.parametrize("vctrl", [0.7, 1.1])
def test_tracking_brings_vctrl_inside_the_window(synthetic, vctrl):
    # targets below and above the window at trim 64, so tracking steps down in one case and up in the other
    plant = Plant(synthetic, temp=27.0)
    target = plant.frequency(2, 64, vctrl)
    trim, locked = tracked_code(plant, 2, 64, target)
    assert (trim < 64) == (vctrl < TRACKING[0] * plant.vdd)
    assert TRACKING[0] * plant.vdd <= locked <= TRACKING[-1] * plant.vdd
    assert plant.frequency(2, trim, locked) == pytest.approx(target, rel=1e-6)


def test_kvco_of_the_plant(synthetic):
    plant = Plant(synthetic, temp=27.0)
    slope = (plant.frequency(2, 64, 0.92) - plant.frequency(2, 64, 0.88)) / 0.04
    assert kvco_model(plant, 2, 64, 0.9) == pytest.approx(slope, rel=1e-3)


def imported(path):
    modules = set()
    for node in ast.walk(ast.parse(path.read_text())):
        if isinstance(node, ast.ImportFrom):
            modules.add(node.module)
            modules.update(f"{node.module}.{alias.name}" for alias in node.names)
        elif isinstance(node, ast.Import):
            modules.update(alias.name for alias in node.names)
    return modules


def test_noise_bench_does_not_import_the_blocks_bench():
    assert "benches.blocks" not in imported(ROOT / "benches" / "noise.py")
    assert "benches.noise" in imported(ROOT / "benches" / "blocks.py")


def test_resting_points_of_both_states(synthetic):
    plant = Plant(synthetic, temp=125.0)
    points = list(resting_points(plant, {16: (9, 0.95), 31: (2, 0.8)}))
    assert points[:2] == [("after_search", 16, 9, 64, 0.95), ("after_search", 31, 2, 64, 0.8)]
    reached = [point for point in points if point[0] == "reached"]
    assert {ndiv for _, ndiv, *_ in reached} == set(range(16, 32))
    assert {vctrl for *_, vctrl in reached} == {share * plant.vdd for share in TRACKING}
    assert plant.temp == 125.0


def test_lock_voltage_on_a_band_sweep():
    from benches.blocks import lock_voltage

    table = {(3, v, 27.0): 1e9 + 5e8 * (v - 0.9) for v in (0.6, 0.81, 0.9, 0.99, 1.2)}
    assert lock_voltage(table, 3, 27.0, 1.05e9) == pytest.approx(1.0, abs=1e-4)
    assert lock_voltage(table, 3, 27.0, 1.2e9) is None


def test_slope_runs_that_share_a_name_are_one_run(monkeypatch):
    from benches import blocks, oscillator

    class Sim:
        vdd, temp = 1.8, 27.0

    runs = []

    def run_all(sim, tag, jobs):
        runs.extend(jobs)
        return {key: (1e9 + 5e8 * fraction * sim.vdd, 0.0) for key, (_, _, _, fraction, _, _) in jobs.items()}

    monkeypatch.setattr(oscillator, "_run_all", run_all)
    table = {(3, v, 27.0): 1e9 + 5e8 * v for v in (0.6, 0.81, 0.9, 0.99, 1.2)}
    slopes = blocks.measured_slopes(Sim, table, [(3, 64, 0.9), (3, 64, 0.9004)])
    assert sorted(runs) == [(3, 64, 0.49), (3, 64, 0.51)]
    assert all(slope == pytest.approx(5e8) for slope in slopes.values())


def test_two_different_runs_under_one_name_are_refused():
    from benches import oscillator

    class Sim:
        vdd, temp = 1.8, 27.0

    jobs = {"a": (27.0, 3, 64, 0.49, 1e9, 1.3), "b": (27.0, 3, 64, 0.4902, 1e9, 1.3)}
    with pytest.raises(ValueError):
        oscillator._run_all(Sim, "slope", jobs)
