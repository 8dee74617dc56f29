"""Netlist assembly for the benches: kit standard cells and behavioural stand-ins."""

import os
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
SUBCKT = re.compile(r"^\.subckt\s+(\S+).*?^\.ends\b[^\n]*\n?", re.IGNORECASE | re.MULTILINE | re.DOTALL)

# bias cell driving the pump's iref, its other outputs loaded by pfet diodes
BIAS_FOR_PUMP = """xbias 0 iref iref_v2i iref_track iref_range vdd 0 bias
xv2i_load iref_v2i iref_v2i vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xtrack_load iref_track iref_track vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xrange_load iref_range iref_range vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1"""


def development_netlist(folder, *drawn):
    """Every netlisted cell in one file, as signoff lists them for a bench; each netlist in drawn (for example
    build/extracted/ring.spice) replaces the schematic of the cell that its file is named after."""
    drawn = [Path(path) for path in drawn if path is not None]
    replaced = {path.stem for path in drawn}
    paths = [path for path in sorted((ROOT / "build" / "cells").glob("*.spice")) if path.stem not in replaced] + drawn
    netlist = Path(folder) / "cells.spice"
    netlist.write_text("".join(path.read_text() for path in paths))
    return netlist


def subcircuits(text):
    return {match.group(1): match.group(0) for match in SUBCKT.finditer(text)}


def kit_cells(names, folder):
    """Copy the named standard cells out of the kit's SPICE into folder, once."""
    path = Path(folder) / "kit_cells.spice"
    found = subcircuits(KIT_CELLS.read_text())
    missing = [name for name in names if name not in found]
    if missing:
        raise KeyError(f"kit cells not found: {missing}")
    path.write_text("".join(found[name] for name in names))
    return path


def with_stand_ins(netlist, behavioural, folder, fitted=None):
    """The cell netlist with the named cells swapped for behavioural stand-ins.

    fitted maps a cell to stand-in text made for this corner; the others come from benches/behavioural.
    """
    text = Path(netlist).read_text()
    cells = subcircuits(text)
    fitted = fitted or {}
    for name in behavioural:
        if name == "divider":
            continue
        stand_in = fitted.get(name) or (ROOT / "benches" / "behavioural" / f"{name}.spice").read_text()
        if name in cells:
            text = text.replace(cells[name], "")
        text += "\n" + stand_in
    path = Path(folder) / "cells_mixed.spice"
    path.write_text(text)
    return path


def divider_netlist(behavioural):
    if "divider" in behavioural:
        return ROOT / "benches" / "behavioural" / "divider.spice"
    return ROOT / "cells" / "divider.spice"


def fitted_current_ring(band, currents, frequencies):
    """Ring stand-in for one band, run by the starve current that the transistor v2i delivers into it.

    currents are the stand-in load's sensed currents (mA) from vctrl = 0 to vdd, frequencies the ring
    bench's at the first and last but one of them; the ends follow the end slopes of the fitted part.
    p1 is a digital node that only the fitted divider reads, and p2 and p3 rest low.
    """
    i = [float(x) for x in currents]
    f = [float(x) for x in frequencies]
    if len(i) != len(f) + 2 or any(b <= a for a, b in zip(i, i[1:])) or any(b <= a for a, b in zip(f, f[1:])):
        raise ValueError("currents and frequencies must rise together, with one more current at either end")
    inner = i[1:-1]
    low = max(f[0] - (f[1] - f[0]) / (inner[1] - inner[0]) * (inner[0] - i[0]), 0.05 * f[0])
    high = f[-1] + (f[-1] - f[-2]) / (inner[-1] - inner[-2]) * (i[-1] - inner[-1])
    cntl = " ".join(f"{x:.6g}" for x in i)
    freq = " ".join(f"{x:.6g}" for x in [low] + f + [high])
    load = (ROOT / "benches" / "behavioural" / "ring_starve_load.spice").read_text()
    return f"""* band {band} fitted to the ring bench at this corner, against the starve current
.subckt ring band0 band1 band2 band3 istarve_p istarve_n istatic_p istatic_n pd p1 p2 p3 vdd vss
xload istarve_p istarve_n istatic_p istatic_n current vdd vss ring_starve_load
aosc current p1 oscillator
rp2 p2 vss 1k
rp3 p3 vss 1k
.model oscillator d_osc(cntl_array=[{cntl}] freq_array=[{freq}] duty_cycle=0.5 init_phase=0 rise_delay=1e-12 fall_delay=1e-12)
.ends ring
{load}"""


def fitted_divider(folder, vdd):
    """Divider stand-in that counts the fitted ring's digital p1 directly; N is the deck's ndiv."""
    path = Path(folder) / "divider_fitted.spice"
    path.write_text(f""".subckt divider in n0 n1 n2 n3 rst_n fdiv vdd vss
adiv in dout counter
adac [dout] [fdiv] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high={vdd} t_rise=60e-12 t_fall=60e-12)
.model counter d_fdiv(div_factor={{ndiv}} high_cycles=2 i_count=0 rise_delay=1e-12 fall_delay=1e-12)
.ends divider
""")
    return path
