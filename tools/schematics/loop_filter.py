"""Draws cells/loop_filter.sch: python3 tools/schematics/loop_filter.py [--out FILE]."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from sheet import Sheet  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]

SEGMENT_L = 17.25        # four res_high_po_1p41 segments make 17 kOhm
C1_UNITS, C1_SIDE = 47, 19.95   # 808 fF each, 38 pF
C2_UNITS, C2_SIDE = 2, 21.65    # 950 fF each, 1.9 pF


def draw(out):
    sheet = Sheet("tools/schematics/loop_filter.py", columns=10, dx=160, dy=200)
    for kind, net in (("iopin", "vctrl"), ("iopin", "vc1"), ("iopin", "vss")):
        sheet.port(kind, net)

    nodes = ["vctrl", "r1", "r2", "r3", "vc1"]
    for index in range(4):
        sheet.res(f"R{index + 1}", nodes[index], nodes[index + 1], "vss", SEGMENT_L,
                  note="17 k in four 1.41 um wide segments: noise and matching" if index == 0 else None)
    for index in range(C1_UNITS):
        sheet.cap(f"C{index + 1}", "vc1", "vss", C1_SIDE, C1_SIDE,
                  note="C1 38 pF: 47 units of 808 fF" if index == 0 else None)
    for index in range(C2_UNITS):
        sheet.cap(f"C{C1_UNITS + index + 1}", "vctrl", "vss", C2_SIDE, C2_SIDE,
                  note="C2 1.9 pF: 2 units of 950 fF" if index == 0 else None)
    sheet.write(out)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default=str(ROOT / "cells" / "loop_filter.sch"))
    draw(parser.parse_args(argv).out)


if __name__ == "__main__":
    main()
