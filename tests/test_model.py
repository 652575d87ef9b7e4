import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
import model  # noqa: E402
from model import blocks, core, noise, params, tank  # noqa: E402
from model.params import ParameterError  # noqa: E402
from model.spice import SimulationError  # noqa: E402


def point(band, vtune, capacitance, spread=0.1e-12):
    return {"band": band, "vtune_v": vtune, "amplitude_v": [1.0, 2.0],
            "capacitance_f": [capacitance, capacitance + spread], "conductance_s": [-2e-3, 2e-3]}


def table(bank=(0.0, 30e-15, 60e-15, 90e-15)):
    """Near-lossless coil of 4 nH; C falls by 100 fF over vtune 0.4 to 1.4 V in every band."""
    points = []
    for code, extra in zip(params.CODES, bank):
        for vtune in (0.4, 0.9, 1.4):
            points.append(point(code, vtune, 1.1e-12 - 0.1e-12 * (vtune - 0.4) + extra))
    return {"corner": {"name": "test", "vdd": 1.8, "kelvin": 300.0},
            "inductor": {"series_h": 4e-9, "series_ohm": 1e-3},
            "core": {"vcore_v": 1.8, "mp_a": 3e-3, "mn_a": 2e-3, "mp_slope_s": -10e-3, "mn_slope_s": 10e-3,
                     "mn_body_s": 1e-3},
            "noise": {"current_a": 1e-11},
            "point": points}


def lossless(inductance, capacitance):
    return 1 / (2 * math.pi * math.sqrt(inductance * capacitance))


# tank equations

def test_resonance_of_lossless_tank():
    assert tank.resonance_hz(4e-9, 0.0, 1.06e-12) == pytest.approx(lossless(4e-9, 1.06e-12), rel=1e-9)
    assert tank.resonance_hz(4e-9, 0.0, 1.06e-12) == pytest.approx(2.4442e9, rel=1e-4)


def test_series_loss_lowers_resonance_by_half_over_q_squared():
    quality = 10
    inductance, capacitance = 4e-9, 1.06e-12
    series = 2 * math.pi * lossless(inductance, capacitance) * inductance / quality
    ratio = tank.resonance_hz(inductance, series, capacitance) / lossless(inductance, capacitance)
    assert ratio == pytest.approx(math.sqrt(1 - 1 / quality ** 2), rel=1e-9)
    assert 1 - ratio == pytest.approx(0.005, abs=1e-4)


def test_coil_conductance_at_q_ten():
    assert tank.coil_conductance(6.14, 4e-9, 2.44e9) == pytest.approx(1.617e-3, rel=1e-3)
    assert tank.coil_quality(6.14, 4e-9, 2.44e9) == pytest.approx(9.99, rel=1e-3)


def test_balance_amplitude_cancels_coil_loss():
    assert tank.balance_amplitude([1.0, 2.0], [-3e-3, -1e-3], 1.5e-3) == pytest.approx(1.75)
    assert tank.balance_amplitude([1.0, 1.5, 2.0], [-3e-3, -2e-3, 1e-3], 1.5e-3) == pytest.approx(1.5 + 0.5 / 6)


def test_no_oscillation_and_no_limit_are_errors():
    with pytest.raises(tank.ModelError):
        tank.balance_amplitude([1.0, 2.0], [-1e-3, 1e-3], 1.5e-3)
    with pytest.raises(tank.ModelError):
        tank.balance_amplitude([1.0, 2.0], [-3e-3, -2e-3], 1.5e-3)


def test_carrier_at_the_balance_amplitude():
    tuned = model.Model(table())
    assert tuned.amplitude_v("01", 0.4) == pytest.approx(1.5, rel=1e-3)
    assert tuned.carrier_hz("01", 0.4) == pytest.approx(lossless(4e-9, 1.1e-12 + 30e-15 + 0.05e-12), rel=1e-4)


