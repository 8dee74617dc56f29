import numpy as np
import pytest

from assure_lock.parameters import build

TEMPS = (-40.0, 27.0, 125.0)
VDD = 1.8
VGRID = np.linspace(0.0, VDD, 73)
EXPONENT = 0.8
BAND0_MID = 1.36e9         # Hz at mid-rail, trim 64, 27 C


def starve(vgrid, trim, temp):
    """Starve current (A): 12 uA at trim 0 and 0 V plus 16 uA over 0.6 V above 0.3 V; 15.7 uA more at 127."""
    drift = 1 + 0.0005 * (temp - 27)
    return drift * (12e-6 + 16e-6 / 0.6 * np.clip(vgrid - 0.3, 0, None) + trim / 127 * 15.7e-6)


def synthetic_parameters(kick=0.0, leakage=0.1e-9):
    base = np.array([starve(VGRID, 0, t) for t in TEMPS])
    top = np.array([starve(VGRID, 127, t) for t in TEMPS])
    mid_current = starve(np.array([VDD / 2]), 64, 27.0)[0]
    # a pure power law, and so no curvature, over a span wider than the tables reach
    ring = {"a": np.zeros((3, 16)), "b": np.full((3, 16), EXPONENT), "c": np.zeros((3, 16)),
            "low": np.full((3, 16), np.log(1e-6)), "high": np.full((3, 16), np.log(1e-3))}
    for row, temp in enumerate(TEMPS):
        for band in range(16):
            f_mid = BAND0_MID / (1 + 0.23 * band) * (1 - 0.0004 * (temp - 27))
            ring["a"][row, band] = np.log(f_mid) - EXPONENT * np.log(mid_current)
    blocks = {
        "pump_up": [10e-6, 20e-6, 30e-6, 40e-6], "pump_down": [10e-6, 20e-6, 30e-6, 40e-6],
        "leakage": leakage, "kick": kick, "r": 17e3, "c1": 38e-12, "c2": 2.8e-12,
        "reset": 250e-12, "window": 1e-9, "tau_filter": 8e-6, "tau_source": 30e-9, "tau_bypass": 50e-9,
        "bias_startup": 1e-6, "preset_settle": 130e-9, "hysteresis": 7e-3,
    }
    for name, share in (("range_lo", 1 / 3), ("track_lo", 0.45), ("track_hi", 0.55), ("range_hi", 2 / 3)):
        blocks[f"trip_{name}_up"] = share * VDD + 3.5e-3
        blocks[f"trip_{name}_dn"] = share * VDD - 3.5e-3
    return build("tt", VDD, TEMPS, VGRID, base, top, ring, blocks)


class StubSim:
    """Stands in for a simulator: every run returns the same figures."""

    corner = "tt"
    vdd = 1.8

    def __init__(self, figures):
        self.figures = figures

    def deck(self, name):
        return ""

    def run(self, name, template, values=None, temp=None):
        return dict(self.figures), None


@pytest.fixture
def synthetic():
    return synthetic_parameters()
