import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from sheet import Sheet  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]

# input, output, p width, n width, fingers, p reason, n reason
CHAIN = (
    ("a", "b", 4.5, 1.5, 1, "W 4.5: ratio 3 offsets the slow fall of a through two series nfets",
     "W 1.5: taper 3 from the gate"),
    ("b", "c", 8, 5.5, 2, "taper about 2.5", "W 5.5: fast fall of c, duty near 50 % at every corner"),
    ("c", "out", 26, 10, 5, "W 26: 40 ps edges into 100 fF", "W 10: 40 ps fall into 100 fF"),
)


def draw(out):
    sheet = Sheet("tools/schematics/out_buffer.py", columns=4)
    for kind, net in (("ipin", "in"), ("opin", "out"), ("ipin", "pd"), ("iopin", "vdd"), ("iopin", "vss")):
        sheet.port(kind, net)

    sheet.section("POWER-DOWN GATE")
    sheet.fet("pfet_01v8", "MI1", "pdb", "pd", "vdd", "vdd", 1, 0.15, "pd inverter")
    sheet.fet("nfet_01v8", "MI2", "pdb", "pd", "vss", "vss", 0.5, 0.15, "minimum")
    sheet.fet("pfet_01v8", "MG1", "a", "in", "vdd", "vdd", 1, 0.15, "W 1: input load of one minimum inverter")
    sheet.fet("pfet_01v8", "MG2", "a", "pdb", "vdd", "vdd", 1, 0.15, "pd = 1 holds a high, so out low")
    sheet.fet("nfet_01v8", "MG3", "a", "in", "g", "vss", 0.5, 0.15, "W 0.5: input next to the output node")
    sheet.fet("nfet_01v8", "MG4", "g", "pdb", "vss", "vss", 0.5, 0.15, "matches MG3")

    sheet.section("TAPERED CHAIN")
    for stage, (source, sink, width_p, width_n, fingers, note_p, note_n) in enumerate(CHAIN, start=2):
        sheet.fet_array("pfet_01v8", f"MP{stage}", sink, source, "vdd", "vdd", width_p, 0.15, note_p, fingers=fingers)
        sheet.fet_array("nfet_01v8", f"MN{stage}", sink, source, "vss", "vss", width_n, 0.15, note_n, fingers=fingers)

    sheet.section("WIRE LOADS")
    for index, (net, value) in enumerate((("a", "1f"), ("b", "2f"), ("c", "5f")), start=1):
        sheet.wire_load(f"CW{index}", net, value)
    sheet.write(out)


if __name__ == "__main__":
    draw(ROOT / "cells" / "out_buffer.sch")
