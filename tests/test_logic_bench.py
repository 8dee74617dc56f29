import math
import sys
from pathlib import Path

import pytest

from assure_lock.plant import Plant, load_parameters
from benches.logic import (LOGIC_TESTS, MISSES, PARAMS_TT, PLANTS, SUITES, BenchError, case_names, defined_cases,
                           failed_cases, judge, listed_misses, parse_figure, parse_results, slowest)

sys.path.insert(0, str(Path(__file__).parent / "logic"))
from loop import (EXTRA_BASE, FIELDS, PERIOD, SLOTS, Extremes, LossCounter, Outputs, decode,  # noqa: E402
                  lock_vctrl, nearest_bands, pack_schedule)

CASES = Path(__file__).parent / "cases" / "logic"


# FIGURES
def test_figure_read():
    text = "reset_samples = 136\nunknown_outputs = 3\n"
    assert parse_figure(text, "unknown_outputs") == 3
    assert parse_figure(text, "reset_samples") == 136


@pytest.mark.parametrize("text", ["", "unknown_outputs = \n", "unknown_outputs = x\n", "unknown_outputs = -1\n",
                                  "unknown_outputs = 2\nunknown_outputs = 0\n", "unknown_outputs=2.5\n"])
def test_figure_missing_or_garbled(text):
    with pytest.raises(BenchError):
        parse_figure(text, "unknown_outputs")


# RESULTS
def test_results_counted():
    assert parse_results(CASES / "results_mixed.xml") == (4, 2)
    assert parse_results(CASES / "results_pass.xml") == (2, 0)


@pytest.mark.parametrize("name", ["results_garbled.xml", "results_empty.xml", "no_such_file.xml"])
def test_results_missing_or_garbled(name):
    with pytest.raises(BenchError):
        parse_results(CASES / name)


def test_failed_cases_named():
    assert failed_cases(CASES / "results_mixed.xml") == {"cold_start_n16", "reference_loss"}
    assert failed_cases(CASES / "results_pass.xml") == set()


# LISTED MISSES
DEFINED = {("cases", "tt"): {"registers", "cold_start_n16"}, ("research", "tt"): {"calibrate_after_drift_to_top_trim"},
           ("research", "ss"): {"calibrate_after_drift_to_top_trim"}}


def test_listed_miss_read():
    assert listed_misses(CASES / "misses_listed.toml", DEFINED) == {
        ("cases", "tt", "cold_start_n16"): "band 11 picked where the plant's nearest is band 12",
        ("research", "ss", "calibrate_after_drift_to_top_trim"): "cal_fail after the calibrate"}


@pytest.mark.parametrize("name", ["misses_unknown.toml", "misses_no_reason.toml", "misses_garbled.toml",
                                  "no_such_misses.toml", "misses_flat.toml", "misses_unknown_plant.toml",
                                  "misses_cases_on_ss.toml", "misses_other_module.toml",
                                  "misses_case_not_table.toml"])
def test_listed_miss_refused(name):
    with pytest.raises(BenchError):
        listed_misses(CASES / name, DEFINED)


def test_project_misses_name_cases():
    defined = {}
    for module, plant in SUITES:
        defined[module, plant] = case_names(LOGIC_TESTS / f"{module}.py")
        assert len(defined[module, plant]) == defined_cases(LOGIC_TESTS / f"{module}.py")
    listed_misses(MISSES, defined)


def test_suites_on_known_plants():
    assert {plant for _, plant in SUITES} == set(PLANTS)
    assert len(case_names(LOGIC_TESTS / "research.py")) == 15


# JUDGING ONE MODULE ON ONE PLANT
def test_judged_known():
    mixed = CASES / "results_mixed.xml"
    assert judge(mixed, 4, set()) == (4, 2, [])
    assert judge(mixed, 4, {"cold_start_n16"}) == (4, 1, [])
    assert judge(mixed, 5, {"cold_start_n16", "reference_loss"}) == (4, 1, [])
    assert judge(CASES / "results_pass.xml", 2, set()) == (2, 0, [])


