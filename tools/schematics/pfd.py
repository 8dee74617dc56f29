"""Draws cells/pfd.sch: python3 tools/schematics/pfd.py [--out FILE] [NAME=VALUE ...]."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from sheet import Gates, Sheet, draw_cell  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]

SIZES = dict(
    flop=2.0,            # width scale of the up and dn flops
    reset_l=0.18,        # clear gate length, sets the reset pulse
    aoi=3.36,            # clear gate width
    tg_n=0.84, tg_p=1.68,  # pass gate that stands in for an inverter
    pre_n=0.84, pre_p=1.68,  # first output inverter
    up_n=2.52, up_p=1.26,  # last inverter into the p steering pair
    dn_n=0.84, dn_p=5.04,  # last inverter into the n steering pair
    ok_stages=4, ok_l=0.55,  # phase window delay
)


def draw(sizes, out):
    s = argparse.Namespace(**sizes)
    sheet = Sheet("tools/schematics/pfd.py", columns=12, dx=300, dy=220)
    for kind, net in (("ipin", "ref"), ("ipin", "fdiv"), ("ipin", "en"), ("opin", "up"), ("opin", "up_b"),
                      ("opin", "dn"), ("opin", "dn_b"), ("opin", "phase_ok"), ("iopin", "vdd"), ("iopin", "vss")):
        sheet.port(kind, net)
    g = Gates(sheet)
    k = s.flop

    def flop(clock, prefix, note):
        """7474 form with D high and an active-low clear."""
        set_, set_n, reset_n, reset, q, q_b = (f"{prefix}_{name}" for name in ("s", "sn", "rn", "r", "q", "qb"))
        g.nand([reset, set_n], set_, wn=0.84 * k, wp=0.84 * k, note=note)
        g.nand([set_, "clr_n", clock], set_n, wn=1.26 * k, wp=1.68 * k)
        g.nand([set_n, clock, reset], reset_n, wn=1.26 * k, wp=0.84 * k)
        g.nand([reset_n, "clr_n"], reset, wn=0.84 * k, wp=0.84 * k)
        g.nand([set_n, q_b], q, wn=1.68 * k, wp=1.26 * k)
        g.nand([q, reset_n, "clr_n"], q_b, wn=1.26 * k, wp=1.68 * k)
        return q

    def outputs(q, true, bar, wn, wp, note):
        g.inv(q, f"{true}_x", wn=s.pre_n, wp=s.pre_p, note=note)
        g.inv(f"{true}_x", true, wn=wn, wp=wp)
        g.tgate(q, f"{bar}_x", wn=s.tg_n, wp=s.tg_p, note="pass gate in place of an inverter keeps the pair aligned")
        g.inv(f"{bar}_x", bar, wn=wn, wp=wp)

    # TRI-STATE DETECTOR
    up_q = flop("ref", "u", f"up flop, 7474 form with D high, {k:g} times minimum for matching")
    dn_q = flop("fdiv", "d", "dn flop, same sizes as up")
    outputs(up_q, "up", "up_b", s.up_n, s.up_p, "up drivers: strong pull-down, so both p switches are on as they cross")
    outputs(dn_q, "dn", "dn_b", s.dn_n, s.dn_p, "dn drivers: strong pull-up, so both n switches are on as they cross")

    # RESET PATH
    g.inv("en", "en_b")
    g.nfet("clr_n", up_q, "clr_n_n1", s.aoi, s.reset_l,
           note=f"AOI21: clear when both high or en low, L {s.reset_l} sets the 250 ps reset")
    g.nfet("clr_n_n1", dn_q, "vss", s.aoi, s.reset_l)
    g.nfet("clr_n", "en_b", "vss", 0.84)
    g.pfet("clr_n", up_q, "clr_n_p1", s.aoi, s.reset_l)
    g.pfet("clr_n", dn_q, "clr_n_p1", s.aoi, s.reset_l)
    g.pfet("clr_n_p1", "en_b", "vdd", 2 * s.aoi)

    # PHASE WINDOW
    g.nor(["up", "dn"], "any_b", note="either pump switch on")
    g.inv("any_b", "any", wn=0.84, wp=1.68)
    g.nor(["sample", "en_b"], "hold_n", note="one-shot clears itself at the sample")
    g.nand(["p_r", "p_sn"], "p_s", note="one-shot flop, set by the first of the two edges")
    g.nand(["p_s", "hold_n", "any"], "p_sn", wn=1.26)
    g.nand(["p_sn", "any", "p_r"], "p_rn", wn=1.26)
    g.nand(["p_rn", "hold_n"], "p_r")
    g.nand(["p_sn", "p_qb"], "pending")
    g.nand(["pending", "p_rn", "hold_n"], "p_qb", wn=1.26)
    previous = "pending"
    for stage in range(int(s.ok_stages)):
        stage_out = "sample" if stage == s.ok_stages - 1 else f"delay{stage + 1}"
        g.inv(previous, stage_out, wn=0.42, wp=0.84, length=s.ok_l,
              note=f"1 ns sample delay, L {s.ok_l}: few stages at low power" if stage == 0 else None)
        previous = stage_out
    g.nand(["en", "k_r", "k_sn"], "k_s", note="sample flop, 7474 form, preset while en is low")
    g.nand(["k_s", "sample"], "k_sn")
    g.nand(["k_sn", "sample", "k_r"], "k_rn", wn=1.26)
    g.nand(["k_rn", "any"], "k_r")
    g.nand(["en", "k_sn", "k_qb"], "k_q", wn=1.26)
    g.nand(["k_q", "k_rn"], "k_qb")
    g.inv("k_q", "phase_ok", wn=0.42, wp=0.84)

    # WIRE LOADS
    for index, node in enumerate(("up", "up_b", "dn", "dn_b")):
        sheet.wire_load(f"C{index + 1}", node, "5f")
    sheet.write(out)


def main(argv=None):
    draw_cell(draw, SIZES, ROOT / "cells" / "pfd.sch", argv)


if __name__ == "__main__":
    main()
