import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import mergefingers  # noqa: E402
from mergefingers import NetlistError  # noqa: E402

NETLIST = """* core, extracted
.subckt core vdd vss xp xn vt
X0 xp xn vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.35
X1 vdd xn xp vdd sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.35
X2 xp xn vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=1.16 pd=8.58 as=0.58 ps=4.29 w=4 l=0.35
X3 xn xp vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.5 pd=3.9 as=0.5 ps=3.9 w=3.55 l=0.15
X4 xn xp vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.5 pd=3.9 as=0.5 ps=3.9 w=2 l=0.15
X5 xp vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
X6 vss xp vss sky130_fd_pr__res_high_po_0p35 l=20
Cw0 xp xn 3.5e-15
.ends core
"""


def merged_devices(text):
    devices = {}
    for line in mergefingers.merge(text.splitlines(keepends=True)):
        fields = line.split()
        if fields and fields[0].startswith("X") and "fet" in fields[5]:
            devices[fields[0]] = (fields[1:5], {key: float(value) for key, value in
                                                (field.split("=") for field in fields[6:])})
    return devices


def fingers(*lines):
    return ".subckt cell a b c d\n" + "".join(line + "\n" for line in lines) + ".ends\n"


def test_fingers_keep_their_width_with_the_count_as_m_and_mult():
    nets, params = merged_devices(NETLIST)["X0"]
    assert nets == ["xp", "xn", "vdd", "vdd"]
    assert params["w"] == pytest.approx(4)
    assert params["l"] == pytest.approx(0.35)
    assert params["m"] == 3
    assert params["mult"] == 3
    assert "nf" not in params


def test_areas_follow_each_fingers_orientation_per_finger():
    # X1 is turned round, so its source area lies on xp and its drain area on vdd
    nets, params = merged_devices(NETLIST)["X0"]
    assert params["ad"] == pytest.approx((0.58 + 0.58 + 1.16) / 3)
    assert params["pd"] == pytest.approx((4.29 + 4.29 + 8.58) / 3)
    assert params["as"] == pytest.approx((0.58 + 0.58 + 0.58) / 3)
    assert params["ps"] == pytest.approx((4.29 + 4.29 + 4.29) / 3)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_orientation_is_read_in_either_order(order):
    lines = ["X7 xn xp vss body sky130_fd_pr__nfet_01v8_lvt ad=0.6 pd=3.9 as=1.1 ps=7.7 w=3.55 l=0.15",
             "X9 vss xp xn body sky130_fd_pr__nfet_01v8_lvt ad=1.0 pd=7.5 as=0.4 ps=3.6 w=3.55 l=0.15"]
    devices = merged_devices(fingers(*(lines[index] for index in order)))
    assert len(devices) == 1
    (nets, params), = devices.values()
    on_xn = (0.6 + 0.4) / 2, (3.9 + 3.6) / 2
    on_vss = (1.1 + 1.0) / 2, (7.7 + 7.5) / 2
    if nets[0] == "xn":
        assert nets == ["xn", "xp", "vss", "body"]
        assert (params["ad"], params["pd"], params["as"], params["ps"]) == pytest.approx((*on_xn, *on_vss))
    else:
        assert nets == ["vss", "xp", "xn", "body"]
        assert (params["ad"], params["pd"], params["as"], params["ps"]) == pytest.approx((*on_vss, *on_xn))
    assert params["m"] == 2


def test_fingers_of_another_width_stay_apart_and_other_lines_are_kept():
    merged = mergefingers.merge(NETLIST.splitlines(keepends=True))
    devices = merged_devices(NETLIST)
    assert sorted(devices) == ["X0", "X3", "X4"]
    assert devices["X3"][1]["w"] == pytest.approx(3.55) and devices["X3"][1]["m"] == 1
    assert devices["X4"][1]["w"] == pytest.approx(2) and devices["X4"][1]["m"] == 1
    for kept in ("X5 ", "X6 ", "Cw0 ", "* core"):
        assert any(line.startswith(kept) for line in merged)
    assert merged[-1].startswith(".ends")


