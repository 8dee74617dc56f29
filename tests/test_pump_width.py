import pytest

from benches.pump_width import Sweep, WidthError, read_sweep, settled_from, slope_at, slopes

PERIOD = 31.25e-9
WIDTHS_PS = [100, 200, 300, 400, 500, 600]


def charges(current, excess_until_ps, excess=0.3):
    """Charge of a half whose dQ/dw is (1 + excess) times its current below excess_until_ps, then the current."""
    total, previous, out = 0.0, 0.0, []
    for width in WIDTHS_PS:
        gain = 1 + excess if width <= excess_until_ps else 1.0
        total += gain * current * (width - previous) * 1e-12
        previous = width
        out.append(total)
    return out


def figures(up_current=20e-6, dn_current=18e-6):
    values = {}
    for side, current, sign in (("up", up_current, 1), ("dn", dn_current, -1)):
        for k, width in enumerate(WIDTHS_PS, start=1):
            values[f"width_{side}_ps_{k}"] = width
            values[f"width_{side}_on_ps_{k}"] = 250.0
            for level in ("lo", "mid", "hi"):
                values[f"width_{side}_{level}_fc_{k}"] = sign * 1e15 * charges(current, 300)[k - 1]
        for level in ("lo", "mid", "hi"):
            values[f"width_{side}_{level}_settled_ua"] = sign * 1e6 * current
    return values


# SLOPES

def test_slopes_of_a_line():
    middles, values = slopes([100e-12, 200e-12, 400e-12], [1e-15, 3e-15, 7e-15])
    assert middles == pytest.approx([150e-12, 300e-12])
    assert values == pytest.approx([20e-6, 20e-6])


def test_slopes_need_rising_widths():
    with pytest.raises(WidthError):
        slopes([200e-12, 100e-12], [1e-15, 2e-15])
    with pytest.raises(WidthError):
        slopes([100e-12], [1e-15])


def test_settled_from_finds_the_end_of_the_excess():
    widths = [w * 1e-12 for w in WIDTHS_PS]
    assert settled_from(Sweep(widths, charges(20e-6, 300), 20e-6)) == pytest.approx(300e-12)
    assert settled_from(Sweep(widths, charges(20e-6, 0), 20e-6)) == pytest.approx(100e-12)
    # a factor of two in the current is not settled anywhere
    with pytest.raises(WidthError):
        settled_from(Sweep(widths, charges(20e-6, 0), 10e-6))


def test_slope_at_interpolates_between_pairs():
    widths = [w * 1e-12 for w in WIDTHS_PS]
    sweep = Sweep(widths, charges(20e-6, 300), 20e-6)
    assert slope_at(sweep, 200e-12) == pytest.approx(26e-6)
    assert slope_at(sweep, 300e-12) == pytest.approx(23e-6)
    assert slope_at(sweep, 500e-12) == pytest.approx(20e-6)
    with pytest.raises(WidthError):
        slope_at(sweep, 50e-12)


# DECK FIGURES

def test_read_sweep_turns_the_dn_half_positive():
    sweeps = read_sweep(figures(), PERIOD)
    assert sweeps[("up", "mid")].current == pytest.approx(20e-6)
    assert sweeps[("dn", "hi")].current == pytest.approx(18e-6)
    assert sweeps[("dn", "lo")].charges[-1] > 0
    assert settled_from(sweeps[("dn", "mid")]) == pytest.approx(300e-12)


def test_read_sweep_rejects_a_pulse_found_in_the_next_cycle():
    values = figures()
    values["width_up_on_ps_3"] = 1e12 * PERIOD
    with pytest.raises(WidthError):
        read_sweep(values, PERIOD)


def test_read_sweep_drops_leading_runts():
    values = figures()
    values["width_dn_on_ps_1"] = 1e12 * PERIOD + 250
    values["width_dn_ps_1"] = values["width_dn_ps_2"]
    sweeps = read_sweep(values, PERIOD)
    assert sweeps[("dn", "mid")].widths[0] == pytest.approx(200e-12)
    assert sweeps[("up", "mid")].widths[0] == pytest.approx(100e-12)


def test_read_sweep_rejects_missing_and_wrong_sign():
    values = figures()
    del values["width_dn_hi_settled_ua"]
    with pytest.raises(KeyError):
        read_sweep(values, PERIOD)
    values = figures()
    values["width_up_mid_settled_ua"] = -20.0
    with pytest.raises(WidthError):
        read_sweep(values, PERIOD)
    with pytest.raises(WidthError):
        read_sweep({}, PERIOD)
