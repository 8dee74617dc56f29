import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from sheet import Sheet  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]

STARVE_COPIES = 18       # of the v2i output diodes
BANK_UNIT = 2.6          # MIM side, um


def draw(out):
    sheet = Sheet("tools/schematics/ring.py", columns=8)
    for net in ("band0", "band1", "band2", "band3", "istarve_p", "istarve_n", "pd"):
        sheet.port("ipin", net)
    for net in ("p1", "p2", "p3"):
        sheet.port("opin", net)
    sheet.port("iopin", "vdd")
    sheet.port("iopin", "vss")

    for stage in (1, 2, 3):
        node_in = f"n{3 if stage == 1 else stage - 1}"
        node = f"n{stage}"
        sheet.section(f"STAGE {stage}")
        sheet.fet_array("pfet_01v8_lvt", f"MPS{stage}", f"sp{stage}", "istarve_p", "vdd", "vdd", 3.5, 0.35,
                        f"starve, {STARVE_COPIES} copies of the v2i pfet diode. lvt: headroom at ss cold",
                        mult=STARVE_COPIES)
        sheet.fet("pfet_01v8_lvt", f"MPI{stage}", node, node_in, f"sp{stage}", "vdd", 16, 0.35,
                  "switch. lvt W 16: on early in the input edge, so the stage stays starved")
        sheet.fet("nfet_01v8_lvt", f"MNI{stage}", node, node_in, f"sn{stage}", "vss", 8, 0.15,
                  "switch. lvt W 8: speed")
        sheet.fet_array("nfet_01v8", f"MNS{stage}", f"sn{stage}", "istarve_n", "vss", "vss", 1.25, 0.3,
                        f"starve, {STARVE_COPIES} copies of the v2i nfet diode. L 0.3: flicker", mult=STARVE_COPIES)

        # BAND BANK
        for bit in range(4):
            units = 2 ** bit
            sheet.cap_array(f"CB{stage}{bit}", node, f"b{stage}{bit}", BANK_UNIT, BANK_UNIT, mult=units,
                            note="bank unit, about 15 fF. Sets band 0 to band 15 near 4.5 in frequency"
                            if bit == 0 else f"{units} units")
            sheet.fet_array("nfet_01v8", f"MB{stage}{bit}", f"b{stage}{bit}", f"band{bit}", "vss", "vss", 1, 0.15,
                            "W 1 a unit: Ron times Cu about 10 ps" if bit == 0 else None, mult=units)

        sheet.fet("pfet_01v8", f"MTP{stage}", f"p{stage}", node, "vdd", "vdd", 1.5, 0.15,
                  "tap inverter, equal on every stage")
        sheet.fet("nfet_01v8", f"MTN{stage}", f"p{stage}", node, "vss", "vss", 0.75, 0.15)

        # Stage 2 parks high in power-down and the others low; the unused park device stays as a dummy load.
        parked_low = stage != 2
        sheet.fet("nfet_01v8", f"MKN{stage}", node, "pd" if parked_low else "vss", "vss", "vss", 1, 0.15,
                  "park low in pd" if parked_low else "dummy for equal load")
        sheet.fet("pfet_01v8", f"MKP{stage}", node, "vdd" if parked_low else "pd_b", "vdd", "vdd", 1, 0.15,
                  "dummy for equal load" if parked_low else "park high in pd")
        sheet.wire_load(f"CW{stage}", node, "4f")

    sheet.section("POWER DOWN")
    sheet.fet("pfet_01v8", "MPD1", "pd_b", "pd", "vdd", "vdd", 1, 0.15, "minimum pd inverter, static")
    sheet.fet("nfet_01v8", "MPD2", "pd_b", "pd", "vss", "vss", 0.5, 0.15)
    sheet.write(out)


if __name__ == "__main__":
    draw(ROOT / "cells" / "ring.sch")
