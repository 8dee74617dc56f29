import difflib
from pathlib import Path

import pytest

from benches import oscillator
from benches.crossings import (CROSSINGS, HeaderError, Rows, at_most, between, crossing_header, measured_blocks,
                               pump_code_deck, ring_kv)

CASES = Path(__file__).parent / "cases" / "crossings"


def header(corner):
    return (CASES / f"header_{corner}.spice").read_text()


def build(point):
    process, passives, vdd, temp = CROSSINGS[point]
    return crossing_header(header(process), header(passives), process, point, vdd, temp)


def changed(before, after):
    """Lines removed from before and lines added in after."""
    diff = list(difflib.unified_diff(before.splitlines(), after.splitlines(), lineterm="", n=0))
    removed = [line[1:] for line in diff if line.startswith("-") and not line.startswith("---")]
    added = [line[1:] for line in diff if line.startswith("+") and not line.startswith("+++")]
    return removed, added


def test_ss_cold_changes_only_the_temperature():
    removed, added = changed(header("ss"), build("ss_cold"))
    assert removed == [".temp 125"]
    assert added == ["* ss_cold", ".temp -40"]


def test_ff_hot_low_changes_temperature_and_supply():
    removed, added = changed(header("ff"), build("ff_hot_low"))
    assert removed == [".temp -40", ".param vdd=1.89"]
    assert added == ["* ff_hot_low", ".temp 125", ".param vdd=1.71"]


def test_ss_passives_low_takes_the_ff_resistors_and_capacitors():
    text = build("ss_passives_low")
    removed, added = changed(header("ss"), text)
    assert len(removed) == 4 and all("high" in line for line in removed)
    assert added[0] == "* ss_passives_low"
    assert len(added) == 5 and all("low" in line for line in added[1:])
    assert "parameters_fet_ss.spice" in text and "corners/ss.spice" in text
    assert ".temp 125" in text and ".param vdd=1.71" in text


def test_ff_passives_high_takes_the_ss_resistors_and_capacitors():
    text = build("ff_passives_high")
    removed, added = changed(header("ff"), text)
    assert len(removed) == 4 and all("low" in line for line in removed)
    assert len(added) == 5 and all("high" in line for line in added[1:])
    assert "parameters_fet_ff.spice" in text and ".temp -40" in text and ".param vdd=1.89" in text


@pytest.mark.parametrize("missing", ["__lin.spice", "parameters_cap_", "corners/ss/specialized_cells", ".temp"])
def test_a_missing_line_fails(missing):
    text = "\n".join(line for line in header("ss").splitlines() if missing not in line)
    with pytest.raises(HeaderError):
        crossing_header(text, header("ff"), "ss", "ss_passives_low", 1.71, 125)


def test_a_repeated_line_fails():
    lines = header("ss").splitlines()
    text = "\n".join(lines + [line for line in lines if "parameters_res_" in line])
    with pytest.raises(HeaderError):
        crossing_header(text, header("ff"), "ss", "ss_passives_low", 1.71, 125)


def test_a_header_of_the_wrong_process_fails():
    with pytest.raises(HeaderError):
        crossing_header(header("ff"), header("ss"), "ss", "ss_cold", 1.71, -40)


@pytest.mark.parametrize("code, bits", [(0, ("0", "0")), (1, ("1", "0")), (2, ("0", "1")), (3, ("1", "1"))])
def test_pump_code_sets_both_sources(code, bits):
    text = pump_code_deck((CASES / "cp_dc_sources.spice").read_text(), code)
    assert f"vicp0 icp0 0 {{vdd*{bits[0]}}}" in text
    assert f"vicp1 icp1 0 {{vdd*{bits[1]}}}" in text
    assert "vcpen cp_en 0 {vdd}" in text


def test_pump_code_needs_its_sources():
    text = (CASES / "cp_dc_sources.spice").read_text().replace("vicp1 icp1 0 0\n", "")
    with pytest.raises(RuntimeError):
        pump_code_deck(text, 3)


def test_a_figure_outside_its_limit_is_a_miss():
    rows = Rows()
    rows.add("match", 5.6, "%", at_most(5))
    rows.add("match", 4.9, "%", at_most(5))
    rows.add("offset", -45, "ps", at_most(40), magnitude=True)
    rows.add("reset", 140, "ps", between(150, 350))
    rows.add("printed", 1e9)
    assert [row[4] for row in rows.rows] == ["miss", "pass", "miss", "miss", "-"]


def test_a_raising_measurement_is_a_failed_row():
    rows = Rows()

    def broken():
        raise RuntimeError("cp_dc: figure cp_match_pct missing\nsecond line")

    assert rows.guard("cp_dc", broken) is None
    assert rows.rows[0][0] == "cp_dc" and rows.rows[0][4] == "fail"
    assert rows.rows[0][3] == "cp_dc: figure cp_match_pct missing"


def test_the_pump_deck_is_listed_once():
    assert measured_blocks(["pfd", "charge_pump"]).count("pfd, charge_pump") == 1
    assert measured_blocks({"charge_pump": {}, "pfd, charge_pump": {}}).count("pfd, charge_pump") == 1
    assert "pfd, charge_pump" not in measured_blocks(["bias", "ring"])


def test_kv_of_a_linear_ring_and_the_runs_it_adds(monkeypatch):
    class Sim:
        temp = -40.0
        vdd = 1.71

    def frequency(band, fraction):
        return (1000 if band == 0 else 300) * (1 + 0.5 * fraction * Sim.vdd)

    added = {}

    def run_all(sim, tag, jobs):
        added.update(jobs)
        return {key: (1e6 * frequency(*key), 0.0) for key in jobs}

    monkeypatch.setattr(oscillator, "_run_all", run_all)
    ring = {"top": frequency(0, 2 / 3), "bottom": frequency(15, 1 / 3), "band0": frequency(0, 0.5),
            "band15": frequency(15, 0.5)}
    kv = ring_kv(Sim, ring)
    assert len(added) == 14
    for (band, where), value in kv.items():
        fraction = {"vdd/3": 1 / 3, "mid-rail": 0.5, "2vdd/3": 2 / 3}[where]
        assert value == pytest.approx(0.5 / (1 + 0.5 * fraction * Sim.vdd))