def test_kvco_is_positive_and_sized():
    tuned = model.Model(table())
    slope = (lossless(4e-9, 1.095e-12) - lossless(4e-9, 1.105e-12)) / 0.1
    assert tuned.kvco_hz_per_v("00", 0.9) == pytest.approx(slope, rel=1e-3)
    assert tuned.kvco_hz_per_v("00", 0.9) > 0


def test_band_codes_agree():
    tuned = model.Model(table())
    assert tuned.carrier_hz(2, 0.9) == tuned.carrier_hz("10", 0.9) == tuned.carrier_hz((1, 0), 0.9)
    with pytest.raises(tank.ModelError):
        tuned.carrier_hz(4, 0.9)


def test_vtune_outside_the_points_is_an_error():
    with pytest.raises(tank.ModelError):
        model.Model(table()).carrier_hz("01", 1.5)


def test_band_steps_fall_with_code_and_smallest_is_picked_in_either_order():
    uneven = model.Model(table((0.0, 20e-15, 60e-15, 90e-15)))
    steps = uneven.band_steps_pct(0.9)
    assert all(step > 0 for step in steps)
    assert min(steps) == pytest.approx(steps[0])
    assert uneven.tank.smallest_band_step(0.9) == pytest.approx(steps[0])
    reversed_bank = model.Model(table((0.0, 40e-15, 60e-15, 70e-15)))
    assert reversed_bank.tank.smallest_band_step(0.9) == pytest.approx(reversed_bank.band_steps_pct(0.9)[2])
    expected = 100 * (lossless(4e-9, 1.1e-12) / lossless(4e-9, 1.12e-12) - 1)
    assert steps[0] == pytest.approx(expected, rel=1e-3)


def test_worst_error_in_either_order():
    assert tank.worst_error_pct([1.005, 0.992], [1.0, 1.0]) == pytest.approx(0.8)
    assert tank.worst_error_pct([0.992, 1.005], [1.0, 1.0]) == pytest.approx(0.8)
    assert tank.worst_error_pct([1.0], [1.0]) == 0


def test_carrier_hz_takes_a_table():
    assert model.carrier_hz(table(), "01", 0.9) == model.Model(table()).carrier_hz("01", 0.9)


# tap and imbalance

def test_tap_sits_where_currents_balance():
    pair = table()["core"]
    assert core.tap_offset_v(pair) == pytest.approx(0.05)
    assert core.tap_offset_v(pair, 0.2) == pytest.approx(0.04)
    assert core.tap_v(pair) == pytest.approx(0.95)


def test_weaker_nmos_raises_the_tap():
    pair = dict(table()["core"], mn_a=1e-3)
    assert core.tap_offset_v(pair) > core.tap_offset_v(table()["core"])


def test_headroom_limits_each_side():
    pair = dict(table()["core"], mp_a=2e-3, mn_a=4e-3)
    tap = core.tap_v(pair)
    assert tap == pytest.approx(0.8)
    swing_p, swing_n = core.swings_v(pair, 2.0)
    assert (swing_p, swing_n) == pytest.approx((2.0, 1.8))
    mirrored = dict(pair, mp_a=4e-3, mn_a=2e-3)
    assert core.swings_v(mirrored, 2.0) == pytest.approx((1.8, 2.0))
    assert core.imbalance_pct(*core.swings_v(pair, 2.0)) == pytest.approx(100 * 0.2 / 1.9)
    assert core.imbalance_pct(*core.swings_v(mirrored, 2.0)) == pytest.approx(100 * 0.2 / 1.9)


def test_no_imbalance_inside_headroom():
    assert core.imbalance_pct(*core.swings_v(table()["core"], 1.0)) == 0


# phase noise estimate

def test_leeson_known_answer():
    parallel = 10 * 2 * math.pi * 2.44e9 * 4e-9
    own = math.sqrt(4 * noise.BOLTZMANN * 300 / parallel)
    value, factor = noise.leeson_dbc(1e6, 2.44e9, 1.5, own, 10, 4e-9, 300)
    assert factor == pytest.approx(1.0)
    expected = 10 * math.log10(2 * noise.BOLTZMANN * 300 / (1.5 ** 2 / (2 * parallel)) * (1 + (2.44e9 / 2e7) ** 2))
    assert value == pytest.approx(expected, abs=1e-9)
    assert value == pytest.approx(-131.7, abs=0.1)


