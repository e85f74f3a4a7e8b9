import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import toplevel  # noqa: E402

NETLIST = """* two cells
.subckt other a b
xm1 a hidden b b sg13_lv_nmos w=1u l=1u
.ends other
.subckt core tp tn vdd vss
xm1 tp gate mid vss sg13_hv_nmos w=1u l=0.45u ; gate from the coupling
xr1 vdd gate
+ vss rppd w=0.5u l=9.6u
xc1 mid tn cap_cmim w=1u l=1u
.ends core
"""


def test_internal_nodes_come_from_the_netlist_given(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    assert toplevel.internal_nodes("core", netlist) == ["gate", "mid"]
    assert toplevel.internal_nodes("other", netlist) == ["hidden"]


def test_internal_nodes_need_one_whole_subcircuit(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    with pytest.raises(toplevel.TopError):
        toplevel.internal_nodes("missing", netlist)
    netlist.write_text(NETLIST + NETLIST)
    with pytest.raises(toplevel.TopError):
        toplevel.internal_nodes("core", netlist)
    netlist.write_text(NETLIST.replace(".ends core\n", ""))
    with pytest.raises(toplevel.TopError):
        toplevel.internal_nodes("core", netlist)


def devices(text, names):
    found = {}
    for line in text.splitlines():
        fields = line.split(";")[0].split()
        if fields and fields[0] in names:
            found[fields[0]] = fields[1:]
    return found


def test_the_injection_networks_bench_copy_has_the_cores_sizes():
    names = ("xip", "xin", "xcinj", "xrinj", "xwp", "xwn", "xchp", "xchn", "xrhp", "xrhn")
    copy = devices(toplevel.INJECTION_NETWORK.read_text(), names)
    core = devices((ROOT / "cells" / "vco_core.spice").read_text(), names)
    assert set(copy) == set(names) and set(core) == set(names)
    for name in names:
        assert copy[name] == core[name], name
    assert re.search(r"^\.subckt injection_network tp tn injp hp hn vdd vss$",
                     toplevel.INJECTION_NETWORK.read_text(), re.M)
