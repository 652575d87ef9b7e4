import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import coremargin  # noqa: E402
import varactorloss  # noqa: E402
from vcomeas import MeasureError  # noqa: E402


def tank(freq, conductance, inductance=4e-9, capacitance=1.0e-12):
    """A parallel tank's admittance with a fixed conductance."""
    omega = 2 * np.pi * freq
    return np.full_like(freq, conductance), omega * capacitance - 1 / (omega * inductance)


FREQ = np.arange(1.6e9, 3.4e9 + 1, 10e6)


# resonance and the worst point

def test_resonance_known_answer():
    conductance, susceptance = tank(FREQ, -0.8e-3)
    carrier, value = coremargin.resonance(FREQ, conductance, susceptance)
    assert carrier == pytest.approx(1 / (2 * np.pi * np.sqrt(4e-21)), rel=1e-3)
    assert value == pytest.approx(-0.8e-3, rel=1e-9)


def test_resonance_reads_the_conductance_at_the_crossing_not_at_an_end():
    _, susceptance = tank(FREQ, 0.0)
    conductance = 1e-3 * (FREQ - 2.0e9) / 1e9
    carrier, value = coremargin.resonance(FREQ, conductance, susceptance)
    assert value == pytest.approx(1e-3 * (carrier - 2.0e9) / 1e9, rel=1e-3)
    assert value > 0


def test_resonance_out_of_the_span_fails():
    conductance, susceptance = tank(FREQ, 1e-3, capacitance=0.2e-12)
    with pytest.raises(MeasureError):
        coremargin.resonance(FREQ, conductance, susceptance)


def test_resonance_refuses_garbled_input():
    conductance, susceptance = tank(FREQ, 1e-3)
    conductance[5] = np.nan
    with pytest.raises(MeasureError):
        coremargin.resonance(FREQ, conductance, susceptance)
    with pytest.raises(MeasureError):
        coremargin.resonance(FREQ[::-1], conductance, susceptance)
    with pytest.raises(MeasureError):
        coremargin.resonance(FREQ[:3], conductance, susceptance)


def test_highest_picks_the_least_negative_in_either_order():
    points = [(0.2, -0.5e-3, 2.1e9), (0.9, 0.2e-3, 2.2e9), (1.4, -1.1e-3, 2.3e9)]
    assert coremargin.highest(points)[0] == 0.9
    assert coremargin.highest(points[::-1])[0] == 0.9
    with pytest.raises(MeasureError):
        coremargin.highest([])


def test_tune_points_end_at_both_ends():
    assert coremargin.tune_points(0.2, 0.4, 0.1) == [0.2, 0.3, 0.4]
    assert coremargin.tune_points(0.2, 0.42, 0.1) == [0.2, 0.3, 0.4, 0.42]
    with pytest.raises(MeasureError):
        coremargin.tune_points(0.4, 0.2, 0.1)


# the losses written into a deck

def test_coil_lines_double_the_resistance_at_q5():
    lines = coremargin.coil_lines(5)
    assert "alter @r.xind.r1[resistance] = 6.14" in lines
    log = "@r.xind.r1[resistance] = 6.1400000000e+00\n@r.xind.r2[resistance] = 6.1400000000e+00\n"
    coremargin.coil_checked(log, 5)
    with pytest.raises(coremargin.SimulationError):
        coremargin.coil_checked(log, 10)
    with pytest.raises(coremargin.SimulationError):
        coremargin.coil_checked(log.splitlines()[0], 5)


EXTRACTED = """* extracted
.subckt vco_core vdd vss en_b vtune xp xn
X0 vss vgp__a_1t3 vss vtune__label9xt59 sky130_fd_pr__pfet_01v8 ad=0.725 pd=5.29 as=0 ps=0 w=5 l=0.5
X1 vcore en_b vdd vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.25
X7 vss vgn vss vtune sky130_fd_pr__pfet_01v8 w=5 l=0.5 m=48
X8 xp xn vcore vcore sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
.ends
"""


def test_varactor_fingers_are_found_by_their_body(tmp_path):
    path = tmp_path / "core.spice"
    path.write_text(EXTRACTED)
    assert varactorloss.fingers(str(path)) == [("x0", "p", "xdut.vgp__a_1t3", "xdut.vtune__label9xt59"), ("x7", "n", "xdut.vgn", "vtune")]