def test_leeson_scales():
    base = noise.leeson_dbc(1e6, 2.44e9, 1.5, 1e-11, 10, 4e-9, 300)[0]
    assert noise.leeson_dbc(1e6, 2.44e9, 3.0, 1e-11, 10, 4e-9, 300)[0] == pytest.approx(base - 6.02, abs=0.01)
    assert noise.leeson_dbc(1e6, 2.44e9, 1.5, 2e-11, 10, 4e-9, 300)[0] == pytest.approx(base + 6.02, abs=0.01)
    assert noise.leeson_dbc(2e6, 2.44e9, 1.5, 1e-11, 10, 4e-9, 300)[0] == pytest.approx(base - 6.02, abs=0.01)


# parameter files

def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "test.toml"
    params.dump(table(), str(path), ["written by a test"])
    assert path.read_text().startswith("# written by a test")
    assert model.carrier_hz(str(path), "11", 1.4) == model.carrier_hz(table(), "11", 1.4)


def test_missing_parameter_file(tmp_path):
    with pytest.raises(ParameterError, match="no such parameter file"):
        params.load(str(tmp_path / "absent.toml"))
    with pytest.raises(ParameterError):
        model.Model.corner("no_such_corner")


def test_garbled_parameter_file(tmp_path):
    path = tmp_path / "garbled.toml"
    path.write_text("[inductor\nseries_h = 4e-9\n")
    with pytest.raises(ParameterError, match="not TOML"):
        params.load(str(path))
    path.write_bytes(b"\xff\xfe\x00garbage")
    with pytest.raises(ParameterError):
        params.load(str(path))


@pytest.mark.parametrize("damage", ["no inductor", "negative inductance", "text value", "falling amplitudes",
                                    "one sample", "unknown band", "no points"])
def test_damaged_parameter_file(tmp_path, damage):
    data = table()
    if damage == "no inductor":
        del data["inductor"]
    elif damage == "negative inductance":
        data["inductor"]["series_h"] = -4e-9
    elif damage == "text value":
        data["core"]["mp_a"] = "3m"
    elif damage == "falling amplitudes":
        data["point"][0]["amplitude_v"] = [2.0, 1.0]
    elif damage == "one sample":
        data["point"][0].update(amplitude_v=[1.0], capacitance_f=[1e-12], conductance_s=[0.0])
    elif damage == "unknown band":
        data["point"][0]["band"] = "12"
    elif damage == "no points":
        data["point"] = []
    path = tmp_path / "damaged.toml"
    path.write_text("\n".join(f"[{key}]\n" + "\n".join(f"{name} = {params.value_text(value)}" for name, value in section.items())
                              for key, section in data.items() if key != "point")
                    + "".join("\n[[point]]\n" + "\n".join(f"{name} = {params.value_text(value)}" for name, value in entry.items())
                              for entry in data["point"]) + "\n")
    with pytest.raises(ParameterError):
        params.load(str(path))


@pytest.mark.parametrize("name", ["tt", "ss", "ff"])
def test_committed_corner_files(name):
    tuned = model.Model.corner(name)
    carriers = [tuned.carrier_hz(code, 0.9) for code in params.CODES]
    assert all(upper > lower for upper, lower in zip(carriers, carriers[1:]))
    assert 2.2e9 < tuned.carrier_hz("01", 0.9) < 2.7e9
    assert tuned.kvco_hz_per_v("01", 0.9) > 0


# block measures

TIME = np.arange(0, 20e-9, 2e-12)


def test_fundamental_known_answer():
    wave = 0.7 * np.sin(2 * np.pi * 2.44e9 * TIME + 0.4) + 0.2 * np.sin(2 * np.pi * 3 * 2.44e9 * TIME)
    value = blocks.fundamental(TIME, wave, 2.44e9, 2e-9, 16)
    assert abs(value) == pytest.approx(0.7, rel=1e-4)