def test_bare_junctions_are_merged_apart_from_full_ones():
    # a finger whose shared diffusion was given to another has no area and no perimeter there
    lines = ["X0 vss vg vss vt sky130_fd_pr__pfet_01v8 ad=0.725 pd=5.29 as=1.45 ps=10.58 w=5 l=0.5",
             "X1 vss vg vss vt sky130_fd_pr__pfet_01v8 ad=0.725 pd=5.29 as=0 ps=0 w=5 l=0.5",
             "X2 vss vg vss vt sky130_fd_pr__pfet_01v8 ad=0 pd=0 as=1.45 ps=10.58 w=5 l=0.5"]
    devices = merged_devices(fingers(*lines))
    assert sorted(devices) == ["X0", "X1"]
    nets, full = devices["X0"]
    assert full["m"] == 1
    assert (full["ad"], full["pd"], full["as"], full["ps"]) == pytest.approx((1.45, 10.58, 0.725, 5.29))
    nets, bare = devices["X1"]
    assert nets == ["vss", "vg", "vss", "vt"]
    assert bare["m"] == 2 and bare["mult"] == 2
    assert (bare["ad"], bare["pd"], bare["as"], bare["ps"]) == pytest.approx(((0.725 + 1.45) / 2, (5.29 + 10.58) / 2, 0, 0))


VARACTOR = ["X0 vss vgp vss vtune sky130_fd_pr__pfet_01v8 ad=0.725 pd=5.29 as=988.06702 ps=2.85538k w=5 l=0.5",
            "X1 vss vgp vss vtune sky130_fd_pr__pfet_01v8 ad=0.725 pd=5.29 as=0 ps=0 w=5 l=0.5",
            "X2 vss vgp vss vtune sky130_fd_pr__pfet_01v8 ad=0 pd=0 as=0.725 ps=5.29 w=5 l=0.5",
            "X3 b1p bank1 vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15"]


@pytest.mark.parametrize("order", [(0, 1, 2, 3), (3, 2, 1, 0)])
def test_tap_area_on_one_finger_gives_way_to_the_fingers_own_geometry(order):
    # Magic lays the whole vss ring (988 um2) on one varactor finger; each finger draws 0.725 um2 there
    devices = merged_devices(fingers(*(VARACTOR[index] for index in order)))
    varactor = [params for nets, params in devices.values() if nets[1] == "vgp"]
    assert len(varactor) == 1
    params = varactor[0]
    assert params["m"] == 3 and params["mult"] == 3
    assert (params["ad"], params["pd"], params["as"], params["ps"]) == pytest.approx((0.725, 5.29, 0, 0))


@pytest.mark.parametrize("side", ["as=988.06702 ps=2.85538k", "as=1.6 ps=10.58", "as=1.45 ps=10.7"])
def test_junction_beyond_one_finger_without_a_sibling_fails(side):
    # a 5 um finger draws at most 1.55 um2 and 10.62 um of one junction
    line = f"X0 vss vgp vss vtune sky130_fd_pr__pfet_01v8 ad=0.725 pd=5.29 {side} w=5 l=0.5"
    with pytest.raises(NetlistError, match="more than one finger"):
        mergefingers.merge(fingers(line).splitlines(keepends=True))


def test_junction_at_one_fingers_reach_is_kept():
    devices = merged_devices(fingers("X0 a b c d sky130_fd_pr__nfet_01v8 ad=1.55 pd=10.62 as=0.825 ps=5.33 w=5 l=0.15"))
    assert devices["X0"][1]["ad"] == pytest.approx(1.55)


def test_tap_area_with_no_matching_sibling_fails():
    # the sibling's other junction differs, so no finger shows what the large one drew
    lines = ["X0 vss vgp vss vtune sky130_fd_pr__pfet_01v8 ad=0.725 pd=5.29 as=988.06702 ps=2.85538k w=5 l=0.5",
             "X1 vss vgp vss vtune sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=0 ps=0 w=5 l=0.5"]
    with pytest.raises(NetlistError, match="more than one finger"):
        mergefingers.merge(fingers(*lines).splitlines(keepends=True))


