import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from sheet import Sheet  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]

UNIT_W, UNIT_L = 0.5, 4  # nfet mirror unit, one trim LSB
DIODE_UNITS = 190        # 20 uA
OFFSET_UNITS = 64


def draw(out):
    sheet = Sheet("tools/schematics/v2i.py", columns=8)
    sheet.port("ipin", "vctrl")
    for bit in range(7):
        sheet.port("ipin", f"trim{bit}")
    for kind, net in (("ipin", "pd"), ("ipin", "settle"), ("iopin", "iref"), ("opin", "istarve_p"),
                      ("opin", "istarve_n"), ("iopin", "vdd"), ("iopin", "vss")):
        sheet.port(kind, net)

    def nfet(name, drain, gate, source, width, length, note=None, model="nfet_01v8", mult=1):
        sheet.fet_array(model, name, drain, gate, source, "vss", width, length, note, mult=mult)

    def pfet(name, drain, gate, source, width, length, note=None, model="pfet_01v8", mult=1):
        sheet.fet_array(model, name, drain, gate, source, "vdd", width, length, note, mult=mult)

    sheet.section("REFERENCE AND FILTER")
    pfet("MPR", "iref", "iref", "vdd", 1, 4, "iref diode, 20 units of W 1 L 4. lvt: headroom at ss cold",
         model="pfet_01v8_lvt", mult=20)
    pfet("MPC", "cp", "iref", "vdd", 1, 4, "copy", model="pfet_01v8_lvt", mult=20)
    pfet("MPE", "nbr", "pd", "cp", 2, 0.15, "off in pd")
    nfet("MND", "nbr", "nbr", "sd", UNIT_W, UNIT_L, f"{DIODE_UNITS} units carry 20 uA, so one unit is one trim LSB",
         mult=DIODE_UNITS)
    nfet("MSD", "sd", "vdd", "vss", 0.5, 0.15, "always on, same drop as the trim switches", mult=DIODE_UNITS)
    sheet.res("RF", "nbr", "nb", "vss", 1000, width="0p35",
              note="filter R, about 0.93 MOhm. With CF and the unit gates near 20 kHz")
    sheet.cap("CF", "nb", "vss", 30, 30, "filter C, about 1.8 pF")
    nfet("MNB", "nb", "settle", "nbr", 1, 0.15, "settle bypass")
    nfet("MNP1", "nbr", "pd", "vss", 0.5, 0.15, "pd pulldown")
    nfet("MNP2", "nb", "pd", "vss", 0.5, 0.15)

    sheet.section("OFFSET AND TRIM")
    nfet("MNO", "istarve_p", "nb", "so", UNIT_W, UNIT_L, "offset units", mult=OFFSET_UNITS)
    nfet("MSO", "so", "vdd", "vss", 0.5, 0.15, "always on", mult=OFFSET_UNITS)
    for bit in range(7):
        nfet(f"MNT{bit}", "istarve_p", "nb", f"st{bit}", UNIT_W, UNIT_L,
             "trim unit, L 4: matching and flicker" if bit == 0 else None, mult=2 ** bit)
        nfet(f"MST{bit}", f"st{bit}", f"trim{bit}", "vss", 0.5, 0.15,
             "source switch, same drop on every unit" if bit == 0 else None, mult=2 ** bit)

    sheet.section("INPUT AND CLAMP")
    nfet("MNI", "istarve_p", "vctrl", "src", 20, 1, "input, lvt W 480 L 1: weak inversion, gm Rd above 4 at vdd/3, "
         "ss cold", model="nfet_01v8_lvt", mult=24)
    sheet.res("RD", "src", "rb", "vss", 81, width="0p69", note="Rd, about 39 kOhm: sets kv with the offset")
    nfet("MNL", "rb", "nb", "vss", 5, UNIT_L, "clamp, 28 times W 5 L 4 on the filtered bias. Triode inside the window",
         mult=28)

    sheet.section("OUTPUT DIODES")
    pfet("MPO", "istarve_p", "istarve_p", "vdd", 3.5, 0.35, "output diode, one ring starve unit", model="pfet_01v8_lvt")
    pfet("MPM", "istarve_n", "istarve_p", "vdd", 3.5, 0.35, "copy of MPO into the nfet diode", model="pfet_01v8_lvt")
    nfet("MNO2", "istarve_n", "istarve_n", "vss", 1.25, 0.3, "output diode, one ring starve unit")
    pfet("MPP", "istarve_p", "pd_b", "vdd", 1, 0.15, "pd pullup")
    nfet("MNP3", "istarve_n", "pd", "vss", 0.5, 0.15, "pd pulldown")

    sheet.section("POWER DOWN")
    pfet("MPD1", "pd_b", "pd", "vdd", 1, 0.15, "minimum pd inverter, static")
    nfet("MPD2", "pd_b", "pd", "vss", 0.5, 0.15)
    sheet.write(out)


if __name__ == "__main__":
    draw(ROOT / "cells" / "v2i.sch")
