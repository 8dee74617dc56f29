"""Draws the plots in doc/plots from the folders of one sign-off run: python3 tools/plots.py RUN_FOLDER."""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from assure_lock import measure  # noqa: E402
from assure_lock.spice import parse_figures  # noqa: E402

VDD = 1.8
FOOTER = "tt, ring extracted from its layout, other blocks schematic; drawn by tools/plots.py from the sign-off run"


def tuning(spec, out):
    """Frequency against vctrl for every band, from the blocks bench's ring sweep."""
    pattern = re.compile(r"ring_table_27C_b(\d+)_t64_v(\d+)$")
    curves = {}
    for folder in (spec / "blocks" / "tt").iterdir():
        match = pattern.match(folder.name)
        if not match:
            continue
        figures = parse_figures((folder / "run.log").read_text())
        if "freq" not in figures:
            raise ValueError(f"{folder}: no frequency")
        band, share = int(match.group(1)), int(match.group(2)) / 1000
        curves.setdefault(band, []).append((share * VDD, figures["freq"] / 1e6))
    if len(curves) != 16:
        raise ValueError(f"{len(curves)} bands found, not 16")
    figure, axes = plt.subplots(figsize=(6, 4.2), dpi=100)
    for band in sorted(curves):
        v, f = np.array(sorted(curves[band])).T
        axes.plot(v, f, marker=".", linewidth=1, color=plt.cm.viridis(band / 15),
                  label=f"{band}" if band in (0, 5, 10, 15) else None)
    axes.axhspan(512, 992, color="0.9", zorder=0)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("f at p1 (MHz)")
    axes.set_title("Ring tuning, every band, trim 64")
    axes.legend(title="band", fontsize=8)
    figure.text(0.01, 0.01, FOOTER, fontsize=7, color="0.4")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(out)


def lock(spec, out):
    """Phase error of the settling run against the model started from the same point."""
    folder = spec / "loop" / "tt" / "settling_step"
    time, (ref, fdiv, vctrl, _) = measure.read_wrdata(folder / "loop.txt", 4)
    deck = (folder / "deck.spice").read_text()
    pump_start = float(deck.split("pumpsource 0 pwl(0 0 ")[1].split()[0])
    ref_edges = measure.crossings(time, ref, VDD / 2)
    fdiv_edges = measure.crossings(time, fdiv, VDD / 2)
    fdiv_edges = fdiv_edges[fdiv_edges > pump_start]
    errors = measure.phase_errors(ref_edges, fdiv_edges)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5), dpi=100, sharex=True)
    top.plot(fdiv_edges * 1e6, errors * 1e12, marker=".", linewidth=1)
    top.axhspan(-100, 100, color="0.9", zorder=0)
    top.set_ylabel("fdiv - ref (ps)")
    top.set_title("Lock after a 1 ns step, N = 31, settling run")
    bottom.plot(time * 1e6, vctrl, linewidth=1)
    bottom.set_ylabel("vctrl (V)")
    bottom.set_xlabel("time (us)")
    figure.text(0.01, 0.01, FOOTER, fontsize=7, color="0.4")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(out)


def main(argv):
    if len(argv) != 1:
        sys.exit("usage: python3 tools/plots.py build/signoff/assure_lock")
    spec = Path(argv[0]) / "spec"
    target = ROOT / "doc" / "plots"
    target.mkdir(parents=True, exist_ok=True)
    tuning(spec, target / "tuning_tt.png")
    lock(spec, target / "lock_tt.png")


if __name__ == "__main__":
    main(sys.argv[1:])
