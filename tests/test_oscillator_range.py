import pytest

from benches import oscillator


class RingSim:
    """Stands in for the simulator in the ring benches: frequency from band, vctrl share and temperature."""

    vdd = 1.8
    temp = 27.0

    def __init__(self, tempco=0.0, drop=()):
        self.tempco = tempco        # fractional change a degree, band 0 only
        self.drop = set(drop)

    def deck(self, name):
        return name

    def frequency(self, band, share, temp):
        f = 1.2e9 / (1 + 0.23 * band) * (0.7 + 0.6 * share)
        if band == 0:
            f *= 1 + self.tempco * (temp - 27.0)
        else:
            f *= 1 - self.tempco * (temp - 27.0)
        return f

    def run(self, name, template, values=None, temp=None):
        if template == "ring_creep":
            figures = {"f_early": 1.0e9, "f_late": 1.0005e9, "creep_pct": 0.05}
        else:
            share = float(values["VCTRL"]) / self.vdd
            band = int(values["BAND"])
            figures = {"freq": self.frequency(band, share, temp), "power": 1e-3}
        return {key: value for key, value in figures.items() if key not in self.drop}, None


def test_band_0_top_and_band_15_bottom():
    ends = oscillator.range_ends(RingSim())
    assert ends["f_highest_mhz"] == pytest.approx(1200 * (0.7 + 0.4), rel=1e-3)
    assert ends["f_lowest_mhz"] == pytest.approx(1200 / 4.45 * (0.7 + 0.2), rel=1e-3)
    assert ends["f_band0_mid_mhz"] == pytest.approx(1200, rel=1e-3)
    assert ends["f_band15_mid_mhz"] == pytest.approx(1200 / 4.45, rel=1e-3)


@pytest.mark.parametrize("tempco", [1e-3, -1e-3])
def test_worst_temperature_in_both_orders(tempco):
    sim = RingSim(tempco)
    ends = oscillator.range_ends(sim)
    cold, hot = sim.frequency(0, 2 / 3, -40.0), sim.frequency(0, 2 / 3, 125.0)
    assert ends["f_highest_mhz"] == pytest.approx(min(cold, hot) / 1e6, rel=1e-6)
    cold, hot = sim.frequency(15, 1 / 3, -40.0), sim.frequency(15, 1 / 3, 125.0)
    assert ends["f_lowest_mhz"] == pytest.approx(max(cold, hot) / 1e6, rel=1e-6)


def test_missing_frequency_fails():
    with pytest.raises(oscillator.MissingFigure):
        oscillator.range_ends(RingSim(drop={"freq"}))


def test_creep_passes_its_figures():
    assert oscillator.creep(RingSim(), 0)["creep_pct"] == pytest.approx(0.05)


def test_missing_creep_fails():
    with pytest.raises(oscillator.MissingFigure):
        oscillator.creep(RingSim(drop={"creep_pct"}), 15)
