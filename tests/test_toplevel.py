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


# DIVIDER START
class Setup:
    vdd = 1.2

    def source(self):
        return "* models and cells\n"


def ic_values(text):
    lines = [line for line in text.splitlines() if line.startswith(".ic ")]
    assert len(lines) == 1
    return dict(field.split("=") for field in lines[0].split()[1:])


def test_the_top_level_deck_starts_its_divider_out_of_balance():
    assert toplevel.divider_instances("altinject") == ["xdiv2"]
    values = ic_values(toplevel.deck(Setup(), "altinject", 32, 0.0, 1e-9, 1e-12))
    assert float(values["v(xdut.xdiv2.a_p)"]) == pytest.approx(1.07)
    assert float(values["v(xdut.xdiv2.a_n)"]) == pytest.approx(0.97)


def test_a_variant_with_the_divider_model_gets_no_divider_start():
    models = toplevel.variant("model_top", {"div2_cml": "div2_model"})
    assert toplevel.divider_instances("model_top", models) == []
    values = ic_values(toplevel.deck(Setup(), "model_top", 32, 0.0, 1e-9, 1e-12, models=models))
    assert not any("xdiv2" in node for node in values)


def test_a_variant_on_transistors_keeps_the_divider_start_and_initial_overrides_it():
    models = toplevel.variant("fit_top", {"cp_lpf": "cp_hold"}, {"cp_hold": "vhold=0.6"})
    assert toplevel.divider_instances("fit_top", models) == ["xdiv2"]
    values = ic_values(toplevel.deck(Setup(), "fit_top", 32, 0.0, 1e-9, 1e-12, models=models,
                                     initial={"v(xdut.xdiv2.a_p)": 0.9}))
    assert float(values["v(xdut.xdiv2.a_p)"]) == pytest.approx(0.9)
    assert float(values["v(xdut.xdiv2.a_n)"]) == pytest.approx(0.97)


def test_an_unknown_top_level_fails():
    with pytest.raises(toplevel.TopError):
        toplevel.divider_instances("missing_top", "")