def test_both_junctions_beyond_reach_fail():
    lines = ["X0 vss vgp vss vtune sky130_fd_pr__pfet_01v8 ad=20 pd=50 as=988.06702 ps=2.85538k w=5 l=0.5",
             "X1 vss vgp vss vtune sky130_fd_pr__pfet_01v8 ad=0.725 pd=5.29 as=0 ps=0 w=5 l=0.5"]
    with pytest.raises(NetlistError):
        mergefingers.merge(fingers(*lines).splitlines(keepends=True))


def test_each_subcircuit_is_merged_on_its_own():
    text = fingers("X0 a b c d sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15")
    merged = mergefingers.merge((text + text).splitlines(keepends=True))
    assert len([line for line in merged if line.startswith("X0 ")]) == 2


def test_continued_lines_are_joined():
    devices = merged_devices(fingers("X0 a b c d sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58", "+ as=0.29 ps=2.58 w=1 l=0.15"))
    assert devices["X0"][1]["ps"] == pytest.approx(2.58)


def test_suffixes_read_as_numbers():
    assert mergefingers.number("1.27196k") == pytest.approx(1271.96)
    assert mergefingers.number("2meg") == pytest.approx(2e6)
    assert mergefingers.number("5e-3") == pytest.approx(5e-3)
    assert mergefingers.number(".5") == pytest.approx(0.5)


@pytest.mark.parametrize("line", [
    "X0 a b c d sky130_fd_pr__nfet_01v8 w=four l=0.15",
    "X0 a b c d sky130_fd_pr__nfet_01v8 w=1 l=",
    "X0 a b c d sky130_fd_pr__nfet_01v8 w=1 0.15",
    "X0 a b c d sky130_fd_pr__nfet_01v8 l=0.15",
    "X0 a b c d sky130_fd_pr__nfet_01v8 w=0 l=0.15",
    "X0 a b c sky130_fd_pr__nfet_01v8 w=1 l=0.15",
    "X0 a b c d e sky130_fd_pr__nfet_20v0_iso w=1 l=0.15",
    "X0 a b c d sky130_fd_pr__nfet_01v8 w=1 l=0.15 w=2",
    "X0 a b c d sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=-0.29",
])
def test_garbled_device_lines_fail(line):
    with pytest.raises(NetlistError):
        mergefingers.merge(fingers(line).splitlines(keepends=True))


@pytest.mark.parametrize("extra", ["nf=2", "m=2", "mult=2", "sa=0.2", "sb=0.2", "sd=0.3", "nrd=0.1", "nrs=0.1",
                                   "delvto=0.01"])
def test_parameters_that_do_not_merge_exactly_fail(extra):
    line = f"X0 a b c d sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15 {extra}"
    with pytest.raises(NetlistError):
        mergefingers.merge(fingers(line).splitlines(keepends=True))


def test_one_finger_per_device_is_read():
    devices = merged_devices(fingers("X0 a b c d sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15 nf=1"))
    assert devices["X0"][1]["m"] == 1


def test_perimeter_under_the_finger_width_fails():
    # the model clamps such a perimeter at the gate edge, which an average would not reproduce
    line = "X0 a b c d sky130_fd_pr__nfet_01v8 ad=0.29 pd=0.5 as=0.29 ps=2.58 w=1 l=0.15"
    with pytest.raises(NetlistError):
        mergefingers.merge(fingers(line).splitlines(keepends=True))


def test_device_after_the_last_subcircuit_fails():
    with pytest.raises(NetlistError):
        mergefingers.merge([".subckt a x\n", ".ends\n", "X0 a b c d sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"])


def test_continuation_without_a_line_fails():
    with pytest.raises(NetlistError):
        mergefingers.merge(["+ w=1\n", ".ends\n"])


def test_merged_file_is_written_with_its_origin(tmp_path):
    source = tmp_path / "core.spice"
    source.write_text(NETLIST)
    target = tmp_path / "core.merged.spice"
    assert mergefingers.main(["mergefingers.py", str(source), str(target)]) == 0
    lines = target.read_text().splitlines()
    assert lines[0].startswith("* generated by scripts/mergefingers.py")
    assert any(" m=3 mult=3" in line for line in lines)


def test_missing_file_fails(tmp_path):
    target = tmp_path / "out.spice"
    assert mergefingers.main(["mergefingers.py", str(tmp_path / "none.spice"), str(target)]) == 1
    assert not target.exists()


