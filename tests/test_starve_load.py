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
    starve_p = sum(mult(ring, f"MPS{stage}") for stage in (1, 2, 3))
    starve_n = sum(mult(ring, f"MNS{stage}") for stage in (1, 2, 3))
    assert re.search(rf"^xp .*__pfet_01v8_lvt .*\bmult={starve_p} m={starve_p}$", load, re.MULTILINE)
    assert re.search(rf"^xn .*__nfet_01v8 .*\bmult={starve_n} m={starve_n}$", load, re.MULTILINE)