def test_listed_miss_that_passed_fails():
    mixed = CASES / "results_mixed.xml"
    assert judge(mixed, 4, {"registers"}) == (4, 3, ["registers"])
    assert judge(mixed, 4, {"registers", "cold_start_n16"}) == (4, 2, ["registers"])


def test_listed_miss_that_never_reported_fails():
    assert judge(CASES / "results_mixed.xml", 5, {"cold_start_n31"}) == (4, 3, [])


def test_judged_plant_missing():
    assert judge(None, 9, set()) == (0, 9, [])
    assert judge(None, 9, {"calibrate_after_drift_to_top_trim"}) == (0, 9, [])


@pytest.mark.parametrize("name, written, listed", [
    ("results_mixed.xml", 4, {"cold_start_n31"}),
    ("results_mixed.xml", 3, set()),
    ("results_garbled.xml", 4, set()),
    ("results_empty.xml", 4, set()),
    ("no_such_file.xml", 4, set())])
def test_judged_refused(name, written, listed):
    with pytest.raises(BenchError):
        judge(CASES / name, written, listed)


def test_cases_defined():
    assert defined_cases(CASES / "three_cases.py") == 3


@pytest.mark.parametrize("name", ["no_cases.py", "no_such_module.py"])
def test_cases_missing(name):
    with pytest.raises((BenchError, OSError)):
        defined_cases(CASES / name)


# WORST OF
def test_slowest_either_order():
    assert slowest({"a": 2.5, "b": 7.0}, ("a", "b")) == 7.0
    assert slowest({"a": 7.0, "b": 2.5}, ("a", "b")) == 7.0
    assert slowest({"a": -3.0, "b": -1.0}, ("a", "b")) == -1.0


@pytest.mark.parametrize("figures", [{"a": 1.0}, {"a": 1.0, "b": None}, {"a": 1.0, "b": math.nan},
                                     {"a": 1.0, "b": "2"}, {"a": 1.0, "b": math.inf}])
def test_slowest_missing_figure(figures):
    with pytest.raises(BenchError):
        slowest(figures, ("a", "b"))


# LOSSES
def test_losses_counted():
    counter = LossCounter()
    for locked in (1, 1, 0, 0, 1, 0, 1, 1):
        counter.update(locked)
    assert counter.losses == 2


def test_losses_start_unlocked():
    counter = LossCounter()
    for locked in (0, 0, 1, 1):
        counter.update(locked)
    assert counter.losses == 1


@pytest.mark.parametrize("value", [None, 2, "1", -1])
def test_losses_garbled(value):
    with pytest.raises(ValueError):
        LossCounter().update(value)


# LONGEST RUNS
class Sample:
    def __init__(self, cp_en, locked, phase_ok=True):
        self.out = Outputs(cp_en=cp_en, locked=locked)
        self.step_result = Step([], phase_ok=phase_ok)


def longest(samples):
    extremes = Extremes()
    for sample in samples:
        extremes(sample)
    return extremes.acquire_longest, extremes.phase_low_longest


def test_longest_runs_known():
    acquire = [Sample(1, 0)] * 3 + [Sample(1, 1)] * 2 + [Sample(1, 0)] * 5 + [Sample(0, 0)]
    phase = [Sample(1, 1, False)] * 2 + [Sample(1, 1)] + [Sample(1, 1, False)] * 4 + [Sample(1, 0, False)] * 3
    assert longest(acquire) == (5, 0)
    assert longest(phase) == (3, 4)


def test_longest_runs_either_order():
    short, long = [Sample(1, 0)] * 2, [Sample(1, 0)] * 7
    gap = [Sample(0, 0)]
    assert longest(short + gap + long)[0] == 7
    assert longest(long + gap + short)[0] == 7


@pytest.mark.parametrize("cp_en, locked", [(None, 0), (1, 2), ("1", 0)])
def test_longest_runs_garbled(cp_en, locked):
    with pytest.raises(ValueError):
        longest([Sample(cp_en, locked)])


