"""Draws cells/charge_pump.sch: python3 tools/schematics/charge_pump.py [--out FILE] [NAME=VALUE ...]."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from sheet import Gates, Sheet, draw_cell  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]

SIZES = dict(
    wps=16, lps=2,       # p source unit, 10 uA
    wns=8, lns=2,        # n source unit, 10 uA
    wpc=4, wnc=4, lc=0.5,  # shared cascodes
    wpb=0.42, wnb=0.42, lb=4,  # cascode bias diodes
    wpw=2, lpw=0.35, wnw=1, lnw=0.15,  # steering pairs, p side lvt
    wbi=16, lbi=2,       # buffer input pair, nfet_01v8_lvt
    wbl=2, lbl=4,        # buffer load mirror, pfet_01v8_lvt
    wbs=8, lbs=1,        # buffer second stage, pfet_01v8_lvt
    ccomp=22.4, lzero=14, cdump=16,  # Miller capacitor, its series resistor, dump capacitor
)


def draw(sizes, out):
    s = argparse.Namespace(**sizes)
    sheet = Sheet("tools/schematics/charge_pump.py", columns=10, dx=320, dy=220)
    for kind, net in (("ipin", "up"), ("ipin", "up_b"), ("ipin", "dn"), ("ipin", "dn_b"), ("ipin", "icp0"),
                      ("ipin", "icp1"), ("ipin", "cp_en"), ("iopin", "iref"), ("opin", "out"),
                      ("iopin", "vdd"), ("iopin", "vss")):
        sheet.port(kind, net)
    g = Gates(sheet)

    # P MIRROR INPUT, 20 UA
    g.pfet("pin_s", "iref", "vdd", s.wps, s.lps, note=f"two source units, W {s.wps} L {s.lps}: area for matching")
    g.pfet("pin_s", "iref", "vdd", s.wps, s.lps)
    g.pfet("iref", "vbpc", "pin_s", s.wpc, s.lc, note="low-voltage cascode, the units' gate taken below it")

    # N MIRROR INPUT, 10 UA
    g.pfet("pn_s", "iref", "vdd", s.wps, s.lps, note="one unit feeds the n mirror")
    g.pfet("vbn", "vbpc", "pn_s", s.wpc / 2, s.lc, note="half width at half the current")
    g.nfet("vbn", "vbnc", "nn_s", s.wnc / 2, s.lc, note="low-voltage cascode, as on the p side")
    g.nfet("nn_s", "vbn", "vss", s.wns, s.lns, note=f"n source unit, W {s.wns} L {s.lns}")

    # CASCODE BIAS
    g.pfet("vbpc", "vbpc", "vdd", s.wpb, s.lb, note=f"p cascode bias, L {s.lb}: leaves 0.3 V across the units")
    g.nfet("vbpc", "vbn", "vss", s.wns / 4, s.lns)
    g.pfet("vbnc", "iref", "vdd", s.wps / 4, s.lps)
    g.nfet("vbnc", "vbnc", "vss", s.wnb, s.lb, note=f"n cascode bias, L {s.lb}")

    # vbpc is sunk through the n mirror, which is fed through a cascode on vbpc, so the loop also
    # rests with no current and vbpc at vdd. This diode is off at the working point (vbpc near 0.2 V)
    # and pulls vbpc down out of the dead state.
    g.nfet("vbpc", "vbpc", "vss", 0.42, s.lb, note="start-up")

    # CODE AND ENABLE
    g.inv("cp_en", "unit_off")
    g.nand(["cp_en", "icp0"], "bit0_off", wn=0.42, wp=0.42)
    g.nand(["cp_en", "icp1"], "bit1_off", wn=0.42, wp=0.42)
    for group, off in (("a", "unit_off"), ("b", "bit0_off"), ("c", "bit1_off")):
        on = f"{group}_on"
        g.inv(off, on)
        g.nfet(f"gp_{group}", on, "iref", 0.42, note=f"group {group} gates: bias when on, rail when off")
        g.pfet(f"gp_{group}", off, "iref", 0.42)
        g.pfet(f"gp_{group}", on, "vdd", 0.42)
        g.nfet(f"gn_{group}", on, "vbn", 0.42)
        g.pfet(f"gn_{group}", off, "vbn", 0.42)
        g.nfet(f"gn_{group}", off, "vss", 0.42)

    # The output cascodes are cut off with the units, so a tri-stated pump whose switches are on
    # (dn held high when ref is lost) leaks through two stacked off devices rather than one.
    g.nfet("vbpc_o", "a_on", "vbpc", 0.42, note="output cascode gates follow cp_en")
    g.pfet("vbpc_o", "unit_off", "vbpc", 0.42)
    g.pfet("vbpc_o", "a_on", "vdd", 0.42)
    g.nfet("vbnc_o", "a_on", "vbnc", 0.42)
    g.pfet("vbnc_o", "unit_off", "vbnc", 0.42)
    g.nfet("vbnc_o", "unit_off", "vss", 0.42)

    # UP HALF
    for index, group in enumerate("abcc"):
        g.pfet("up_s", f"gp_{group}", "vdd", s.wps, s.lps,
               note="10 uA units: cp_en, icp0, icp1 twice" if index == 0 else None)
    g.pfet("up_k", "vbpc_o", "up_s", s.wpc, s.lc, note=f"shared cascode, W {s.wpc}: small drain at the steering node")
    g.pfet("out", "up_b", "up_k", s.wpw, s.lpw, model="pfet_01v8_lvt",
           note=f"steering pair, lvt W {s.wpw} L {s.lpw}: the current only changes path, so up_k hardly moves")
    g.pfet("dump", "up", "up_k", s.wpw, s.lpw, model="pfet_01v8_lvt")

    # DOWN HALF
    g.nfet("out", "dn", "dn_k", s.wnw, s.lnw, note=f"steering pair, W {s.wnw}: small, little charge at dn_k")
    g.nfet("dump", "dn_b", "dn_k", s.wnw, s.lnw)
    g.nfet("dn_k", "vbnc_o", "dn_s", s.wnc, s.lc, note=f"shared cascode, W {s.wnc}: room for 40 uA")
    for index, group in enumerate("abcc"):
        g.nfet("dn_s", f"gn_{group}", "vss", s.wns, s.lns, note="10 uA units" if index == 0 else None)

    # DUMP BUFFER
    # The up and dn units differ by a few percent, and the difference flows into dump between pulses.
    # Two stages keep it from moving dump away from out, since every millivolt between them moves the
    # lock point by a picosecond or two.
    g.nfet("buf_t", "vbn", "vss", s.wns / 4, s.lns, note="first stage tail, 2.5 uA")
    g.nfet("buf_d", "dump", "buf_t", s.wbi, s.lbi, model="nfet_01v8_lvt",
           note=f"lvt pair, W {s.wbi} L {s.lbi}: follows vctrl down to vdd/3 at ss, 2 mV offset (sigma)")
    g.nfet("buf_o", "out", "buf_t", s.wbi, s.lbi, model="nfet_01v8_lvt")
    g.pfet("buf_d", "buf_d", "vdd", s.wbl, s.lbl, model="pfet_01v8_lvt",
           note=f"lvt load, W {s.wbl} L {s.lbl}: high overdrive, so its mismatch counts little")
    g.pfet("buf_o", "buf_d", "vdd", s.wbl, s.lbl, model="pfet_01v8_lvt")
    g.pfet("dump", "buf_o", "vdd", s.wbs, s.lbs, model="pfet_01v8_lvt", note="second stage, 10 uA")
    g.nfet("dump", "vbn", "vss", s.wns, s.lns, note="second stage sink, 10 uA")
    sheet.cap("C1", "buf_o", "buf_z", s.ccomp, s.ccomp,
              note="Miller capacitor 1 pF: 4 MHz unity gain, 70 deg margin at every corner")
    sheet.res("R1", "buf_z", "dump", "vss", s.lzero, width="0p35", note="15 k moves the right-half-plane zero out")
    sheet.cap("C4", "dump", "vss", s.cdump, s.cdump, note="dump reservoir, 0.5 pF")

    # WIRE LOADS
    sheet.wire_load("C2", "out", "5f")
    sheet.wire_load("C3", "dump", "2f")
    sheet.write(out)


def main(argv=None):
    draw_cell(draw, SIZES, ROOT / "cells" / "charge_pump.sch", argv)


if __name__ == "__main__":
    main()
