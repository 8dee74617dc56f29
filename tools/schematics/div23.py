import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from sheet import Sheet  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]

# name prefix, heading, then type, width, drain, gate, source and reason of each device, all L 0.15
SECTIONS = (
    ("MI", "INPUT, CLOCKS AND RESET", (
        ("p", 1.2, "clkb", "in", "vdd", "W 1.2/0.6: input load of one small inverter on the ring tap"),
        ("n", 0.6, "clkb", "in", "vss", None),
        ("p", 3, "clk", "clkb", "vdd", "W 3/1.5: seven clock gates, sharp edges for TSPC"),
        ("n", 1.5, "clk", "clkb", "vss", None),
        ("p", 1, "clk1", "clkb", "vdd", "clk1 = clk or reset, gates the xo pull-up only"),
        ("p", 1, "clk1", "rst_n", "vdd", "W 1: drives one 2 um gate"),
        ("n", 1, "clk1", "clkb", "ki1", "W 1: two in series"),
        ("n", 1, "ki1", "rst_n", "vss", None),
        ("p", 0.42, "rst", "rst_n", "vdd", "minimum, static"),
        ("n", 0.42, "rst", "rst_n", "vss", None),
    )),
    ("MO", "OUTPUT FLOP  o' = nor(o, mod_in and p and sb)", (
        ("p", 2, "ou1", "mod_in", "vdd", "W 2: three in series must lift xo within half an input cycle"),
        ("p", 2, "ou1", "p", "vdd", "W 2: alone in the pull-up when mod_in and sb are high"),
        ("p", 2, "ou1", "sb", "vdd", "W 2: ends a swallow"),
        ("p", 2, "ou2", "o", "ou1", "W 2: toggle"),
        ("p", 2, "xo", "clk1", "ou2", "W 2: clock next to xo"),
        ("n", 0.6, "xo", "o", "vss", "W 0.6: a full cycle to discharge xo"),
        ("n", 1, "xo", "mod_in", "od1", "W 1: swallow stack, mod_in arrives last"),
        ("n", 1, "od1", "sb", "od2", "W 1"),
        ("n", 1, "od2", "p", "vss", "W 1"),
        ("n", 0.42, "xo", "rst", "vss", "minimum, holds xo low in reset"),
        ("p", 0.8, "yo", "clk", "vdd", "W 0.8: precharge within half a cycle"),
        ("n", 1.2, "yo", "xo", "od3", "W 1.2: xo above the clock device against charge sharing"),
        ("n", 1.2, "od3", "clk", "vss", "W 1.2: evaluate, sets out's rising edge"),
        ("p", 1.5, "o", "yo", "vdd", "W 1.5: rising edge of o"),
        ("n", 1, "o", "clk", "od4", "W 1"),
        ("n", 1, "od4", "yo", "vss", "W 1"),
        ("n", 0.42, "o", "rst", "vss", "minimum, holds o low in reset"),
    )),
    ("MD", "DELAY FLOP  sb' = o", (
        ("p", 1, "du1", "ob", "vdd", "W 1: xd has the whole low phase"),
        ("p", 1, "xd", "clk", "du1", "W 1"),
        ("n", 0.42, "xd", "ob", "vss", "minimum"),
        ("p", 0.8, "yd", "clk", "vdd", "W 0.8: precharge"),
        ("n", 1.2, "yd", "xd", "dd1", "W 1.2: evaluate"),
        ("n", 1.2, "dd1", "clk", "vss", "W 1.2"),
        ("p", 1.5, "sb", "yd", "vdd", "W 1.5: rising sb starts mod_out"),
        ("n", 1, "sb", "clk", "dd2", "W 1: falling sb ends a swallow, early in the high phase"),
        ("n", 1, "dd2", "yd", "vss", "W 1"),
        ("n", 0.42, "sb", "rst", "vss", "minimum, holds sb low in reset"),
    )),
    ("MG", "MODULUS GATE  mod_out = mod_in and sb (sb high implies o low)", (
        ("p", 0.8, "mb", "mod_in", "vdd", "W 0.8: the pull-up is not critical"),
        ("p", 0.8, "mb", "sb", "vdd", "W 0.8"),
        ("n", 1.2, "mb", "sb", "gd1", "W 1.2: two in series, sb arrives last"),
        ("n", 1.2, "gd1", "mod_in", "vss", "W 1.2"),
    )),
    ("MB", "OUTPUT DRIVERS", (
        ("p", 1.2, "ob", "o", "vdd", "W 1.2/0.6: feeds the delay flop"),
        ("n", 0.6, "ob", "o", "vss", None),
        ("p", 1.5, "out", "yo", "vdd", "out follows yo, two gates ahead of o"),
        ("n", 1, "out", "yo", "vss", "W 1.5/1: next cell input and wire"),
        ("p", 2, "mod_out", "mb", "vdd", "W 2/1: fdiv into 5 fF and a flip-flop clock"),
        ("n", 1, "mod_out", "mb", "vss", None),
    )),
)


def draw(out):
    sheet = Sheet("tools/schematics/div23.py", columns=4, dx=500)
    for kind, net in (("ipin", "in"), ("ipin", "mod_in"), ("ipin", "p"), ("opin", "out"), ("opin", "mod_out"),
                      ("ipin", "rst_n"), ("iopin", "vdd"), ("iopin", "vss")):
        sheet.port(kind, net)

    for prefix, heading, devices in SECTIONS:
        sheet.section(heading)
        for index, (kind, width, drain, gate, source, note) in enumerate(devices, start=1):
            body = "vdd" if kind == "p" else "vss"
            sheet.fet(f"{kind}fet_01v8", f"{prefix}{index}", drain, gate, source, body, width, 0.15, note)

    sheet.section("WIRE LOADS")
    for index, net in enumerate(("clk", "out", "mod_out"), start=1):
        sheet.wire_load(f"CW{index}", net, "2f")
    sheet.write(out)


if __name__ == "__main__":
    draw(ROOT / "cells" / "div23.sch")
