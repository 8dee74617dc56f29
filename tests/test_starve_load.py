import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def mult(text, name):
    match = re.search(rf"\bname={name} [^}}]*\bmult=(\d+)", text)
    assert match, f"{name} not found"
    return int(match.group(1))


def test_stand_in_loads_the_v2i_like_the_ring():
    ring = (ROOT / "cells" / "ring.sch").read_text()
    load = (ROOT / "benches" / "behavioural" / "ring_starve_load.spice").read_text()
    for device, model, line in (("MPF", "pfet_01v8_lvt", "xpf"), ("MPS", "pfet_01v8_lvt", "xps"),
                                ("MNF", "nfet_01v8", "xnf"), ("MNS", "nfet_01v8", "xns")):
        units = sum(mult(ring, f"{device}{stage}") for stage in (1, 2, 3))
        assert re.search(rf"^{line} .*__{model} .*\bmult={units} m={units}$", load, re.MULTILINE), device
