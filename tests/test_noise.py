import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from assure_lock import noise

CASES = Path(__file__).parent / "cases" / "noise"
F0 = 1e9
PERIOD = 1 / F0


@pytest.fixture(scope="module")
def divider_raw(tmp_path_factory):
    """The .noise output of the divider deck, written by ngspice for this run."""
    folder = tmp_path_factory.mktemp("rc_divider")
    shutil.copy(CASES / "rc_divider.spice", folder)
    subprocess.run(["ngspice", "-b", "rc_divider.spice"], cwd=folder, check=True, capture_output=True, timeout=60)
    return folder / "rc_divider.raw"


def isf_true(phase):
    """s/C: a sine over the cycle with a small mean, as a ring's node has."""
    return 1.5e3 * np.sin(2 * np.pi * phase) + 0.2e3


def kicked_edges(kick_times, charges):
    """Rising edges of a 1 GHz train that each kick delays by isf_true(phase) * charge from then on, and the
    phase of each kick in the train as it stands when the kick comes."""
    edges = np.arange(400) * PERIOD + 0.13 * PERIOD
    phases = []
    for kick, charge in zip(kick_times, charges):
        k = np.searchsorted(edges, kick) - 1
        phases.append((kick - edges[k]) / (edges[k + 1] - edges[k]))
        edges = np.where(edges > kick, edges + isf_true(phases[-1]) * charge, edges)
    return edges, np.array(phases)


KICKS = (20 + 10 * np.arange(24) + (np.arange(24) + 0.5) / 24) * PERIOD + 0.13 * PERIOD


# IMPULSE SENSITIVITY TO PHASE NOISE

def test_kicks_give_the_impulse_sensitivity():
    charges = np.full(24, 2e-15)
    edges, true_phases = kicked_edges(KICKS, charges)
    phases = noise.kick_phases(edges, KICKS)
    isf = noise.kick_shifts(edges, KICKS) / charges
    assert phases == pytest.approx(true_phases, abs=1e-6)
    assert isf == pytest.approx(isf_true(true_phases), rel=1e-6)
    # kicks of the other sign read back with their own sign
    edges, true_phases = kicked_edges(KICKS, -charges)
    assert noise.kick_shifts(edges, KICKS) / -charges == pytest.approx(isf_true(true_phases), rel=1e-6)


def test_phase_noise_from_a_synthetic_impulse_sensitivity():
    # white current noise S on one node through isf_true: L(f) = mean(isf^2) S (2 pi f0)^2 / (2 (2 pi f)^2)
    charge = 2e-15
    edges, _ = kicked_edges(KICKS, np.full(24, charge))
    phases = noise.kick_phases(edges, KICKS)
    order = np.argsort(phases)
    isf = noise.periodic_interp(phases[order], (noise.kick_shifts(edges, KICKS) / charge)[order], np.arange(24) / 24)
    white = 1e-23
    offsets = np.array([1e5, 1e6])
    rate = noise.cyclostationary_rate_psd(offsets, isf, np.zeros((1, 24)), [1.0], np.full((1, 24), white), 1e5)
    level = noise.phase_noise_dbc(noise.timing_from_rate(offsets, rate), F0)
    mean_square = 1.5e3 ** 2 / 2 + 0.2e3 ** 2
    expected = 10 * np.log10(mean_square * white * F0 ** 2 / (2 * offsets ** 2))
    assert level == pytest.approx(expected, abs=0.05)
    # the same kicks read with twice their charge are 6 dB low
    halved = noise.cyclostationary_rate_psd(offsets, isf / 2, np.zeros((1, 24)), [1.0], np.full((1, 24), white), 1e5)
    assert noise.phase_noise_dbc(noise.timing_from_rate(offsets, halved), F0) == pytest.approx(expected - 6.02, abs=0.05)


def test_flicker_enters_through_the_cycle_mean():
    phases = np.arange(24) / 24
    amplitude = 3e-12
    rate = noise.cyclostationary_rate_psd([1e4, 1e5], isf_true(phases), np.full((1, 24), amplitude), [1.0],
                                          np.zeros((1, 24)), 1e5)
    assert rate == pytest.approx([(0.2e3 * amplitude) ** 2 * 10, (0.2e3 * amplitude) ** 2], rel=1e-9)


def test_frequency_noise_to_timing():
    # 1 Hz/sqrt(Hz) of frequency noise at 1 GHz is 1 / (f0 2 pi f)^2 of timing
    assert noise.timing_from_frequency([1e6], [1.0], F0)[0] == pytest.approx(1 / (F0 * 2 * math.pi * 1e6) ** 2)


def test_sampled_and_switched_sources():
    assert noise.sampled_edge_psd(1e-12, 32e6) == pytest.approx(2e-24 / 32e6)
    assert noise.switched_current_psd(4.0, 9.0, 0.1) == pytest.approx(0.4 + 0.09)
    with pytest.raises(noise.NoiseError):
        noise.switched_current_psd(1.0, 1.0, 1.5)


