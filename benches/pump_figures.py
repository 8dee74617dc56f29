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
QUIET = ("out", "dump")
DIGITAL = ("cp_en", "icp0", "icp1", "up", "up_b", "dn", "dn_b")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


def currents(sim, temp=None):
    """The cp_dc deck on the bench sink: up and dn at each code at vdd/2, their worst mismatch over vdd/3 to
    2vdd/3, and the off leakage with drives idle and with dn held on."""
    name = f"cp_dc_{sim.corner}" if temp is None else f"cp_dc_{sim.corner}_{temp:g}C"
    figures, _ = sim.run(name, sim.deck("cp_dc"), {"IREF": pump.IREF_SINK}, temp=temp)
    keys = ([f"cp_i{side}_code{code}_ua" for code in CODES for side in ("up", "dn")]
            + [f"cp_match_code{code}_pct" for code in CODES] + ["cp_leak_on_na", "cp_leak_off_na"])
    return dict(zip(keys, pump._need(figures, keys, name)))


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*", text.lower())
    if not match:
        raise ValueError(f"not a SPICE number: {text}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def couplings(netlist, nets=QUIET, ports=DIGITAL):
    """Capacitance (F) between each of nets and each of ports, summed over the capacitors of an extracted
    netlist. A pair with no capacitor reads zero; a net that the netlist never names is an error."""
    lines = []
    for line in netlist.read_text().splitlines():
        line = line.split("$")[0].strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)

    named = set()
    total = {(net, port): 0.0 for net in nets for port in ports}
    for line in lines:
        fields = line.split()
        if fields[0].lower() == ".subckt":
            named.update(fields[2:])
            continue
        if fields[0].startswith("."):
            continue
        if fields[0][0] in "cC":
            a, b, value = fields[1], fields[2], spice_number(fields[3])
            named.update((a, b))
            for pair in ((a, b), (b, a)):
                if pair in total:
                    total[pair] += value
        else:
            named.update(field for field in fields[1:] if "=" not in field)

    missing = [net for net in (*nets, *ports) if net not in named]
    if missing:
        raise RuntimeError(f"{netlist}: no net {', '.join(missing)}")
    return total


def coupling_figures(netlist):
    return {f"cp_couple_{net}_{port}_ff": value * 1e15 for (net, port), value in couplings(netlist).items()}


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
        switched = pool.submit(pump.code_kick, sim)
        measured = pool.submit(currents, sim)
        # the corner's own run gives the leakage where it is already at 125 C
        hot = measured if sim.temp == LEAK_TEMP else pool.submit(currents, sim, LEAK_TEMP)
        gain = pool.submit(oscillator_gain, sim)

        figures = {key: value for key, value in measured.result().items() if not key.startswith("cp_leak_")}
        figures["cp_leak_na"] = max(hot.result()["cp_leak_on_na"], hot.result()["cp_leak_off_na"])
        figures.update(kicked.result())
        codes = switched.result()
        figures.update(codes)
        figures["cp_code_kick_worst_fc"] = max(codes.values(), key=abs)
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
    coupled = coupling_figures(drawn[-1]) if args.pump == "extracted" else {}
    # The shared pool counts every unmarked ngspice on the machine against this process's cores, so a run
    # pinned beside other work would wait on runs that never touch its cores.
    if args.pool == "own":
        sim.cores = CoreSlots(folder / "cores", foreign=lambda: 0)

    figures = measure(sim)
    figures.update(coupled)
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
