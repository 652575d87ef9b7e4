import math
import os

import numpy as np
import pytest

from model import varactor
from model.varactor import Drawn, Kit, VaractorError

ROOT = os.path.join(os.path.dirname(__file__), "..")

# series resistance of sky130_fd_pr__cap_var_lvt w 5 l 0.5 in ngspice, ac at 2.44 GHz, tt, 27 C:
# real part of the impedance from c0 to c1 with b grounded, gate-to-well voltage swept in 50 mV steps
KIT_AC = {"depletion": (-1.0, 243.66), "accumulation": (1.2, 347.15), "peak": (0.25, 1581.68)}


@pytest.mark.parametrize("name", sorted(KIT_AC))
def test_form_gives_the_kit_varactors_own_resistance_within_20_percent(name):
    volts, ohms = KIT_AC[name]
    assert varactor.resistance(volts, "tt", 27, Kit()) == pytest.approx(ohms, rel=0.2)


def test_form_peaks_where_the_kit_varactor_peaks():
    volts = np.arange(-1.0, 1.2001, 0.05)
    ohms = varactor.resistance(volts, "tt", 27, Kit())
    assert volts[np.argmax(ohms)] == pytest.approx(KIT_AC["peak"][0], abs=0.051)
    assert ohms.max() == pytest.approx(KIT_AC["peak"][1], rel=0.2)


def test_kit_equations_by_hand():
    # poly 50.61, poly contact 137.21, diffusion contacts 12.25, well 64.09 ohm, at 27 C against tref 30 C
    poly = 1.15 * 48.2 * (5.04 / 0.46) / 12
    contacts = 145.28 / ((0.5 - 0.14) / 0.34) + 182 / ((5 - 0.12 + 0.17) / 0.34)
    well = 1700 * (0.5 * 0.46 + 0.15) / (2 * 5.04)
    assert varactor.resistance(-1.0, "tt", 27, Kit()) == pytest.approx((poly + contacts + well) * 0.991, rel=1e-3)


def test_drawn_varactor_in_depletion_by_hand():
    fingers = 480
    finger = 1.15 * 48.2 * (0.54 / 0.46) / 12 + 145.28 / 2
    taps = 182 / ((38.2 - 0.12 + 0.17) / 0.34) / 10
    well = 1700 * (0.23 + 0.61) / (2 * (48 * 0.79 + 0.04)) / 10
    expected = (finger / fingers + taps + well) * (1 + (27 - 30) * 3e-3)
    assert expected == pytest.approx(2.19, abs=0.01)
    assert varactor.resistance(-0.6, "tt", 27) == pytest.approx(expected, rel=1e-3)


def test_loss_rises_from_depletion_to_accumulation_and_peaks_at_the_step():
    step = varactor.PFET_STEP["tt"]
    depletion, accumulation, near_step = varactor.resistance([-0.6, 1.2, step], "tt", 27)
    assert depletion < accumulation < near_step
    assert near_step > 5 * depletion


def test_corners_and_temperature_order_the_loss():
    tt, ss, ff = (varactor.resistance(-0.6, corner, 27) for corner in ("tt", "ss", "ff"))
    assert ff < tt < ss
    assert varactor.resistance(-0.6, "tt", 85) > varactor.resistance(-0.6, "tt", -40)


def test_measured_step_moves_the_peak():
    volts = np.arange(-0.6, 1.0001, 0.01)
    early = volts[np.argmax(varactor.resistance(volts, "tt", 27, step=0.2))]
    late = volts[np.argmax(varactor.resistance(volts, "tt", 27, step=0.5))]
    assert late - early == pytest.approx(0.3, abs=0.02)


def test_quality_is_reactance_over_resistance():
    ohms = varactor.resistance(0.8, "tt", 27)
    assert varactor.quality(0.8, 1e-12, "tt", 27) == pytest.approx(1 / (2 * math.pi * 2.44e9 * 1e-12 * ohms))


def test_body_resistor_by_the_share_of_the_fingers():
    share = 0.418 + 0.048 * math.tanh((0.8 - 0.05) / 0.45)
    assert varactor.body_resistor(0.8, "tt", 27) == pytest.approx(480 * varactor.resistance(0.8, "tt", 27) / share)


@pytest.mark.parametrize("corner", ["sf", "", None])
def test_unknown_corner_fails(corner):
    with pytest.raises(VaractorError):
        varactor.resistance(0.0, corner, 27)


@pytest.mark.parametrize("volts, temp", [(float("nan"), 27), (0.0, float("nan")), ([0.1, float("inf")], 27)])
def test_non_numbers_fail(volts, temp):
    with pytest.raises(VaractorError):
        varactor.resistance(volts, "tt", temp)


def test_worst_is_the_lowest_q_in_either_order():
    points = [(0.2, 9.0), (0.9, 1.5), (1.6, 40.0)]
    assert varactor.worst(points) == (0.9, 1.5)
    assert varactor.worst(list(reversed(points))) == (0.9, 1.5)


@pytest.mark.parametrize("points", [[], [(0.2, float("nan"))], [(0.2, -3.0), (0.4, 2.0)]])
def test_worst_refuses_empty_or_garbled_points(points):
    with pytest.raises(VaractorError):
        varactor.worst(points)


def test_kit_step_lies_on_the_kit_curve():
    assert varactor.KIT_STEP == pytest.approx(0.275, abs=0.005)


def test_committed_include_is_the_generated_one():
    with open(os.path.join(ROOT, "benches", "varloss.inc")) as handle:
        assert handle.read() == varactor.include_text()


def test_include_weights_give_the_module_figures():
    weights = Drawn().weights()
    kit = varactor.CORNERS["ss"]
    a = sum(weights[name] * kit[name] for name in ("rp1", "rcp1", "rcn", "rnw"))
    assert Drawn().terms("ss")[0] == pytest.approx(a)
    assert Drawn().terms("ss")[1] == pytest.approx(weights["b1"] * kit["rnw"])


def test_read_back_allows_the_digits_that_substitution_keeps():
    # $&name hands alter six significant digits, so a read back within 1e-6 fails on most values
    block = varactor.include_text()
    assert "lt 1e-4)" in block and "lt 1e-6)" not in block


def test_swing_average_without_swing_is_the_value_at_the_bias():
    volts = np.array([-0.5, 0.25, 0.9])
    assert np.allclose(varactor.body_resistor_swing(volts, 0.0, "tt", 27), varactor.body_resistor(volts, "tt", 27))


def test_swing_spreads_the_peak_into_accumulation():
    grid = np.linspace(-1.0, 1.5, 501)
    still = varactor.body_resistor(grid, "tt", 27)
    swung = varactor.body_resistor_swing(grid, 0.68, "tt", 27)
    assert 0.3 * still.max() < swung.max() < 0.6 * still.max()
    assert swung[-1] > 1.1 * still[-1]


@pytest.mark.parametrize("amplitude", [-0.1, float("nan")])
def test_swing_amplitude_must_be_a_number_not_below_zero(amplitude):
    with pytest.raises(varactor.VaractorError):
        varactor.body_resistor_swing(0.2, amplitude, "tt", 27)


def test_include_averages_over_the_phases():
    text = varactor.include_text()
    assert ".subckt varloss gate well vtr rb swing=0" in text
    assert text.count("swing * ") == 4 * varactor.PHASES
