import pytest

from benches import power

VDD = 1.8
LOCKED = {"ripple_a1_v": 1e-5, "power_uw": 177.0}     # the locked spur run's figures


def ring_hz(band, vctrl):
    """A banded ring: 1.3 GHz on band 0 at mid-rail, 20 % lower a band, kv 0.5 /V."""
    return 1.3e9 / (1 + 0.2 * band) * (1 + 0.5 * (vctrl - VDD / 2))


class StubSim:
    """Answers every deck that power.measure runs; overrides replace a deck's figures."""

    corner = "tt"
    vdd = VDD
    temp = 27.0

    def __init__(self, overrides=None):
        self.overrides = overrides or {}
        self.ring_runs = []

    def deck(self, name):
        return name

    def run(self, name, template, values=None, temp=None):
        if template in self.overrides:
            return dict(self.overrides[template]), None
        if template == "power_v2i_ring":
            band, vctrl = int(values["BAND"]), float(values["VCTRL"])
            self.ring_runs.append((band, vctrl))
            return {"freq": ring_hz(band, vctrl), "power_uw": 1800 + 100 * vctrl}, None
        figures = {
            "bias_dc": {"power_uw": 35.0},
            "power_window_comparators": {"power_uw": 78.0, "power_ladder_uw": 9.0, "out_max_v": 1e-6},
            "divider_count": {"cycles_1": 31.0, "cycles_2": 31.0, "cycles_3": 31.0, "power_mw": 0.3},
            "out_buffer_duty": {"power_mw": 0.7},
        }
        return figures[template], None


def test_band_and_control_voltage_for_992_mhz():
    sim = StubSim()
    figures = power.measure(sim, LOCKED)

    # band 2 runs 1083 MHz at mid-rail, band 3 929 MHz; band 2 is nearer
    assert figures["v2i_ring_band"] == 2
    assert figures["v2i_ring_mhz"] == pytest.approx(992, rel=power.TOLERANCE)
    expected_v = VDD / 2 + 2 * (992e6 / 1.3e9 * 1.4 - 1)
    assert figures["v2i_ring_vctrl_v"] == pytest.approx(expected_v, abs=2e-3)
    assert len(sim.ring_runs) <= 8


def test_sum_of_blocks():
    figures = power.measure(StubSim(), LOCKED)
    blocks = {"power_bias_uw": 35.0, "power_window_comparators_uw": 78.0, "power_control_ref_uw": 9.0,
              "power_divider_uw": 300.0, "power_out_buffer_uw": 700.0, "power_pfd_pump_uw": 177.0}
    for key, value in blocks.items():
        assert figures[key] == pytest.approx(value)
    assert figures["power_total_uw"] == pytest.approx(sum(blocks.values()) + figures["power_v2i_ring_uw"])


def test_given_point_is_not_searched():
    sim = StubSim()
    figures = power.measure(sim, LOCKED, band=5, vctrl=0.9)
    # a first run for the step and window, then the measured one
    assert sim.ring_runs == [(5, 0.9), (5, 0.9)]
    assert figures["v2i_ring_band"] == 5
    assert figures["v2i_ring_mhz"] == pytest.approx(ring_hz(5, 0.9) / 1e6)


def test_target_outside_the_window_fails():
    sim = StubSim()
    sim.run_original = sim.run

    # every band far too slow, so the secant search hits the window's edge
    def slow(name, template, values=None, temp=None):
        figures, folder = sim.run_original(name, template, values, temp)
        if template == "power_v2i_ring":
            figures["freq"] *= 0.3
        return figures, folder
    sim.run = slow
    with pytest.raises(RuntimeError, match="control window"):
        power.measure(sim, LOCKED)


@pytest.mark.parametrize("deck, figures, message", [
    ("divider_count", {"cycles_1": 31.0, "cycles_2": 32.0, "cycles_3": 31.0, "power_mw": 0.3}, "fdiv period 2"),
    ("power_window_comparators", {"power_uw": 78.0, "power_ladder_uw": 9.0, "out_max_v": 1.8}, "output is high"),
    ("out_buffer_duty", {"duty_out_pct": 50.0}, "power_mw missing"),
])
def test_wrong_or_missing_figures_fail(deck, figures, message):
    with pytest.raises(RuntimeError, match=message):
        power.measure(StubSim({deck: figures}), LOCKED)


def test_locked_run_without_power_fails():
    with pytest.raises(RuntimeError, match="power_uw missing"):
        power.measure(StubSim(), {"ripple_a1_v": 1e-5})


@pytest.mark.parametrize("scale, band", [(0.5, 0), (4.0, 15), (1.0, 2)])
def test_band_search_reaches_both_ends(scale, band):
    sim = StubSim()
    sim.run_original = sim.run

    def scaled(name, template, values=None, temp=None):
        figures, folder = sim.run_original(name, template, values, temp)
        figures["freq"] *= scale
        return figures, folder
    sim.run = scaled
    found, _ = power.nearest_band(sim, VDD / 2)
    assert found == band
