"""Netlist assembly for the benches: kit standard cells and behavioural stand-ins."""

import os
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
SUBCKT = re.compile(r"^\.subckt\s+(\S+).*?^\.ends\b[^\n]*\n?", re.IGNORECASE | re.MULTILINE | re.DOTALL)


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


def with_stand_ins(netlist, behavioural, folder):
    """The cell netlist with the named cells swapped for their behavioural stand-ins."""
    text = Path(netlist).read_text()
    cells = subcircuits(text)
    for name in behavioural:
        if name == "divider":
            continue
        stand_in = (ROOT / "benches" / "behavioural" / f"{name}.spice").read_text()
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
