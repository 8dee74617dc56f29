"""Block figures that no row judges, outside sign-off: python3 -m benches.extras --corner tt."""

import argparse
from concurrent.futures import ThreadPoolExecutor

from benches import oscillator, pump
from benches.dev import CORNERS, ROOT, simulator

CREEP_BANDS = (0, 15)       # every bank unit off, every unit on


def measure(sim):
    """The ring's creep after a start on band 0 and band 15, and the pump's charge balance over the window."""
    with ThreadPoolExecutor(max_workers=len(CREEP_BANDS)) as pool:
        creeps = {band: pool.submit(oscillator.creep, sim, band) for band in CREEP_BANDS}
        figures = pump.balance(sim)
        for band, future in creeps.items():
            crept = future.result()
            figures[f"ring_creep_band{band}_pct"] = crept["creep_pct"]
            figures[f"ring_creep_band{band}_early_mhz"] = crept["f_early"] / 1e6
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--workers", type=int, default=3, help="ngspice runs at once")
    args = parser.parse_args(argv)

    extracted = ROOT / "build" / "extracted"
    folder = ROOT / "build" / "extras" / args.corner
    sim = simulator(args.corner, folder, extracted / "ring.spice", extracted / "charge_pump.spice",
                    workers=args.workers)
    lines = [f"{key} = {float(value):.6g}" for key, value in measure(sim).items()]
    (folder / "figures.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
