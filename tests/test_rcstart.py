import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import rcstart  # noqa: E402


def test_series_then_parallel():
    resistors = [("xp", "xp.n1", 1.0), ("xp.n1", "xp.t1", 2.0), ("xp.n1", "xp.t2", 2.0)]
    assert rcstart.resistance(resistors, "xp", {"xp.t1", "xp.t2"}) == pytest.approx(2.0, rel=1e-9)
    assert rcstart.resistance(resistors, "xp", {"xp.t1"}) == pytest.approx(3.0, rel=1e-9)


def test_bridge_with_wide_spread_of_values():
    # a balanced bridge carries nothing across its middle, whatever that resistor is
    resistors = [("vss", "vss.a", 0.001), ("vss.a", "vss.t1", 1000.0), ("vss", "vss.b", 0.002),
                 ("vss.b", "vss.t1", 2000.0), ("vss.a", "vss.b", 3.0), ("xn.n1", "xn.t1", 5.0)]
    assert rcstart.resistance(resistors, "vss", {"vss.t1"}) == pytest.approx(2000.002 / 3, rel=1e-9)


def test_ports_reach_their_device_terminals(tmp_path):
    path = tmp_path / "rc.spice"
    path.write_text(
        ".subckt vco_core_rc xp xn vss vcore\n"
        "X0 xp.t1 xn.t1 vcore.t1 vcore.t2 sky130_fd_pr__pfet_01v8_lvt ad=1 pd=1 as=1 ps=1 w=4 l=0.35\n"
        "X1 xn.t2 xp.t2 vss.t1 vss.t2 sky130_fd_pr__nfet_01v8_lvt ad=1 pd=1 as=1 ps=1 w=3.55 l=0.15\n"
        "R0 xp xp.t1 2.5\nR1 xn xn.t2 4.0\nR2 vss vss.t1 1.5\nR3 vcore vcore.t1 0.5\nR4 xp xp.t2 100\n"
        "C0 xp xn 1f\n.ends\n")
    found, resistors, devices = rcstart.port_resistances(str(path))
    assert found == pytest.approx({"xp": 2.5, "xn": 4.0, "vss": 1.5, "vcore": 0.5}, rel=1e-9)
    assert (resistors, devices) == (5, 2)


def test_extraction_variant_follows_the_corner():
    assert rcstart.style({"process": "tt"}) == ""
    assert rcstart.style({"process": "ss", "res": "high", "cap": "high"}) == "ngspice(hrhc)"
    assert rcstart.style({"process": "ff", "res": "low", "cap": "low"}) == "ngspice(lrlc)"


NAMED = """.subckt vco_core_rc vdd vss vtune xp xn bank0
X0 vss.t1 a_1_2.t4 vss.t2 vtune.t3 sky130_fd_pr__pfet_01v8 ad=0.725 pd=5.29 as=0 ps=0 w=5 l=0.5
X1 a_5_6.t1 bank0.t1 a_7_8.t2 vss.t5 sky130_fd_pr__nfet_01v8 ad=0.8 pd=5.3 as=0.8 ps=5.3 w=5 l=0.15
X2 vcore.t1 en_b.t2 vdd.t1 vdd.t2 sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.25
R0 vdd vdd.t1 0.5
R1 vdd.t1 vdd.t2 0.25
R2 a_1_2 a_1_2.t4 3.0
R3 en_b en_b.t2 20
R4 vss vss.t1 1.5
C0 vdd.t1 vdd.t2 1f
C1 vdd.t1 xp 2f
.ends
"""


def test_kept_nets_add_the_varactor_gates_and_bank_nodes():
    kept = rcstart.kept_nets(NAMED.splitlines())
    assert {"a_1_2", "a_5_6", "a_7_8", "xp", "vss"} <= kept
    assert not {"vdd", "en_b", "bank0"} & kept


def test_restrict_joins_the_other_nets():
    text = rcstart.restrict(NAMED, rcstart.kept_nets(NAMED.splitlines()))
    lines = text.splitlines()
    assert "R2 a_1_2 a_1_2.t4 3.0" in lines and "R4 vss vss.t1 1.5" in lines
    assert not any(line.split()[0] in ("R0", "R1", "R3", "C0") for line in lines if line.strip())
    assert "C1 vdd xp 2f" in lines
    assert any(line.startswith("X2 vcore.t1 en_b vdd vdd sky130_fd_pr__pfet_01v8") for line in lines)
    assert any(line.startswith("X1 a_5_6.t1 bank0 a_7_8.t2 vss.t5") for line in lines)