def test_varactor_fingers_inside_a_wrapper(tmp_path):
    path = tmp_path / "core.spice"
    path.write_text(EXTRACTED.replace("vco_core", "vco_core_rc") +
                    ".subckt vco_core vdd vss en_b vtune xp xn\nxrc vdd vss en_b vtune xp xn vco_core_rc\n.ends\n")
    assert [finger[0] for finger in varactorloss.fingers(str(path))] == ["xrc.x0", "xrc.x7"]
    assert varactorloss.fingers(str(path))[0][2:] == ("xdut.xrc.vgp__a_1t3", "xdut.xrc.vtune__label9xt59")
    assert varactorloss.fingers(str(path))[1][2:] == ("xdut.xrc.vgn", "vtune")


@pytest.mark.parametrize("text", [".subckt vco_core a b\nX1 a b a b sky130_fd_pr__pfet_01v8 w=1 l=1\n.ends\n",
                                  EXTRACTED.replace("X7 vss vgn", "X7 vss vgp"),
                                  EXTRACTED.replace("X7 vss vgn", "X7 vss vbias").replace(".ends", "X9 vss vgn vss vtune sky130_fd_pr__pfet_01v8 w=5 l=0.5\n.ends")])
def test_a_netlist_without_both_varactors_fails(tmp_path, text):
    path = tmp_path / "core.spice"
    path.write_text(text)
    with pytest.raises(varactorloss.LossError):
        varactorloss.fingers(str(path))


FOUND = [("x0", "p", "xdut.vgp", "vtune"), ("x7", "n", "xdut.vgn", "vtune")]


def test_an_unlabelled_gate_net_takes_the_other_side(tmp_path):
    path = tmp_path / "core.spice"
    path.write_text(EXTRACTED.replace("X7 vss vgn", "X7 vss a_8237_40403.t98"))
    assert [finger[1] for finger in varactorloss.fingers(str(path))] == ["p", "n"]
    path.write_text(EXTRACTED.replace("X7 vss vgn", "X7 vss a_8237_40403.t98").replace("vgp__a_1t3", "a_1.t3"))
    assert sorted(finger[1] for finger in varactorloss.fingers(str(path))) == ["n", "p"]


def test_every_finger_gets_its_side_value():
    lines = varactorloss.apply_lines(FOUND)
    assert "alter @m.xdut.x0.msky130_fd_pr__pfet_01v8[rbsb] = $&varloss_rbp" in lines
    assert "alter @m.xdut.x7.msky130_fd_pr__pfet_01v8[rbpb] = $&varloss_rbn" in lines
    assert sum(line.startswith("alter @m.") for line in lines) == 10
    assert lines.index("op") < lines.index("let varloss_rbp = v(varloss_p)")


def test_loss_that_did_not_land_fails():
    log = "varloss_body_ohm = 812.5 809.1\nvarloss_good = 10\n"
    assert varactorloss.check(log, FOUND, 1) == [(812.5, 809.1)]
    assert varactorloss.check(log * 2, FOUND, 2) == [(812.5, 809.1)] * 2
    with pytest.raises(varactorloss.LossError):
        varactorloss.check(log.replace("good = 10", "good = 9"), FOUND, 1)
    with pytest.raises(varactorloss.LossError):
        varactorloss.check(log, FOUND, 2)
    with pytest.raises(varactorloss.LossError):
        varactorloss.check(log.replace("812.5", "nan-ish"), FOUND, 1)
    with pytest.raises(varactorloss.LossError):
        varactorloss.check(log.replace("812.5", "-3"), FOUND, 1)


def test_deck_gets_both_losses_at_its_marker():
    lines = coremargin.deck_lines(coremargin.START_DECK, FOUND, 5)
    at = lines.index(coremargin.MARKER)
    assert lines[at + 1] == "alter @r.xind.r1[resistance] = 6.14"
    assert "alter @m.xdut.x0.msky130_fd_pr__pfet_01v8[rbpb] = $&varloss_rbp" in lines
    assert lines.index("tran 2p 170n 0 5p") > lines.index("op") > at
    assert lines.index("xvarloss_p xdut.vgp vtune varloss_vtr varloss_p varloss") < lines.index(".control")
    assert not any(line.startswith(".include cells/") for line in lines)
