import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from sheet import Sheet  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]

P_UNIT_W, P_UNIT_L = 2, 1    # pfet mirror unit, 0.25 uA
N_UNIT_W, N_UNIT_L = 1, 2    # nfet mirror unit, 0.25 uA


def draw(out):
    sheet = Sheet("tools/schematics/window_comparator.py", columns=8)
    for kind, net in (("ipin", "vctrl"), ("ipin", "th_lo"), ("ipin", "th_hi"), ("iopin", "ibias"), ("ipin", "pd"),
                      ("opin", "out_lo"), ("opin", "out_hi"), ("iopin", "vdd"), ("iopin", "vss")):
        sheet.port(kind, net)

    def nfet(name, drain, gate, source, width, length, note=None, model="nfet_01v8", fingers=1):
        sheet.fet_array(model, name, drain, gate, source, "vss", width, length, note, fingers=fingers)

    def pfet(name, drain, gate, source, width, length, note=None, model="pfet_01v8", fingers=1):
        sheet.fet_array(model, name, drain, gate, source, "vdd", width, length, note, fingers=fingers)

    def p_mirror(name, drain, gate, units, note=None):
        pfet(name, drain, gate, "vdd", P_UNIT_W * units, P_UNIT_L, note, fingers=units)

    def n_mirror(name, drain, gate, units, note=None):
        nfet(name, drain, gate, "vss", N_UNIT_W * units, N_UNIT_L, note, fingers=units)

    def inv(name, source, sink):
        pfet(f"M{name}P", sink, source, "vdd", 0.84, 0.15)
        nfet(f"M{name}N", sink, source, "vss", 0.42, 0.15)

    def nor(name, first, second, sink):
        pfet(f"M{name}PA", f"{name}_x", first, "vdd", 1.68, 0.15)
        pfet(f"M{name}PB", sink, second, f"{name}_x", 1.68, 0.15)
        nfet(f"M{name}NA", sink, first, "vss", 0.42, 0.15)
        nfet(f"M{name}NB", sink, second, "vss", 0.42, 0.15)

    sheet.section("BIAS")
    p_mirror("MPD", "ibias", "ibias", 20, "MPD 20 units of W 2 L 1: diode for the 5 uA sink of the bias cell, "
             "low overdrive so the lower pair keeps its tails saturated")
    inv("PDI", "pd", "pd_b")
    nfet("MBN", "pbs", "pd_b", "ibias", 0.42, 0.15)
    pfet("MBP", "pbs", "pd", "ibias", 0.42, 0.15)
    pfet("MBU", "pbs", "pd_b", "vdd", 0.42, 0.15, "MBN, MBP pass the mirror gate, MBU parks it at vdd in power-down")
    p_mirror("MPN", "nb", "pbs", 2, "MPN, MND 2 units: 0.5 uA feed for the nfet bias")
    n_mirror("MND", "nb", "nb", 2, "unit currents 0.25 uA: tails 10 units, hysteresis 2 units, second stage 10 units")
    nfet("MNP", "nb", "pd", "vss", 0.42, 0.15)

    sheet.section("UPPER THRESHOLD (out_hi), NFET LVT PAIR FOR 0.55 TO 0.67 VDD")
    nfet("MH1", "ho1", "th_hi", "hs_t", 4, 1, "lvt W 4 L 1: tails keep 0.28 V at 0.55 vdd, ss -40 C, and small "
         "gates on vctrl", model="nfet_01v8_lvt")
    nfet("MH2", "hd", "vctrl", "hs_v", 4, 1, "vctrl on the diode side: its drain barely moves, so little kickback",
         model="nfet_01v8_lvt")
    sheet.res("RH", "hs_v", "hs_t", "vss", 10.6, width="0p35",
              note="RH 11.5 kOhm with 0.5 uA steered: hysteresis set by a resistor ratio with the bias")
    n_mirror("MHT1", "hs_t", "nb", 10)
    n_mirror("MHT2", "hs_v", "nb", 10)
    n_mirror("MHI", "hx", "nb", 2, "MHI, MLI 2 units: 0.5 uA of hysteresis current")
    nfet("MHS1", "hs_t", "hyb2", "hx", 0.42, 0.15)
    nfet("MHS2", "hs_v", "hyb", "hx", 0.42, 0.15,
         "minimum switches: the hysteresis current goes to the side that holds the present state")
    pfet("MHL2", "ho1", "hd", "vdd", 8.25, 0.5, fingers=11)
    pfet("MHL1", "hd", "hd", "vdd", 8.25, 0.5, "loads L 0.5, 11 fingers of 0.75: the W 5.5 bins fail the BSIM4 "
         "parameter check", fingers=11)
    pfet("MH7", "hy", "ho1", "vdd", 7.5, 0.5, "MH7 10/11 of the load: carries the 2.5 uA sink at the trip point, "
         "L 0.5 keeps ho1 light", fingers=10)
    n_mirror("MH8", "hy", "nb", 10)
    pfet("MHU", "ho1", "pd_b", "vdd", 0.42, 0.15)
    nfet("MHD", "hy", "pd", "vss", 0.42, 0.15, "power-down clamps and logic at minimum size")
    inv("HI1", "hy", "hyb")
    inv("HI2", "hyb", "hyb2")
    nor("HN", "hyb2", "pd", "out_hi")

    sheet.section("LOWER THRESHOLD (out_lo), PFET LVT PAIR FOR 0.33 TO 0.45 VDD")
    p_mirror("MLT1", "ls_t", "pbs", 10)
    p_mirror("MLT2", "ls_v", "pbs", 10)
    p_mirror("MLI", "lx", "pbs", 2)
    pfet("MLS1", "ls_t", "ly2", "lx", 0.42, 0.15)
    pfet("MLS2", "ls_v", "lyb", "lx", 0.42, 0.15)
    sheet.res("RL", "ls_v", "ls_t", "vss", 10.6, width="0p35")
    pfet("ML1", "lo1", "th_lo", "ls_t", 16, 1, "lvt W 16 L 1: tails keep 0.19 V at 0.45 vdd, ss -40 C, wider adds "
         "kickback", model="pfet_01v8_lvt", fingers=2)
    pfet("ML2", "ld", "vctrl", "ls_v", 16, 1, model="pfet_01v8_lvt", fingers=2)
    nfet("MLL2", "lo1", "ld", "vss", 8.25, 0.5, fingers=11)
    nfet("MLL1", "ld", "ld", "vss", 8.25, 0.5, "mirror of the upper comparator: nfet loads, nfet second stage, "
         "pfet 2.5 uA load", fingers=11)
    nfet("ML7", "ly", "lo1", "vss", 7.5, 0.5, fingers=10)
    p_mirror("ML8", "ly", "pbs", 10)
    nfet("MLD", "lo1", "pd", "vss", 0.42, 0.15)
    nfet("MLP", "ly", "pd", "vss", 0.42, 0.15)
    inv("LI1", "ly", "lyb")
    inv("LI2", "lyb", "ly2")
    nor("LN", "lyb", "pd", "out_lo")
    sheet.write(out)


if __name__ == "__main__":
    draw(ROOT / "cells" / "window_comparator.sch")
