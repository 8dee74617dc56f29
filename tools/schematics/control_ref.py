import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from sheet import Sheet  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]

TAPS = {0: "vss", 20: "v_range_lo", 27: "v_track_lo", 30: "vmid", 33: "v_track_hi", 40: "v_range_hi", 60: "vdd"}


def draw(out):
    sheet = Sheet("tools/schematics/control_ref.py", columns=10)
    for kind, net in (("ipin", "preset_mid"), ("iopin", "vctrl"), ("iopin", "vc1"), ("opin", "v_range_lo"),
                      ("opin", "v_track_lo"), ("opin", "v_track_hi"), ("opin", "v_range_hi"),
                      ("iopin", "vdd"), ("iopin", "vss")):
        sheet.port(kind, net)

    def inv(name, source, sink, width_n, width_p, note=None, p_model="pfet_01v8"):
        sheet.fet(p_model, f"M{name}P", sink, source, "vdd", "vdd", width_p, 0.15, note)
        sheet.fet("nfet_01v8", f"M{name}N", sink, source, "vss", "vss", width_n, 0.15)

    sheet.section("THRESHOLD LADDER")
    for index in range(60):
        sheet.res(f"RL{index + 1}", TAPS.get(index + 1, f"lad{index + 1}"), TAPS.get(index, f"lad{index}"), "vss",
                  11.5, width="0p69", note="60 equal units of about 6 kOhm: taps at 20, 27, 30, 33 and 40 units, "
                  "5 uA at 1.8 V" if index == 0 else None)

    sheet.section("PRESET ENABLE")
    inv("D1", "preset_mid", "pre_b", 0.42, 0.84, "D1 minimum: one gate load on preset_mid, D2 W 2/4")
    inv("D2", "pre_b", "pre_buf", 2, 4, p_model="pfet_01v8_hvt")
    inv("D3", "pre_buf", "en_b", 10, 20, "D3, D4 W 10/20: switch gates of 1 to 3 pF, edges of a few ns")
    inv("D4", "en_b", "en", 10, 20, "D2, D4 pfets hvt: they are off while preset is released, and pfet_01v8 "
        "leaks 3 uA here at ff 125 C", p_model="pfet_01v8_hvt")

    sheet.section("MID-RAIL DIVIDER")
    for index in range(3):
        sheet.fet_array("pfet_01v8_hvt", f"MSP{index + 1}", "rail_hi", "en_b", "vdd", "vdd", 714, 0.18,
                        "MSP1 to MSP3 hvt W 3 x 714 L 0.18: drop equal to MSN's near 40 C, and off leakage about "
                        "7 nA at ff 125 C, which the keeper passes into the ladder" if index == 0 else None, fingers=35)
    sheet.fet_array("nfet_01v8", "MSN", "rail_lo", "en", "vss", "vss", 400, 0.15, "W 400: under 3 Ohm at full drive",
                    fingers=20)
    for index in range(5):
        sheet.res(f"RT{index + 1}", "rail_hi", "mid", "vss", 26.8, width="2p85",
                  note="RT, RB: five 3.2 kOhm units each, 0.32 kOhm source into 38 pF, 1.4 mA only in preset"
                  if index == 0 else None)
        sheet.res(f"RB{index + 1}", "mid", "rail_lo", "vss", 26.8, width="2p85")

    sheet.section("FILTER SWITCHES")
    sheet.fet_array("nfet_01v8_lvt", "MC1N", "vc1", "en", "mid", "vss", 12, 0.15, "lvt: conducts at mid-rail at "
                    "ss -40 C, and is off with |Vgs| of 0.6 V or more when open", fingers=2)
    sheet.fet_array("pfet_01v8_lvt", "MC1P", "vc1", "en_b", "mid", "vdd", 60, 0.35, "MC1 W 12/60: about 100 Ohm "
                    "into 38 pF, nfet drain kept small because its junction leaks 3 pA/um at 125 C", fingers=6)
    sheet.fet_array("pfet_01v8_lvt", "MC1D", "vc1", "en", "vc1", "vdd", 30, 0.35, "MC1D dummy, half of MC1P: "
                    "takes back its channel charge at release", fingers=3)
    sheet.fet("nfet_01v8_lvt", "MCTN", "vctrl", "en", "mid", "vss", 1, 0.15,
              "MCT small: 1.9 pF only, small release step")
    sheet.fet("pfet_01v8_lvt", "MCTP", "vctrl", "en_b", "mid", "vdd", 1, 0.35)
    sheet.fet("nfet_01v8", "MK", "mid", "en_b", "vmid", "vss", 0.42, 0.15, "MK holds mid at the ladder's vdd/2 "
              "when open, so the filter switches see under 0.3 V")
    sheet.write(out)


if __name__ == "__main__":
    draw(ROOT / "cells" / "control_ref.sch")
