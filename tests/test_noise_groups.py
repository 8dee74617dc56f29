import re
from pathlib import Path
from types import SimpleNamespace

import pytest

from benches.noise import RING_PORTS, V2I_GROUPS, NoiseBenchError, group_of, probe_netlist

ROOT = Path(__file__).resolve().parent.parent


@pytest.mark.parametrize("name, group", [
    ("m.xv2i.xmpfd.msky130_fd_pr__pfet_01v8_lvt", "v2i_fast"),
    ("m.xv2i.xmpfc.msky130_fd_pr__pfet_01v8_lvt", "v2i_fast"),
    ("m.xv2i.xmnfd.msky130_fd_pr__nfet_01v8", "v2i_fast"),
    ("m.xv2i.xmnfm.msky130_fd_pr__nfet_01v8", "v2i_fast"),
    ("m.xv2i.xmnfs.msky130_fd_pr__nfet_01v8", "v2i_fast"),
    ("m.xv2i.xmni.msky130_fd_pr__nfet_01v8", "v2i_input"),
    ("m.xv2i.xmnx.msky130_fd_pr__nfet_01v8", "v2i_input"),
    ("m.xv2i.xmnxs1.msky130_fd_pr__nfet_01v8", "v2i_input"),
    ("r.xv2i.xrx9.x0.rbody", "v2i_input"),
    ("m.xv2i.xmnxl.msky130_fd_pr__nfet_01v8", "v2i_input"),
    ("r.xv2i.xrd.x0.rbody", "v2i_input"),
    ("r.xv2i.xrd4.x0.rhead", "v2i_input"),
    ("m.xv2i.xmnl.msky130_fd_pr__nfet_01v8", "v2i_input"),
    ("m.xv2i.xmpsd.msky130_fd_pr__pfet_01v8_lvt", "v2i_static"),
    ("r.xv2i.xrsp.x0.rbody", "v2i_static"),
    ("m.xv2i.xmnfd2.msky130_fd_pr__nfet_01v8", "v2i_static"),
    ("m.xv2i.xmnt0.msky130_fd_pr__nfet_01v8", "v2i_static"),
    ("m.xbias.xmn1.msky130_fd_pr__nfet_01v8", "bias"),
    ("m.xring.xmpf1.msky130_fd_pr__pfet_01v8_lvt", None),
])
def test_device_groups(name, group):
    assert group_of(name, V2I_GROUPS) == group


def test_every_v2i_group_holds_a_device_of_the_cell():
    names = re.findall(r"\{name=([MRC][A-Za-z0-9_]*)\s", (ROOT / "cells" / "v2i.sch").read_text())
    groups = {}
    for name in names:
        groups.setdefault(group_of(f"m.xv2i.x{name.lower()}.device", V2I_GROUPS), []).append(name.lower())
    assert sorted(groups["v2i_fast"]) == ["mnfd", "mnfm", "mnfs", "mpfc", "mpfd"]
    assert "mni" in groups["v2i_input"] and "mnl" in groups["v2i_input"]
    assert {"mnx", "mnxs1", "mnxl", "rx1", "rx9"} <= set(groups["v2i_input"])
    assert {"rd", "rd2", "rd3", "rd4"} <= set(groups["v2i_input"])
    assert len(groups["v2i_static"]) > 10
    assert None not in groups


def ring_netlist(tmp_path, ports):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(f".subckt ring {' '.join(ports)}\nxa n1 n2 vdd inv\nxb n2 n3 vdd inv\nxc n3 n1 vdd inv\n.ends\n")
    return SimpleNamespace(netlist=netlist, workdir=tmp_path)


def test_probe_adds_the_stage_nodes_after_the_ring_ports(tmp_path):
    probe = probe_netlist(ring_netlist(tmp_path, RING_PORTS))
    assert probe.read_text().splitlines()[0].split()[1:] == ["ring_probe", *RING_PORTS, "n1", "n2", "n3"]


def test_ring_with_other_ports_fails(tmp_path):
    two_lines = [port for port in RING_PORTS if not port.startswith("istatic")]
    with pytest.raises(NoiseBenchError):
        probe_netlist(ring_netlist(tmp_path, two_lines))
