"""Charge of each pump half alone against drive width (cp_width deck), and where dQ/dw settles to its current.

Run as python3 -m benches.pump_width [--corners tt ss ff] [--codes 0 1 2 3] [--pump schematic|extracted].
"""

import argparse
import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from benches.dev import simulator

ROOT = Path(__file__).resolve().parent.parent
SIDES = ("up", "dn")
LEVELS = ("lo", "mid", "hi")
TOLERANCE = 0.05        # dQ/dw within 5 % of the settled current


class WidthError(ValueError):
    pass


@dataclass
class Sweep:
    widths: list        # s, where the half's two drives cross
    charges: list       # C, positive for either half
    current: float      # A, settled, positive for either half


def read_sweep(figures, period):
    """The cp_width deck's figures as a Sweep for each (side, level)."""
    sweeps = {}
    for side in SIDES:
        cycles = sorted(int(key.rsplit("_", 1)[1]) for key in figures if key.startswith(f"width_{side}_ps_"))
        if len(cycles) < 4:
            raise WidthError(f"cp_width: {len(cycles)} widths for {side}")
        # A crossing missed in its own cycle is found in the next one. The narrowest pulses can be runts
        # whose drives never cross at a slow corner, so those are dropped from the front.
        inside = [0 < figures[f"width_{side}_on_ps_{k}"] * 1e-12 < period / 2 for k in cycles]
        while cycles and not inside[0]:
            cycles, inside = cycles[1:], inside[1:]
        if not all(inside):
            raise WidthError(f"cp_width: {side} pulse starts outside its cycle")
        if len(cycles) < 4:
            raise WidthError(f"cp_width: {len(cycles)} widths for {side} with both drives crossing")
        widths = [figures[f"width_{side}_ps_{k}"] * 1e-12 for k in cycles]
        if not all(b > a > 0 for a, b in zip(widths, widths[1:])):
            raise WidthError(f"cp_width: {side} widths not rising")
        sign = 1 if side == "up" else -1
        for level in LEVELS:
            charges = [sign * figures[f"width_{side}_{level}_fc_{k}"] * 1e-15 for k in cycles]
            current = sign * figures[f"width_{side}_{level}_settled_ua"] * 1e-6
            if not (current > 0 and all(map(math.isfinite, charges))):
                raise WidthError(f"cp_width: {side} at {level}, current {current} A")
            sweeps[(side, level)] = Sweep(widths, charges, current)
    return sweeps


def slopes(widths, charges):
    """dQ/dw between neighbouring widths, at the middle of each pair: (middles, slopes)."""
    if len(widths) != len(charges) or len(widths) < 2:
        raise WidthError("need matching widths and charges, at least two")
    middles, values = [], []
    for (w0, q0), (w1, q1) in zip(zip(widths, charges), zip(widths[1:], charges[1:])):
        if not w1 > w0:
            raise WidthError("widths not rising")
        middles.append(0.5 * (w0 + w1))
        values.append((q1 - q0) / (w1 - w0))
    return middles, values


def settled_from(sweep, tolerance=TOLERANCE, reference=None):
    """The width from which every later dQ/dw stays within tolerance of reference (the settled current if
    not given)."""
    reference = sweep.current if reference is None else reference
    middles, values = slopes(sweep.widths, sweep.charges)
    if not abs(values[-1] / reference - 1) <= tolerance:
        raise WidthError(f"dQ/dw {values[-1]:.3g} A at the widest pulse is not {reference:.3g} A")
    index = len(values) - 1
    while index > 0 and abs(values[index - 1] / reference - 1) <= tolerance:
        index -= 1
    # the pair before the first good one ends at this width
    return sweep.widths[index]


def slope_at(sweep, width):
    """dQ/dw at a width, linear between the middles of neighbouring pairs."""
    middles, values = slopes(sweep.widths, sweep.charges)
    if not middles[0] <= width <= middles[-1]:
        raise WidthError(f"{width:.3g} s outside the swept widths")
    for (m0, v0), (m1, v1) in zip(zip(middles, values), zip(middles[1:], values[1:])):
        if m0 <= width <= m1:
            return v0 + (v1 - v0) * (width - m0) / (m1 - m0)
    return values[-1]


def sweep(sim, code):
    figures, _ = sim.run(f"cp_width_{sim.corner}_code{code}", sim.deck("cp_width"),
                         {"ICP0": code & 1, "ICP1": code >> 1})
    return read_sweep(figures, 31.25e-9)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corners", nargs="+", default=["tt", "ss", "ff"])
    parser.add_argument("--codes", nargs="+", type=int, default=[0, 1, 2, 3])
    parser.add_argument("--pump", choices=["extracted", "schematic"], default="extracted")
    parser.add_argument("--workers", type=int, default=3)
    parser.add_argument("--at", type=float, nargs="*", default=[], help="widths in ps to read dQ/dw at")
    args = parser.parse_args(argv)

    drawn = [ROOT / "build" / "extracted" / "charge_pump.spice"] if args.pump == "extracted" else []
    jobs = {}
    with ThreadPoolExecutor(max_workers=args.workers) as pool:
        for corner in args.corners:
            sim = simulator(corner, ROOT / "build" / "width" / f"{args.pump}_{corner}", *drawn)
            for code in args.codes:
                jobs[(corner, code)] = pool.submit(sweep, sim, code)
    for (corner, code), job in jobs.items():
        sweeps = job.result()
        for (side, level), result in sweeps.items():
            middles, values = slopes(result.widths, result.charges)
            ratios = " ".join(f"{1e12 * m:.0f}:{v / result.current:.3f}" for m, v in zip(middles, values))
            at = " ".join(f"{width:g}:{slope_at(result, width * 1e-12) / result.current:.3f}" for width in args.at)
            # With the other half in dump, dump drifts through a long pulse, so the widest pair is the
            # reference for where the turn-on transient ends.
            print(f"{corner} code {code:02b} {side} {level} current {1e6 * result.current:.2f} uA"
                  f" transient over from {1e12 * settled_from(result, reference=values[-1]):.0f} ps"
                  f"  dQ/dw over I at {ratios}" + (f"  at {at}" if at else ""))


if __name__ == "__main__":
    main()
