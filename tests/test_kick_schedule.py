import numpy as np
import pytest

from assure_lock import noise
from benches.noise import F0, GAP_LIMIT, PHASES, NoiseBenchError, check_kick_phases, kick_plan, kick_schedule

OFF = (1.005, 0.995)    # rings 0.5 % above and below F0


def free_edges(frequency, count=400, start=0.37e-9):
    return start + np.arange(count) / frequency


def cyclic_difference(phases, planned):
    return np.mod(np.asarray(phases) - planned + 0.5, 1.0) - 0.5


def nominal_times():
    """The kicks timed on multiples of 1 / F0, as if the ring ran at F0."""
    cycles, phases, _ = kick_plan()
    return (cycles + phases) / F0


# KICKS TIMED ON THE RING'S OWN EDGES

@pytest.mark.parametrize("factor", OFF)
def test_kicks_on_the_ring_own_period_keep_their_phases(factor):
    edges = free_edges(factor * F0)
    _, planned, _ = kick_plan()
    phases = noise.kick_phases(edges, kick_schedule(edges)[0])
    assert cyclic_difference(phases, planned) == pytest.approx(0, abs=1e-9)
    assert check_kick_phases(phases[:PHASES]) == pytest.approx(1 / PHASES, abs=1e-9)


def test_kicks_on_a_drifting_ring_keep_their_phases():
    # the period stretches by 300 ppm over the run
    periods = 1 / (1.005 * F0) * (1 + 300e-6 * np.linspace(0, 1, 399))
    edges = np.r_[0.0, np.cumsum(periods)]
    _, planned, _ = kick_plan()
    phases = noise.kick_phases(edges, kick_schedule(edges)[0])
    assert cyclic_difference(phases, planned) == pytest.approx(0, abs=1e-3)
    assert check_kick_phases(phases[:PHASES]) < GAP_LIMIT


def kicked_train(edges, times, charges):
    """The edge train with every kick delaying the edges after it by a sine-shaped sensitivity with a mean,
    about 3 ps for a kick at its peak, as on the drawn ring."""
    edges = np.array(edges, dtype=float)
    for kick, charge in zip(times, charges):
        k = np.searchsorted(edges, kick) - 1
        phase = (kick - edges[k]) / (edges[k + 1] - edges[k])
        edges[edges > kick] += (1.5e3 * np.sin(2 * np.pi * phase) + 0.2e3) * charge
    return edges


def test_kicks_land_on_their_phases_on_a_ring_that_they_delay():
    edges = free_edges(1.005 * F0)
    times, charges = kick_schedule(edges)
    _, planned, _ = kick_plan()
    phases = noise.kick_phases(kicked_train(edges, times, charges), times)
    assert np.abs(cyclic_difference(phases[:PHASES], planned[:PHASES])).max() < 0.003
    assert check_kick_phases(phases[:PHASES]) < 1 / PHASES + 0.005
    # kicks of one sign gather delay and land up to 0.03 of a cycle late
    phases = noise.kick_phases(kicked_train(edges, times, np.abs(charges)), times)
    assert np.abs(cyclic_difference(phases[:PHASES], planned[:PHASES])).max() > 0.02


@pytest.mark.parametrize("factor", OFF)
def test_kicks_on_the_nominal_period_fail(factor):
    phases = noise.kick_phases(free_edges(factor * F0), nominal_times())
    assert noise.largest_phase_gap(np.mod(phases[:PHASES], 1.0)) > GAP_LIMIT
    with pytest.raises(NoiseBenchError):
        check_kick_phases(phases[:PHASES])


def test_kicks_on_the_nominal_period_pass_only_on_a_ring_at_f0():
    phases = noise.kick_phases(free_edges(F0), nominal_times())
    assert check_kick_phases(phases[:PHASES]) == pytest.approx(1 / PHASES, abs=1e-9)


# LARGEST GAP

def test_largest_gap_of_even_phases():
    assert noise.largest_phase_gap([0.0, 0.25, 0.5, 0.75]) == pytest.approx(0.25)


@pytest.mark.parametrize("phases, gap", [
    ([0.1, 0.2, 0.6], 0.5),      # across the cycle's end
    ([0.05, 0.15, 0.9], 0.75),   # inside the cycle
])
def test_largest_gap_in_either_order(phases, gap):
    assert noise.largest_phase_gap(phases) == pytest.approx(gap)
    assert noise.largest_phase_gap(phases[::-1]) == pytest.approx(gap)


def test_wrapped_phase_is_checked_on_the_cycle():
    # a kick just ahead of the reference edge reads a phase a little over one
    phases = np.r_[1.0005, np.arange(1, PHASES) / PHASES]
    assert check_kick_phases(phases) == pytest.approx(1 / PHASES + 0.0005)


@pytest.mark.parametrize("phases", [[0.2], [], [0.1, np.nan], [0.1, 1.0], [-0.1, 0.5]])
def test_garbled_phases_fail(phases):
    with pytest.raises(noise.NoiseError):
        noise.largest_phase_gap(phases)


# KICK TIMES

def test_kick_times_of_a_known_train():
    edges = [0.0, 1.0, 3.0, 6.0]
    assert noise.kick_times(edges, [0, 1, 2], [0.5, 0.25, 0.0]) == pytest.approx([0.5, 1.5, 3.0])


@pytest.mark.parametrize("edges, cycles, phases", [
    ([0.0, 1.0, 1.0, 2.0], [0], [0.5]),          # edges not increasing
    ([0.0, np.nan, 2.0], [0], [0.5]),            # edge not a number
    ([0.0, 1.0, 2.0], [2], [0.5]),               # cycle past the last edge
    ([0.0, 1.0, 2.0], [-1], [0.5]),
    ([0.0, 1.0, 2.0], [0], [1.0]),               # phase of the next cycle
    ([0.0, 1.0, 2.0], [0, 1], [0.5]),            # one phase short
    ([0.0, 1.0, 2.0], [0.5], [0.5]),             # cycle not whole
])
def test_garbled_kick_plan_fails(edges, cycles, phases):
    with pytest.raises(noise.NoiseError):
        noise.kick_times(edges, cycles, phases)
