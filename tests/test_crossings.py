import difflib
from pathlib import Path

import pytest

from benches.crossings import CROSSINGS, HeaderError, crossing_header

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
