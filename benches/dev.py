"""Run one bench deck at one corner while designing: python3 -m benches.dev DECK [--corner tt] [-D KEY=VALUE]."""

import argparse
import sys
from pathlib import Path

from assure_lock.spice import Simulator, SimulationError, with_includes
from benches.netlists import development_netlist

ROOT = Path(__file__).resolve().parent.parent
CORNERS = {"tt": (1.8, 27), "ss": (1.71, 125), "ff": (1.89, -40)}


def simulator(corner, folder, *drawn, workers=1):
    """A simulator in folder on the corner's development header and the current netlists; each netlist in drawn
    replaces the schematic of its cell."""
    header = ROOT / "build" / "dev" / f"header_{corner}.spice"
    if not header.exists():
        sys.exit(f"{header} missing: run make dev")
    folder.mkdir(parents=True, exist_ok=True)
    vdd, temp = CORNERS[corner]
    return Simulator(header, development_netlist(folder, *drawn), folder, corner, vdd, temp, workers=workers)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--temp", type=float)
    parser.add_argument("-D", dest="values", action="append", default=[])
    args = parser.parse_args(argv)

    header = ROOT / "build" / "dev" / f"header_{args.corner}.spice"
    if not header.exists():
        sys.exit(f"{header} missing: run make dev")
    vdd, temp = CORNERS[args.corner]
    deck = Path(args.deck)
    name = deck.stem + f"_{args.corner}" + ("" if args.temp is None else f"_{args.temp:g}C")

    # every netlisted cell, as signoff lists them for a bench
    folder = ROOT / "build" / "dev" / "runs" / name
    folder.mkdir(parents=True, exist_ok=True)
    netlist = development_netlist(folder)
    sim = Simulator(header, netlist, ROOT / "build" / "dev" / "runs", args.corner, vdd, temp)
    values = dict(item.split("=", 1) for item in args.values)
    template = with_includes(deck.read_text())
    try:
        figures, folder = sim.run(name, template, values, temp=args.temp)
    except SimulationError as error:
        sys.exit(str(error))
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    print(f"# folder {folder}", file=sys.stderr)


if __name__ == "__main__":
    main()