def test_admittance_of_a_differential_capacitor_and_a_negative_conductance():
    omega = 2 * np.pi * 2.44e9
    amplitude, capacitance, conductance = 1.5, 1.07e-12, -1.6e-3
    vp = 0.9 + amplitude / 2 * np.sin(omega * TIME)
    vn = 0.9 - amplitude / 2 * np.sin(omega * TIME)
    load = capacitance * amplitude * omega * np.cos(omega * TIME) + conductance * amplitude * np.sin(omega * TIME)
    magnitude, admittance = blocks.admittance(TIME, vp, vn, load, -load, 2.44e9, 2e-9, 16)
    assert magnitude == pytest.approx(amplitude, rel=1e-4)
    assert admittance.imag / omega == pytest.approx(capacitance, rel=1e-3)
    assert admittance.real == pytest.approx(conductance, rel=1e-3)


def test_fundamental_needs_the_whole_window():
    with pytest.raises(SimulationError):
        blocks.fundamental(TIME, np.sin(TIME), 2.44e9, 15e-9, 16)


def test_carrier_frequency_known_answer():
    diff = np.sin(2 * np.pi * 2.41e9 * TIME + 0.2)
    assert blocks.carrier_frequency(TIME, diff, 2e-9, 32) == pytest.approx(2.41e9, rel=1e-5)
    with pytest.raises(SimulationError):
        blocks.carrier_frequency(TIME, diff, 18e-9, 32)


def test_missing_figure_is_an_error():
    from model.spice import figures
    assert figures("a = 1.5\nb = 2\n", ("a", "b")) == {"a": 1.5, "b": 2.0}
    with pytest.raises(SimulationError):
        figures("a = 1.5\n", ("a", "b"))
    with pytest.raises(SimulationError):
        figures("a = nan\nb = 1\n", ("a", "b"))


def test_garbled_waveform_is_an_error(tmp_path):
    from model.spice import read_wrdata
    path = tmp_path / "wave.dat"
    path.write_text("time v(xp)\n0 1\n1e-12 x\n")
    with pytest.raises(SimulationError):
        read_wrdata(str(path))
    with pytest.raises(SimulationError):
        read_wrdata(str(tmp_path / "absent.dat"))


# varactor loss in the decks

def test_body_ohms_one_pair_a_point():
    log = "op\nvarloss_body_ohm 12468.2 12470.5\nf = 1\nvarloss_body_ohm 2824.6 2824.6\n"
    assert blocks.body_ohms(log, 2) == [(12468.2, 12470.5), (2824.6, 2824.6)]
    with pytest.raises(SimulationError):
        blocks.body_ohms(log, 3)
    with pytest.raises(SimulationError):
        blocks.body_ohms("varloss: only 8 of the 10 body resistors took their value\n", 1)


@pytest.mark.parametrize("line", ["varloss_body_ohm 12468.2", "varloss_body_ohm 12468.2 x",
                                  "varloss_body_ohm 12468.2 -5", "varloss_body_ohm nan 1"])
def test_garbled_body_ohms_are_errors(line):
    with pytest.raises(SimulationError):
        blocks.body_ohms(line + "\n", 1)


def test_loss_lines_set_and_check_all_ten_resistors():
    lines = blocks.varloss_lines()
    alters = [line for line in lines if line.startswith("alter @m.xdut.xcore.")]
    checks = [line for line in lines if line.startswith("let varloss_good = varloss_good")]
    assert len(alters) == 2 and len(checks) == 2
    assert "foreach varloss_r rbpb rbpd rbps rbdb rbsb" in lines and "if varloss_good ne 10" in lines
    assert lines.index("quit") < lines.index("echo varloss_body_ohm $&varloss_rbp $&varloss_rbn")
    assert lines[-1] == "delete all"
    step = blocks.varloss_step_lines()
    assert "dc vvarloss_well 0 1.6 0.01" in step and 'set varloss_vtr = "$&varloss_vtr"' in step
