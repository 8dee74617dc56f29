import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from sheet import Sheet  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]

UNIT_L = 59.4            # res_high_po_0p35, 60 kOhm
OUTPUTS = (("iref_cp", 4), ("iref_v2i", 4), ("iref_track", 1), ("iref_range", 1))


def draw(out):
    sheet = Sheet("tools/schematics/bias.py", columns=6)
    for kind, net in (("ipin", "pd"), ("opin", "iref_cp"), ("opin", "iref_v2i"), ("opin", "iref_track"),
                      ("opin", "iref_range"), ("iopin", "vdd"), ("iopin", "vss")):
        sheet.port(kind, net)

    def nfet(name, drain, gate, source, width, length, note, model="nfet_01v8", mult=1):
        sheet.fet_array(model, name, drain, gate, source, "vss", width, length, note, mult=mult)

    def pfet(name, drain, gate, source, width, length, note, model="pfet_01v8", mult=1):
        sheet.fet_array(model, name, drain, gate, source, "vdd", width, length, note, mult=mult)

    def chain(prefix, nodes, note):
        for index in range(len(nodes) - 1):
            sheet.res(f"{prefix}{index + 1}", nodes[index], nodes[index + 1], "vss", UNIT_L, width="0p35",
                      note=note if index == 0 else None)

    sheet.section("BETA MULTIPLIER")
    nfet("MB1", "nb", "nb", "vss", 2, 4, "L 4: beta diode, 1.7 uA")
    nfet("MB2", "pb", "nb", "ns", 2, 4, "mult 4: K = 4", mult=4)
    sheet.res("RS", "ns", "vss", "vss", 45, width="0p35", note="L 45: beta current 1.7 uA")
    pfet("MB3", "pb", "pb", "vdd", 2, 4, "lvt: headroom at 1.71 V, cold", model="pfet_01v8_lvt")
    pfet("MB4", "nb", "pb", "vdd", 2, 4, "matches MB3", model="pfet_01v8_lvt")

    sheet.section("START-UP AND POWER-DOWN")
    pfet("MS1", "su", "pd", "vdd", 0.5, 1, "start-up off in power-down")
    pfet("MS4", "st", "nb", "su", 0.5, 4, "L 4: under 0.2 uA once nb is up")
    nfet("MS2", "st", "nb", "vss", 2, 1, "W 2: outpulls MS4 to release the kick")
    nfet("MS3", "pb", "st", "nb", 1, 1, "kick from pb into nb")
    nfet("MP1", "nb", "pd", "vss", 0.5, 0.5, "power-down clamps")
    nfet("MP2", "st", "pd", "vss", 0.5, 0.5, "clamp")
    pfet("MP3", "pb", "pdb", "vdd", 1, 0.5, "clamp", model="pfet_01v8_lvt")
    nfet("MP4", "vg", "pd", "vss", 0.5, 0.5, "clamp, outputs off")
    nfet("MP5", "vcas", "pd", "vss", 0.5, 0.5, "clamp")
    pfet("MI1", "pdb", "pd", "vdd", 1, 0.15, "pd inverter")
    nfet("MI2", "pdb", "pd", "vss", 0.5, 0.15, "minimum")

    sheet.section("SERVO AMPLIFIER")
    nfet("MT", "tail", "nb", "vss", 2, 4, "tail 1.7 uA from the beta multiplier")
    nfet("MA1", "da", "x", "tail", 6, 2, "W 6 L 2: flicker, keeps the x pole high")
    nfet("MA2", "vg", "ref", "tail", 6, 2, "matches MA1")
    pfet("MA3", "da", "da", "va", 2, 4, "lvt L 4 load", model="pfet_01v8_lvt")
    pfet("MA4", "vg", "da", "va", 2, 4, "matches MA3", model="pfet_01v8_lvt")
    pfet("MA5", "va", "pd", "vdd", 4, 0.5, "W 4: 3 mV drop, opens the path from the load through the pair "
         "into the vg clamp", model="pfet_01v8_lvt")

    sheet.section("REFERENCE RESISTOR, DIVIDER AND REFERENCE UNITS")
    chain("RB", ["vdd", "x"], "L 59.4: 60 k unit, vdd/3 across it gives 10 uA")
    taps = {0: "vdd", 4: "ref", 12: "vss"}
    chain("RD", [taps.get(index, f"dv{index}") for index in range(13)], "12 units: ref at 2 vdd/3, 2.5 uA")
    nfet("MF", "sf", "vg", "vss", 3, 6, "2 units at 10 uA: halves their noise in the outputs", mult=2)
    nfet("MFC", "x", "vcas", "sf", 4, 1, "same cascode as the outputs", mult=2)

    sheet.section("CASCODE BIAS")
    chain("RC", ["vdd", "rc1", "rc2", "rc3", "rc4", "rc5", "vcas"], "6 units: about 2 uA, follows Rb")
    nfet("MC2", "vcas", "vcas", "vss", 0.5, 8, "W 0.5 L 8: vcas 1.1 V, units 0.1 V above vdsat")

    sheet.section("OUTPUTS")
    for port, mult in OUTPUTS:
        tag = port.split("_")[1]
        nfet(f"MO_{tag}", f"s_{tag}", "vg", "vss", 3, 6, f"W 3 L 6: 0.3 V overdrive, flicker, mult {mult}", mult=mult)
        nfet(f"MK_{tag}", port, "vcas", f"s_{tag}", 4, 1, "W 4 L 1: vdsat 0.1 V, port down to 0.5 V", mult=mult)

    sheet.section("WIRE LOADS")
    sheet.wire_load("CW1", "vg", "5f")
    sheet.wire_load("CW2", "vcas", "5f")
    sheet.wire_load("CW3", "x", "2f")
    sheet.write(out)


if __name__ == "__main__":
    draw(ROOT / "cells" / "bias.sch")
