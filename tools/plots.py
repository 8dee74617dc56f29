"""Draws the plots in doc/plots from the folders of one sign-off run and the layout picture of tools/layout_plot.py."""

import argparse
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from assure_lock import measure  # noqa: E402
from assure_lock.spice import parse_figures  # noqa: E402

VDD = 1.8
COLOURS = 64        # palette of the saved PNG, to keep each file small
SPECTRUM_COLUMNS = ("frequency_hz", "ring", "v2i", "bias", "pump", "filter_resistor", "reference", "total",
                    "free_running")
SOURCES = ("ring", "v2i", "bias", "pump", "filter_resistor", "reference")


def save(figure, out, footer):
    figure.text(0.01, 0.01, footer, fontsize=6.5, color="0.35", va="bottom")
    figure.tight_layout(rect=(0, 0.045, 1, 1))
    figure.savefig(out)
    plt.close(figure)
    # A palette image is a third of the size of the full-colour one and looks the same.
    with Image.open(out) as image:
        small = image.convert("RGB").quantize(colors=COLOURS, dither=Image.Dither.NONE)
    small.save(out, optimize=True)


# TUNING CURVES

def tuning(spec, run, out):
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
    save(figure, out, f"tt, 27 C. Blocks bench ring sweep: ring extracted from its layout, V-to-I and bias "
                      f"schematic.\nSign-off run {run}.")


# LOCK TRANSIENT

def lock(spec, run, out):
    """Phase error of the settling run after the pump starts 1 ns late, and vctrl."""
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
    save(figure, out, f"tt. Loop bench settling run: ring stand-in fitted to the extracted ring's sweep, divider "
                      f"counter,\nother blocks schematic. Sign-off run {run}.")


# PHASE NOISE BY SOURCE

def read_spectrum(path):
    """Columns of a jitter spectrum file by name; anything missing, unparsed or out of order is an error."""
    lines = [line for line in Path(path).read_text().splitlines() if line.strip()]
    if not lines:
        raise ValueError(f"{path}: empty")
    names = tuple(lines[0].lstrip("#").split())
    if not lines[0].startswith("#") or names != SPECTRUM_COLUMNS:
        raise ValueError(f"{path}: header {lines[0]!r}, expected '# {' '.join(SPECTRUM_COLUMNS)}'")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(SPECTRUM_COLUMNS):
            raise ValueError(f"{path}:{number}: {len(fields)} columns, not {len(SPECTRUM_COLUMNS)}")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise ValueError(f"{path}:{number}: {error}") from error
        if not all(math.isfinite(value) for value in values):
            raise ValueError(f"{path}:{number}: a value is not finite")
        rows.append(values)
    if len(rows) < 3:
        raise ValueError(f"{path}: {len(rows)} rows")
    data = dict(zip(SPECTRUM_COLUMNS, np.array(rows).T))
    frequency = data["frequency_hz"]
    if not (frequency[0] > 0 and np.all(np.diff(frequency) > 0)):
        raise ValueError(f"{path}: frequencies not positive and rising")
    # a total below one of its own sources means a column is out of place
    loudest = np.max([data[name] for name in SOURCES], axis=0)
    if np.any(data["total"] < loudest - 0.1):
        raise ValueError(f"{path}: total below a source")
    return data


def phase_noise(spec, run, out):
    data = read_spectrum(spec / "blocks" / "ss" / "jitter_spectrum.txt")

    # the sampled loop repeats at multiples of the reference, so stop at the band's upper end
    inside = data["frequency_hz"] <= 16e6
    data = {name: column[inside] for name, column in data.items()}
    frequency = data["frequency_hz"]
    figure, axes = plt.subplots(figsize=(6, 4.2), dpi=100)
    for number, name in enumerate(SOURCES):
        axes.semilogx(frequency, data[name], linewidth=1, color=plt.cm.tab10(number), label=name.replace("_", " "))
    axes.semilogx(frequency, data["total"], linewidth=2, color="black", label="total")
    axes.semilogx(frequency, data["free_running"], linewidth=1, linestyle="--", color="0.5",
                  label="free-running oscillator")
    axes.axvspan(10e3, 16e6, color="0.96", zorder=0)
    axes.set_ylim(max(data["total"].min() - 60, -200), data["free_running"].max() + 10)
    axes.set_xlabel("offset from 992 MHz (Hz), integrated from 10 kHz to 16 MHz")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title("Phase noise at the output by source, ss (estimate)")
    axes.grid(True, which="both", color="0.92")
    axes.legend(fontsize=7, ncol=2)
    save(figure, out, f"ss. Estimate: ring noise from the extracted ring, other blocks schematic, the loop's "
                      f"shaping from the model.\nBlocks bench, sign-off run {run}.")


# LAYOUT

TITLES = {"ring": "Ring with its bank as drawn", "charge_pump": "Charge pump as drawn"}


def layout(source, out):
    """The klayout picture of a drawn cell, with its size from the note that tools/layout_plot.py writes."""
    with Image.open(source) as image:
        comment = image.info.get("Comment", "")
        picture = np.asarray(image.convert("RGB"))
    match = re.search(r"from (\S+) \((\w+), ([0-9.]+) x ([0-9.]+) um\)", comment)
    if not match:
        raise ValueError(f"{source}: no layout note from tools/layout_plot.py")
    gds, cell, width, height = match.groups()
    figure, axes = plt.subplots(figsize=(7, 7 * picture.shape[0] / picture.shape[1] + 0.6), dpi=110)
    axes.imshow(picture, interpolation="antialiased")
    axes.set_axis_off()
    axes.set_title(f"{TITLES[cell]}, {width} x {height} um")
    save(figure, out, f"Drawn layout of cell {cell} ({gds}), built by make layout; no corner applies.")


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="sign-off run folder, for example build/signoff/assure_lock")
    parser.add_argument("layout", type=Path, nargs="+", help="PNGs of the drawn cells from tools/layout_plot.py")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "plots")
    args = parser.parse_args(argv)
    spec = args.run / "spec"
    args.out.mkdir(parents=True, exist_ok=True)
    tuning(spec, args.run, args.out / "tuning_tt.png")
    lock(spec, args.run, args.out / "lock_tt.png")
    phase_noise(spec, args.run, args.out / "phase_noise_ss.png")
    for source in args.layout:
        layout(source, args.out / source.name)


if __name__ == "__main__":
    main(sys.argv[1:])
