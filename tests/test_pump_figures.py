from pathlib import Path

import pytest

from benches import pump, pump_figures

CASES = Path(__file__).parent / "cases" / "pump"

RIPPLE = 2e-6
SIDES = ("lo", "mid", "hi")
CODE_CHARGE = {"hold": 0.25, "to0": -0.5, "to1": 0.45, "to2": 0.05}
SIDE_CHARGE = {"lo": 0.1, "mid": 0.0, "hi": -0.1}
BAND0_MID = 1.4e9


def ring_frequency(band, vctrl, vdd):
    return BAND0_MID / (1 + 0.23 * band) * (0.7 + 0.6 * vctrl / vdd)


class DeckSim:
    """Figures by deck, with the ring's frequency a line in vctrl on each band."""

    def __init__(self, corner, vdd, temp):
        self.corner, self.vdd, self.temp = corner, vdd, temp
        self.runs = []

    def deck(self, name):
        return name

    def run(self, name, template, values=None, temp=None):
        self.runs.append((name, temp))
        if template == "cp_dc":
            leak = 0.01 if (temp or self.temp) == 125 else 0.002
            figures = {f"cp_i{side}_code{code}_ua": 10.0 * (code + 1) for code in range(4) for side in ("up", "dn")}
            figures.update({f"cp_match_code{code}_pct": 0.1 * code for code in range(4)})
            figures.update(cp_leak_on_na=leak, cp_leak_off_na=leak / 2, cp_match_pct=0.1)
            return figures, None
        if template == "cp_code_kick":
            figures = {f"code_kick_{side}_{copy}_fc": CODE_CHARGE[copy] + SIDE_CHARGE[side]
                       for side in SIDES for copy in CODE_CHARGE}
            for copy, code in (("hold", 3), ("to0", 0), ("to1", 1), ("to2", 2)):
                figures[f"code_kick_{copy}_icp0_v"] = self.vdd * (code & 1)
                figures[f"code_kick_{copy}_icp1_v"] = self.vdd * (code >> 1)
            figures["code_kick_drive_max_v"] = 0.0
            return figures, None
        if template == "cp_kick":
            return {"cp_kick_mv": -0.006, "cp_kick_fc": -0.004, "kick_up_max": 0.0, "kick_dn_max": 0.0}, None
        if template == "spur":
            return {"ripple_a1_v": RIPPLE, "power_uw": 177.0}, None
        if template == "ring_tune":
            return {"freq": ring_frequency(values["BAND"], float(values["VCTRL"]), self.vdd), "power": 1e-4}, None
        raise AssertionError(f"unexpected deck {template}")


def test_figures_and_the_gain_at_992_mhz():
    sim = DeckSim("tt", 1.8, 27.0)
    figures = pump_figures.measure(sim)

    currents = {f"cp_i{side}_code{code}_ua" for code in range(4) for side in ("up", "dn")}
    matches = {f"cp_match_code{code}_pct" for code in range(4)}
    rest = {"cp_leak_na", "cp_kick_mv", "cp_kick_fc", "ripple_a1_uv", "kvco_mhz_per_v", "kvco_band",
            "kvco_vctrl_v", "spur_dbc", "cp_code_kick_worst_fc"}
    codes = {f"cp_code_kick_to{code:02b}_{side}_fc" for code in range(3) for side in SIDES}
    assert set(figures) == currents | matches | rest | codes

    # each switch less the copy that holds code 11, and the largest in size with its sign
    assert figures["cp_code_kick_to00_mid_fc"] == pytest.approx(-0.75)
    assert figures["cp_code_kick_to01_hi_fc"] == pytest.approx(0.2)
    assert figures["cp_code_kick_worst_fc"] == pytest.approx(-0.75)

    # band 2 runs nearest 992 MHz at mid-rail, and its line gives the gain exactly
    kvco = BAND0_MID / (1 + 0.23 * 2) * 0.6 / 1.8
    assert figures["kvco_band"] == 2
    assert figures["kvco_mhz_per_v"] == pytest.approx(kvco / 1e6)
    assert ring_frequency(2, figures["kvco_vctrl_v"], 1.8) == pytest.approx(992e6)
    assert figures["spur_dbc"] == pytest.approx(pump.spur(RIPPLE, kvco))


def test_leakage_is_taken_at_125_c():
    cool = DeckSim("tt", 1.8, 27.0)
    assert pump_figures.measure(cool)["cp_leak_na"] == 0.01
    assert ("cp_dc_tt_125C", 125.0) in cool.runs

    hot = DeckSim("ss", 1.71, 125.0)
    assert pump_figures.measure(hot)["cp_leak_na"] == 0.01
    assert [name for name, _ in hot.runs if name.startswith("cp_dc")] == ["cp_dc_ss"]


def test_a_missing_figure_fails():
    class Broken(DeckSim):
        def run(self, name, template, values=None, temp=None):
            figures, folder = super().run(name, template, values, temp)
            if template == "cp_dc":
                del figures["cp_match_code3_pct"]
            return figures, folder

    with pytest.raises(RuntimeError, match="cp_match_code3_pct"):
        pump_figures.measure(Broken("tt", 1.8, 27.0))


def test_coupling_sums_both_orders_and_continuations():
    figures = pump_figures.coupling_figures(CASES / "coupling.spice")

    assert len(figures) == len(pump_figures.QUIET) * len(pump_figures.DIGITAL)
    assert figures["cp_couple_out_cp_en_ff"] == pytest.approx(2.0)
    assert figures["cp_couple_dump_icp1_ff"] == pytest.approx(2.25)
    assert figures["cp_couple_dump_up_b_ff"] == pytest.approx(0.03)
    # iref and vss are no digital ports, and a pair with no capacitor reads zero
    assert figures["cp_couple_out_icp1_ff"] == 0.0
    assert figures["cp_couple_dump_cp_en_ff"] == 0.0


def test_coupling_fails_on_a_missing_net():
    with pytest.raises(RuntimeError, match="no net dump"):
        pump_figures.coupling_figures(CASES / "coupling_no_dump.spice")


def test_coupling_fails_on_a_garbled_value():
    with pytest.raises(ValueError, match="ten"):
        pump_figures.coupling_figures(CASES / "coupling_garbled.spice")


def test_spice_numbers():
    assert pump_figures.spice_number("7.92f") == pytest.approx(7.92e-15)
    assert pump_figures.spice_number("8.25e-15") == pytest.approx(8.25e-15)
    assert pump_figures.spice_number("2MEG") == pytest.approx(2e6)
    assert pump_figures.spice_number("3m") == pytest.approx(3e-3)
