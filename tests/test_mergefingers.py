import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import mergefingers  # noqa: E402
from mergefingers import NetlistError  # noqa: E402

NETLIST = """* core, extracted
.subckt core vdd vss xp xn
X0 xp xn vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.35
X1 vdd xn xp vdd sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.35
X2 xp xn vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=1.2k pd=1.5k as=0 ps=0 w=4 l=0.35
X3 xn xp vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.5 pd=3.9 as=0.5 ps=3.9 w=3.55 l=0.15
X4 xn xp vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.5 pd=3.9 as=0.5 ps=3.9 w=2 l=0.15
X5 xp vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Cw0 xp xn 3.5e-15
.ends core
"""


def devices(lines):
    return [line.split() for line in lines if line.startswith("X")]


def test_three_fingers_merge_into_one_device_with_summed_sizes():
    merged = devices(mergefingers.merge(NETLIST.splitlines(keepends=True)))
    pmos = [fields for fields in merged if "pfet" in fields[5]]
    assert len(pmos) == 1
    params = dict(field.split("=") for field in pmos[0][6:])
    assert float(params["w"]) == pytest.approx(12)
    assert int(params["nf"]) == 3
    assert float(params["ad"]) == pytest.approx(0.58 + 0.58 + 1200)
    assert float(params["ps"]) == pytest.approx(4.29 * 2)


def test_fingers_of_another_width_stay_apart_and_capacitors_are_kept():
    merged = mergefingers.merge(NETLIST.splitlines(keepends=True))
    assert len([fields for fields in devices(merged) if "nfet" in fields[5]]) == 2
    assert any(line.startswith("X5 ") for line in merged)
    assert any(line.startswith("Cw0 ") for line in merged)
    assert merged[-1].startswith(".ends")


def test_suffixes_read_as_numbers():
    assert mergefingers.number("1.27196k") == pytest.approx(1271.96)
    assert mergefingers.number("2meg") == pytest.approx(2e6)
    assert mergefingers.number("5e-3") == pytest.approx(5e-3)


def test_garbled_size_fails():
    with pytest.raises(NetlistError):
        mergefingers.merge(["X0 a b c d sky130_fd_pr__nfet_01v8 w=four l=0.15\n", ".ends\n"])


def test_device_without_width_fails():
    with pytest.raises(NetlistError):
        mergefingers.merge(["X0 a b c d sky130_fd_pr__nfet_01v8 l=0.15\n", ".ends\n"])


def test_missing_file_fails(tmp_path):
    assert mergefingers.main(["mergefingers.py", str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1


def test_file_without_subcircuit_fails(tmp_path):
    source = tmp_path / "empty.spice"
    source.write_text("* nothing here\n")
    assert mergefingers.main(["mergefingers.py", str(source), str(tmp_path / "out.spice")]) == 1