def test_refused_netlist_writes_nothing(tmp_path):
    source = tmp_path / "bad.spice"
    source.write_text(fingers("X0 a b c d sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=4"))
    target = tmp_path / "out.spice"
    assert mergefingers.main(["mergefingers.py", str(source), str(target)]) == 1
    assert not target.exists()


def test_file_without_subcircuit_fails(tmp_path):
    source = tmp_path / "empty.spice"
    source.write_text("* nothing here\n")
    assert mergefingers.main(["mergefingers.py", str(source), str(tmp_path / "out.spice")]) == 1


SCHEMATIC = """.subckt core vdd vss xp xn vt
xmp vdd xn xp vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=3 ad=1 as=1 pd=9 ps=9    $ pair
xmn xn xp vss vss sky130_fd_pr__nfet_01v8_lvt w=3.55 l=0.15 ad=0.5 as=0.5 pd=3.9 ps=3.9
.ends
"""


def named(netlist, schematic):
    merged = mergefingers.merge(netlist.splitlines(keepends=True))
    devices = mergefingers.schematic_devices(schematic.splitlines(keepends=True))
    return [line.split()[0] for line in mergefingers.keep_names(merged, devices) if "fet" in line]


def test_merged_device_takes_the_schematic_name():
    names = named(NETLIST, SCHEMATIC)
    assert "xmp" in names and "xmn" in names
    assert "X0" not in names and "X3" not in names


def test_device_without_a_schematic_match_keeps_its_name():
    # X4 is 2 um wide, which no schematic finger is
    assert "X4" in named(NETLIST, SCHEMATIC)


def test_two_schematic_matches_are_refused():
    twice = SCHEMATIC.replace(".ends", "xmn2 vss xp xn vss sky130_fd_pr__nfet_01v8_lvt w=3.55 l=0.15\n.ends")
    with pytest.raises(NetlistError, match="xmn and xmn2"):
        named(NETLIST, twice)


def split_fingers(lone):
    lines = ["X0 a b a d sky130_fd_pr__pfet_01v8 ad=988 pd=2855 as=0.15 ps=1.29 w=1 l=0.5"]
    lines += [f"X{k} a b a d sky130_fd_pr__pfet_01v8 ad=988 pd=2855 as=0.15 ps=1.29 w=1 l=0.5" for k in (1, 2) if not lone]
    lines += [f"X{k} a b a d sky130_fd_pr__pfet_01v8 ad=0.15 pd=1.29 as=0 ps=0 w=1 l=0.5" for k in (3, 4, 5)]
    return fingers(*lines)


SPLIT_SCHEMATIC = ".subckt cell a b c d\nxv a b a d sky130_fd_pr__pfet_01v8 w=1 l=0.5 m=6 mult=6\n.ends\n"


@pytest.mark.parametrize("lone", [True, False])
def test_fingers_with_the_ring_area_merge_under_the_schematic_name(lone):
    # the substrate ring's area no longer splits a device, so the whole varactor takes its name
    assert named(split_fingers(lone=lone), SPLIT_SCHEMATIC) == ["xv"]


def test_schematic_argument_names_the_written_devices(tmp_path):
    source = tmp_path / "core.spice"
    source.write_text(NETLIST)
    schematic = tmp_path / "core.sch.spice"
    schematic.write_text(SCHEMATIC)
    target = tmp_path / "core.merged.spice"
    assert mergefingers.main(["mergefingers.py", str(source), str(target), str(schematic)]) == 0
    assert any(line.startswith("xmp xp xn vdd vdd ") for line in target.read_text().splitlines())


@pytest.mark.parametrize("text", ["* no devices\n", ".subckt core a\nxm a b c d sky130_fd_pr__nfet_01v8 w=1 l\n.ends\n"])
def test_empty_or_garbled_schematic_fails(tmp_path, text):
    source = tmp_path / "core.spice"
    source.write_text(NETLIST)
    schematic = tmp_path / "bad.spice"
    schematic.write_text(text)
    target = tmp_path / "out.spice"
    assert mergefingers.main(["mergefingers.py", str(source), str(target), str(schematic)]) == 1
    assert not target.exists()
