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
    assert varactorloss.instances(str(path)) == ["x0", "x7"]


def test_varactor_fingers_inside_a_wrapper(tmp_path):
    path = tmp_path / "core.spice"
    path.write_text(EXTRACTED.replace("vco_core", "vco_core_rc") +
                    ".subckt vco_core vdd vss en_b vtune xp xn\nxrc vdd vss en_b vtune xp xn vco_core_rc\n.ends\n")
    assert varactorloss.instances(str(path)) == ["xrc.x0", "xrc.x7"]


def test_a_netlist_without_varactors_fails(tmp_path):
    path = tmp_path / "core.spice"
    path.write_text(".subckt vco_core a b\nX1 a b a b sky130_fd_pr__pfet_01v8 w=1 l=1\n.ends\n")
    with pytest.raises(varactorloss.LossError):
        varactorloss.instances(str(path))


def test_loss_that_did_not_land_fails():
    names = ["x0", "x7"]
    value = varactorloss.body_ohm(0.2)
    log = "".join(f"@m.xdut.{name}.msky130_fd_pr__pfet_01v8[{parameter}] = {value:e}\n"
                  for name in names for parameter in varactorloss.PARAMETERS)
    varactorloss.check(log, names, 0.2)
    with pytest.raises(varactorloss.LossError):
        varactorloss.check(log.replace(f"[rbsb] = {value:e}", "[rbsb] = 5.000000e+01", 1), names, 0.2)
    with pytest.raises(varactorloss.LossError):
        varactorloss.check("\n".join(log.splitlines()[1:]), names, 0.2)
    with pytest.raises(varactorloss.LossError):
        varactorloss.check(log.replace(f"{value:e}", "nan-ish", 1), names, 0.2)


def test_deck_gets_both_losses_at_its_marker():
    lines = coremargin.deck_lines(coremargin.START_DECK, ["x0"], 0.2, 5)
    at = lines.index(coremargin.MARKER)
    assert lines[at + 1] == "alter @r.xind.r1[resistance] = 6.14"
    assert f"alter @m.xdut.x0.msky130_fd_pr__pfet_01v8[rbpb] = {varactorloss.BODY_OHM:g}" in lines
    assert lines.index("tran 2p 170n 0 5p") > at
    assert not any(line.startswith(".include cells/") for line in lines)
