"""The pump's own figures at one corner, extracted or schematic: python3 -m benches.pump_figures --corner ss."""

import argparse
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor

from assure_lock.spice import CoreSlots
from benches import pump
from benches.blocks import kvco_at
from benches.dev import CORNERS, ROOT, simulator
from benches.loop import FREF, ring_curve

VIEWS = ("extracted", "schematic")
POOLS = ("shared", "own")
TARGET = 31 * FREF
LEAK_TEMP = 125.0
SOURCES = ("cells/charge_pump.sch", "layout/charge_pump.tcl", "layout/draw.tcl")
CODES = range(4)


def currents(sim, temp=None):
    """The cp_dc deck on the bench sink: up and dn at each code at vdd/2, their worst mismatch over vdd/3 to
    2vdd/3, and the off leakage with drives idle and with dn held on."""
    name = f"cp_dc_{sim.corner}" if temp is None else f"cp_dc_{sim.corner}_{temp:g}C"
    figures, _ = sim.run(name, sim.deck("cp_dc"), {"IREF": pump.IREF_SINK}, temp=temp)
    keys = ([f"cp_i{side}_code{code}_ua" for code in CODES for side in ("up", "dn")]
            + [f"cp_match_code{code}_pct" for code in CODES] + ["cp_leak_on_na", "cp_leak_off_na"])
    return dict(zip(keys, pump._need(figures, keys, name)))


def oscillator_gain(sim):
    """Band, control voltage and gain (Hz/V) of the ring at 992 MHz, trim 64, from the band search and the
    tuning curve over vdd/3 to 2vdd/3."""
    band, controls, frequencies, vctrl = ring_curve(sim, TARGET)
    table = {(band, control, sim.temp): frequency for control, frequency in zip(controls, frequencies)}
    return band, vctrl, kvco_at(table, band, sim.temp, vctrl)


def measure(sim):
    with ThreadPoolExecutor(max_workers=4) as pool:
        locked = pool.submit(pump.locked, sim)
        kicked = pool.submit(pump.kick, sim)
        measured = pool.submit(currents, sim)
        # the corner's own run gives the leakage where it is already at 125 C
        hot = measured if sim.temp == LEAK_TEMP else pool.submit(currents, sim, LEAK_TEMP)
        gain = pool.submit(oscillator_gain, sim)

        figures = {key: value for key, value in measured.result().items() if not key.startswith("cp_leak_")}
        figures["cp_leak_na"] = max(hot.result()["cp_leak_on_na"], hot.result()["cp_leak_off_na"])
        figures.update(kicked.result())
        ripple = locked.result()["ripple_a1_v"]
        band, vctrl, kvco = gain.result()
    figures.update(ripple_a1_uv=ripple * 1e6, kvco_mhz_per_v=kvco / 1e6, kvco_band=band, kvco_vctrl_v=vctrl,
                   spur_dbc=pump.spur(ripple, kvco))
    return figures


def cpu_seconds(folder):
    total = 0.0
    for path in folder.rglob("cpu.txt"):
        match = re.search(r"cpu_seconds\s*=\s*([0-9.]+)", path.read_text())
        if match:
            total += float(match.group(1))
    return total


def revision():
    """HEAD, marked where the pump's schematic or layout scripts differ from it."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    changed = subprocess.run(["git", "status", "--porcelain", "--", *SOURCES], cwd=ROOT, capture_output=True,
                             text=True)
    commit = head.stdout.strip() or "unknown"
    return commit + (" with uncommitted pump sources" if changed.stdout.strip() else "")


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--pump", default="extracted", choices=VIEWS)
    parser.add_argument("--workers", type=int, default=2, help="ngspice runs at once")
    parser.add_argument("--pool", default="shared", choices=POOLS,
                        help="own: core slots of this run alone, for a run pinned to cores of its own")
    args = parser.parse_args(argv)

    # Old run folders are removed so that the CPU figure counts this run alone.
    folder = ROOT / "build" / "pump_figures" / f"{args.corner}_{args.pump}"
    shutil.rmtree(folder, ignore_errors=True)
    extracted = ROOT / "build" / "extracted"
    drawn = [extracted / "ring.spice"]
    if args.pump == "extracted":
        drawn.append(extracted / "charge_pump.spice")
    # the netlists are copied here, so the commit is read at the same moment
    sim = simulator(args.corner, folder, *drawn, workers=args.workers)
    commit = revision()
    # The shared pool counts every unmarked ngspice on the machine against this process's cores, so a run
    # pinned beside other work would wait on runs that never touch its cores.
    if args.pool == "own":
        sim.cores = CoreSlots(folder / "cores", foreign=lambda: 0)

    figures = measure(sim)
    figures["cpu_seconds"] = cpu_seconds(folder)
    pump_netlist = drawn[-1] if args.pump == "extracted" else ROOT / "build" / "cells" / "charge_pump.spice"
    lines = [
        f"# {args.corner}, {sim.vdd:g} V, {sim.temp:g} C, {args.pump} pump ({pump_netlist.relative_to(ROOT)}), "
        f"extracted ring, development header, commit {commit}",
        f"# spur from the extracted ring's gain at {TARGET / 1e6:.0f} MHz: {figures['kvco_mhz_per_v']:.1f} MHz/V "
        f"on band {figures['kvco_band']}, trim 64, vctrl {figures['kvco_vctrl_v']:.4f} V (slope of the band's "
        "quadratic through vdd/3, vdd/2 and 2vdd/3)",
    ] + [f"{key} = {float(value):.6g}" for key, value in figures.items()]
    (folder / "figures.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
