import pytest

from assure_lock.spice import SimulationError
from benches import divider


class StubSim:
    """Stands in for a simulator: each ratio returns the fdiv periods it is given, in input cycles."""

    def __init__(self, periods, fail=()):
        self.periods = periods
        self.fail = set(fail)

    def deck(self, name):
        return ""

    def run(self, name, template, values, temp=None):
        ratio = 16 + sum(values[f"NCODE{bit}"] << bit for bit in range(4))
        if ratio in self.fail:
            raise SimulationError("no fdiv edge")
        return {f"cycles_{k + 1}": value for k, value in enumerate(self.periods(ratio))}, None


def test_every_ratio_right():
    sim = StubSim(lambda n: [n] * divider.PERIODS)
    result = divider.measure(sim, 2e9, workers=1)
    assert result["divider_errors"] == 0
    assert result["divider_counts"] == {n: n for n in divider.RATIOS}


@pytest.mark.parametrize("order", [1, -1])
def test_worst_period_is_reported_in_either_order(order):
    # one period short by two cycles and one long by one: the short one is further off
    def periods(n):
        values = [n - 2, n, n + 1]
        return values[::order]
    sim = StubSim(periods)
    assert divider.count(sim, 2e9, 24) == 22


def test_a_dropped_pulse_counts_as_an_error():
    sim = StubSim(lambda n: [n, n, 2 * n if n == 31 else n, n, n])
    result = divider.measure(sim, 2e9, workers=1)
    assert result["divider_errors"] == 1
    assert result["divider_counts"][31] == 62


def test_failed_or_garbled_runs_are_errors():
    sim = StubSim(lambda n: [n] * (divider.PERIODS - 1), fail=[16, 17])
    result = divider.measure(sim, 2e9, workers=1)
    assert result["divider_errors"] == 16