# NEAREST BAND
def ladder(top, ratio=0.92):
    return [top * ratio ** band for band in range(16)]


def test_nearest_band_known():
    # N = 16 wants 512 MHz; 1300 MHz * 0.92^11 = 520 MHz, band 12 gives 478 MHz
    assert nearest_bands(ladder(1.3e9), 0, tolerance=0) == [11]
    # N = 31 wants 992 MHz: band 3 gives 1012 MHz
    assert nearest_bands(ladder(1.3e9), 15, tolerance=0) == [3]


def test_nearest_band_either_order():
    frequencies = ladder(1.3e9)
    reversed_bands = frequencies[::-1]
    assert nearest_bands(reversed_bands, 0, tolerance=0) == [15 - 11]


def test_nearest_band_tie_within_tolerance():
    frequencies = [0.0] * 16
    frequencies[4], frequencies[5] = 514e6, 508e6
    assert nearest_bands(frequencies, 0) == [4, 5]


@pytest.mark.parametrize("frequencies", [[], [1e9] * 15, [1e9] * 15 + [math.nan], [1e9] * 15 + [-1.0]])
def test_nearest_band_garbled(frequencies):
    with pytest.raises(ValueError):
        nearest_bands(frequencies, 0)


# LOCK VCTRL
def test_lock_vctrl_on_the_curve():
    vctrl = lock_vctrl(PARAMS_TT, 8, 0)
    params = load_parameters(PARAMS_TT)
    assert 0 < vctrl < params["vdd"]
    assert Plant(params).frequency(8, 64, vctrl) == pytest.approx(16 / PERIOD, rel=1e-6)


def test_lock_vctrl_out_of_reach():
    assert lock_vctrl(PARAMS_TT, 15, 15) is None
    assert lock_vctrl(PARAMS_TT, 0, 0) is None


# HARNESS WORDS
class Step:
    def __init__(self, edges, **levels):
        self.fdiv_edges = edges
        for name in ("phase_ok", "track_lo", "track_hi", "range_lo", "range_hi"):
            setattr(self, name, levels.get(name, False))


def test_schedule_fields():
    word = pack_schedule(1, 1, Step([5e-9, 20e-9], track_hi=True))
    assert word & 1 == 1 and (word >> 1) & 1 == 1
    assert (word >> 2) & 0x1F == 0b00100
    first = word >> 23
    assert (first >> 32) & 1 == 1
    assert (first >> 16) & 0xFFFF == 4999
    assert first & 0xFFFF == 4999 + 4000
    second = word >> (23 + 33)
    assert (second >> 16) & 0xFFFF == 19999
    assert (word >> (23 + 66 + 32)) & 1 == 0


def test_schedule_extra_edge():
    word = pack_schedule(0, 0, Step([]), extra_ref=0.6 * PERIOD)
    assert (word >> EXTRA_BASE) & 1 == 1
    assert (word >> (EXTRA_BASE + 1)) & 0xFFFF == 18749
    assert (word >> 1) & 1 == 0
    assert pack_schedule(0, 1, Step([])) >> EXTRA_BASE == 0


@pytest.mark.parametrize("share", [0.2, 0.5, 0.9])
def test_schedule_extra_edge_outside(share):
    with pytest.raises(RuntimeError):
        pack_schedule(0, 1, Step([]), extra_ref=share * PERIOD)


def test_schedule_too_many_edges():
    with pytest.raises(RuntimeError):
        pack_schedule(0, 1, Step([1e-9 * k for k in range(1, SLOTS + 2)]))


def test_outputs_decoded():
    widths = dict(FIELDS)
    assert sum(widths.values()) == 34
    word = (0xA5 << 26) | (13 << 22) | (100 << 15) | (2 << 13) | (15 << 9) | (1 << 5) | 1
    out = decode(word)
    assert (out.rdata, out.band, out.trim, out.icp, out.n_code) == (0xA5, 13, 100, 2, 15)
    assert (out.cp_en, out.lock_lost, out.locked, out.pd) == (1, 1, 0, 0)