def test_unequal_sizes_fail():
    with pytest.raises(noise.NoiseError):
        noise.cyclostationary_rate_psd([1e6], np.ones(24), np.ones((2, 24)), [1.0], np.ones((2, 23)), 1e5)
    with pytest.raises(noise.NoiseError):
        noise.kick_shifts(np.arange(5) * PERIOD, [3.5 * PERIOD])


# LINE GAINS

GAINS = np.array([-1.0e9, 4.6e9, -2.1e9, 7.3e9])     # Hz/V of four lines


def line_windows(moves, base=(996e6, 1.0, 0.7, 1.0, 0.7)):
    """A base window and one window a row of moves (V on each line), the frequency following GAINS."""
    states = [np.array(base)]
    for move in moves:
        move = np.asarray(move, dtype=float)
        states.append(np.r_[base[0] + GAINS @ move, np.asarray(base[1:]) + move])
    return np.array(states)


def test_line_gains_of_coupled_lines():
    # a step on a p line moves its n line too, as the V-to-I's copy does
    moves = [[-2e-3, 1.8e-3, 0, 0], [0, 1.5e-3, 0, 0], [0, 0, -1e-3, 0.4e-3], [0, 0, 0, 1.2e-3]]
    assert noise.line_gains(line_windows(moves)) == pytest.approx(GAINS, rel=1e-6)


@pytest.mark.parametrize("states", [
    line_windows([[-2e-3, 0, 0, 0], [0, 1.5e-3, 0, 0], [0, 0, -1e-3, 0]]),                     # a line short
    line_windows([[-2e-3, 0, 0, 0], [0, 1.5e-3, 0, 0], [0, 0, -1e-3, 0], [0, 0, 0, 0]]),        # a step moved nothing
    line_windows([[-2e-3, 0, 0, 0], [0, 1.5e-3, 0, 0], [0, 0, -1e-3, 0], [0, 0, -1e-3, 1e-6]]),  # two steps alike
    np.where(np.eye(5, dtype=bool), np.nan, line_windows(np.eye(4) * 1e-3)),                     # not a number
])
def test_garbled_line_windows_fail(states):
    with pytest.raises(noise.NoiseError):
        noise.line_gains(states)


# INTEGRATION

def test_integration_of_a_known_spectrum():
    frequency = np.geomspace(1e3, 1e8, 51)
    c = 1e-18
    expected = math.sqrt(c * (1 / 1e4 - 1 / 16e6))
    assert noise.integrated_rms(frequency, c / frequency ** 2, 1e4, 16e6) == pytest.approx(expected, rel=1e-3)
    flat = noise.integrated_rms(frequency, np.full(51, 4e-30), 1e4, 16e6)
    assert flat == pytest.approx(math.sqrt(4e-30 * (16e6 - 1e4)), rel=1e-3)


def test_integration_outside_the_spectrum_fails():
    frequency = np.geomspace(1e5, 1e8, 31)
    with pytest.raises(noise.NoiseError):
        noise.integrated_rms(frequency, np.ones(31), 1e4, 16e6)
    with pytest.raises(noise.NoiseError):
        noise.integrated_rms(frequency, np.r_[np.ones(30), 0.0], 1e5, 1e6)


# NGSPICE NOISE OUTPUT

def test_raw_noise_output_of_a_divider(divider_raw):
    vectors = noise.read_raw(divider_raw)
    assert vectors["frequency"] == pytest.approx([1e3, 1e4, 1e5])
    devices = noise.device_noise(vectors)
    assert sorted(devices) == ["r1", "r2"]
    four_kt = 4 * noise.BOLTZMANN * 300.15
    flicker, white = devices["r1"]
    assert white == pytest.approx(four_kt * 1e3 * (2 / 3) ** 2, rel=1e-4)
    assert flicker == pytest.approx(0.0, abs=1e-40)
    assert devices["r2"][1] == pytest.approx(four_kt * 2e3 * (1 / 3) ** 2, rel=1e-4)


def test_missing_noise_output_fails(tmp_path):
    with pytest.raises(noise.NoiseError):
        noise.read_raw(tmp_path / "absent.raw")


@pytest.mark.parametrize("change", [
    ("4.986391400269336e-09", "4.98639l400269336e-09"),     # garbled number
    ("No. Points: 3", "No. Points: 4"),                     # count that the values do not fill
    ("\t3\tonoise_r1_1overf", "\t3onoise_r1_1overf"),       # variable line run together
    ("Flags: real", "Flags: complex"),
])
def test_garbled_noise_output_fails(tmp_path, change, divider_raw):
    text = divider_raw.read_text()
    assert change[0] in text
    path = tmp_path / "garbled.raw"
    path.write_text(text.replace(change[0], change[1], 1))
    with pytest.raises(noise.NoiseError):
        noise.read_raw(path)


def test_truncated_noise_output_fails(tmp_path, divider_raw):
    lines = divider_raw.read_text().splitlines()
    path = tmp_path / "truncated.raw"
    path.write_text("\n".join(lines[:-3]) + "\n")
    with pytest.raises(noise.NoiseError):
        noise.read_raw(path)


def test_output_without_device_densities_fails():
    with pytest.raises(noise.NoiseError):
        noise.device_noise({"frequency": np.ones(3), "onoise_spectrum": np.ones(3)})
