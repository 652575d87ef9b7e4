import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import vcomeas  # noqa: E402
from vcomeas import MeasureError  # noqa: E402


def write_wrdata(path, columns):
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in table:
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def carrier(time, frequency, amplitude=0.4, phase=0.3):
    return amplitude * np.sin(2 * np.pi * frequency * time + phase)


def square(time, frequency, high=1.8):
    return np.where(np.sin(2 * np.pi * frequency * time + 0.1) > 0, high, 0.0)


TIME = np.arange(0, 200e-9, 2e-12)


# frequency and divide ratio

def test_frequency_known_answer():
    measured = vcomeas.frequency(TIME, carrier(TIME, 2.44e9), 0.0, 50e-9, 200e-9)
    assert measured == pytest.approx(2.44e9, rel=1e-4)


def test_div_ratio_is_sixteen():
    ratio = vcomeas.div_ratio(TIME, carrier(TIME, 2.44e9), square(TIME, 2.44e9 / 16), 50e-9, 200e-9, 0.9)
    assert ratio == pytest.approx(16, abs=0.02)


def test_div_ratio_catches_divide_by_eight():
    ratio = vcomeas.div_ratio(TIME, carrier(TIME, 2.44e9), square(TIME, 2.44e9 / 8), 50e-9, 200e-9, 0.9)
    assert ratio == pytest.approx(8, abs=0.02)


def test_static_divider_output_fails():
    with pytest.raises(MeasureError):
        vcomeas.div_ratio(TIME, carrier(TIME, 2.44e9), np.zeros_like(TIME), 50e-9, 200e-9, 0.9)


# start-up

def growing(time, t_enable, tau):
    amplitude = np.where(time > t_enable, 0.005 * np.exp(np.minimum(time - t_enable, 20 * tau) / tau), 0.0)
    return np.minimum(amplitude, 0.5) * np.sin(2 * np.pi * 2.44e9 * time)


def enable(time, t_enable, falling=False):
    ramp = np.clip((time - t_enable) / 100e-12, 0, 1) * 1.8
    return 1.8 - ramp if falling else ramp


def test_startup_known_answer():
    t_enable, tau = 10e-9, 4e-9
    expected = tau * math.log(0.2 / 0.005)
    measured = vcomeas.startup_time(TIME, growing(TIME, t_enable, tau), enable(TIME, t_enable), 0.9)
    assert measured == pytest.approx(expected, abs=0.5e-9)


def test_startup_twice_as_slow_reads_twice_as_long():
    fast = vcomeas.startup_time(TIME, growing(TIME, 10e-9, 4e-9), enable(TIME, 10e-9), 0.9)
    slow = vcomeas.startup_time(TIME, growing(TIME, 10e-9, 8e-9), enable(TIME, 10e-9), 0.9)
    assert slow / fast == pytest.approx(2, rel=0.05)


def test_startup_ignores_a_decaying_kick():
    t_enable, tau = 10e-9, 4e-9
    kick = np.where(TIME > t_enable, 0.6 * np.exp(-(TIME - t_enable) / 0.5e-9), 0.0) * np.sin(2 * np.pi * 2.44e9 * TIME)
    measured = vcomeas.startup_time(TIME, growing(TIME, t_enable, tau) + kick, enable(TIME, t_enable), 0.9)
    assert measured == pytest.approx(tau * math.log(0.2 / 0.005), abs=0.5e-9)


def test_startup_needs_a_rising_enable():
    with pytest.raises(MeasureError):
        vcomeas.startup_time(TIME, growing(TIME, 10e-9, 4e-9), enable(TIME, 10e-9, falling=True) - 1.8, 0.9)


def test_startup_without_swing_fails():
    with pytest.raises(MeasureError):
        vcomeas.startup_time(TIME, 0.1 * carrier(TIME, 2.44e9), enable(TIME, 10e-9), 0.9)


def test_startup_from_a_falling_enable():
    t_enable, tau = 10e-9, 4e-9
    measured = vcomeas.startup_time(TIME, growing(TIME, t_enable, tau), enable(TIME, t_enable, falling=True), 0.9,
                                    edge="fall")
    assert measured == pytest.approx(tau * math.log(0.2 / 0.005), abs=0.5e-9)


def test_startup_with_the_wrong_edge_fails():
    with pytest.raises(MeasureError):
        vcomeas.startup_time(TIME, growing(TIME, 10e-9, 4e-9), enable(TIME, 10e-9), 0.9, edge="fall")


def test_corestart_bench_end_to_end(tmp_path, monkeypatch, capsys):
    t_enable, tau = 10e-9, 4e-9
    diff = growing(TIME, t_enable, tau)
    write_wrdata(tmp_path / "corestart.dat",
                 {"time": TIME, "v(xp)": 0.9 + diff / 2, "v(xn)": 0.9 - diff / 2,
                  "v(en_b)": enable(TIME, t_enable, falling=True)})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert vcomeas.main(["vcomeas.py", "corestart"]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["startup_ns"]) == pytest.approx(tau * math.log(0.2 / 0.005) * 1e9, abs=0.5)


def test_corestart_bench_without_enable_fails(tmp_path, monkeypatch):
    write_wrdata(tmp_path / "corestart.dat", {"time": TIME, "v(xp)": TIME * 0, "v(xn)": TIME * 0})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert vcomeas.main(["vcomeas.py", "corestart"]) == 1


# imbalance and settling

def test_imbalance_known_answer_both_orders():
    assert vcomeas.imbalance_pct(1.0, 0.9) == pytest.approx(100 * 0.1 / 0.95)
    assert vcomeas.imbalance_pct(0.9, 1.0) == pytest.approx(100 * 0.1 / 0.95)


def test_imbalance_without_swing_fails():
    with pytest.raises(MeasureError):
        vcomeas.imbalance_pct(0.0, 0.0)


def test_settle_known_answer():
    time = np.arange(0, 1.5e-6, 50e-12)
    t_enable, tau = 10e-9, 100e-9
    body = np.where(time > t_enable, 0.2 * (1 - np.exp(-(time - t_enable) / tau)), 0.0)
    body = body + 0.004 * np.sin(2 * np.pi * 2.44e9 * time)
    measured = vcomeas.settle_time(time, body, carrier(time, 2.44e9), enable(time, t_enable), 0.9, 5e-3)
    assert measured == pytest.approx(tau * math.log(0.2 / 0.005), rel=0.01)


def test_settle_with_falling_body_reads_the_same():
    time = np.arange(0, 1.5e-6, 50e-12)
    body = np.where(time > 10e-9, 0.3 - 0.2 * (1 - np.exp(-(time - 10e-9) / 100e-9)), 0.3)
    measured = vcomeas.settle_time(time, body, carrier(time, 2.44e9), enable(time, 10e-9), 0.9, 5e-3)
    assert measured == pytest.approx(100e-9 * math.log(0.2 / 0.005), rel=0.01)


def test_settle_of_a_slower_loop_reads_twice_as_long():
    time = np.arange(0, 3e-6, 50e-12)
    body = np.where(time > 10e-9, 0.2 * (1 - np.exp(-(time - 10e-9) / 200e-9)), 0.0)
    measured = vcomeas.settle_time(time, body, carrier(time, 2.44e9), enable(time, 10e-9), 0.9, 5e-3)
    assert measured == pytest.approx(200e-9 * math.log(0.2 / 0.005), rel=0.01)


def test_unsettled_body_fails():
    time = np.arange(0, 1e-6, 50e-12)
    body = 0.3 * time / time[-1]
    with pytest.raises(MeasureError):
        vcomeas.settle_time(time, body, carrier(time, 2.44e9), enable(time, 10e-9), 0.9, 5e-3)


def test_body_drifting_by_two_millivolts_over_the_final_window_fails():
    # inside the 5 mV band from 500 ns on, but the final value is not flat within 1 mV
    time = np.arange(0, 1.2e-6, 50e-12)
    body = 0.2 + np.where(time > 500e-9, 2e4 * (time - 1.2e-6), -0.014)
    with pytest.raises(MeasureError, match="not settled"):
        vcomeas.settle_time(time, body, carrier(time, 2.44e9), enable(time, 10e-9), 0.9, 5e-3)


def test_run_too_short_for_the_final_window_fails():
    time = np.arange(0, 150e-9, 50e-12)
    with pytest.raises(MeasureError):
        vcomeas.settle_time(time, np.full_like(time, 0.2), carrier(time, 2.44e9), enable(time, 10e-9), 0.9, 5e-3)


def test_only_a_moving_final_value_reads_as_not_settled():
    # the loop band marks a moving body; a run it cannot measure must not pass for one
    time = np.arange(0, 1.2e-6, 50e-12)
    body = 0.2 + np.where(time > 500e-9, 2e4 * (time - 1.2e-6), -0.014)
    with pytest.raises(vcomeas.NotSettled):
        vcomeas.settle_time(time, body, carrier(time, 2.44e9), enable(time, 10e-9), 0.9, 5e-3)
    short = np.arange(0, 150e-9, 50e-12)
    with pytest.raises(MeasureError) as raised:
        vcomeas.settle_time(short, np.full_like(short, 0.2), carrier(short, 2.44e9), enable(short, 10e-9), 0.9, 5e-3)
    assert not isinstance(raised.value, vcomeas.NotSettled)


def test_settle_without_carrier_fails():
    time = np.arange(0, 1e-6, 50e-12)
    with pytest.raises(MeasureError):
        vcomeas.settle_time(time, np.full_like(time, 0.2), np.zeros_like(time), enable(time, 10e-9), 0.9, 5e-3)


def tail(time, t_enable, final, size, tau):
    return np.where(time > t_enable, final - size * np.exp(-(time - t_enable) / tau), final - size)


@pytest.mark.parametrize("size", [0.03, -0.03])
def test_slow_tail_is_not_read_as_settled(size):
    # flat within 1 mV over the last 100 ns, yet about 6 mV short of its final value at 0.62 us
    time = np.arange(0, 1.2e-6, 50e-12)
    body = tail(time, 2e-9, 0.2, size, 620e-9)
    last = time >= time[-1] - 100e-9
    assert np.ptp(body[last]) < 1e-3
    with pytest.raises(vcomeas.NotSettled, match="tail"):
        vcomeas.settle_time(time, body, carrier(time, 2.44e9), enable(time, 2e-9), 0.9, 5e-3)


@pytest.mark.parametrize("size", [0.03, -0.03])
def test_slow_tail_in_a_run_long_enough_reads_its_true_settling(size):
    time = np.arange(0, 4e-6, 100e-12)
    body = tail(time, 2e-9, 0.2, size, 620e-9)
    measured = vcomeas.settle_time(time, body, carrier(time, 2.44e9), enable(time, 2e-9), 0.9, 5e-3)
    assert measured == pytest.approx(620e-9 * math.log(0.03 / 0.005), rel=0.01)


@pytest.mark.parametrize("level", [0.0, 0.2])
def test_body_that_never_moved_is_refused(level):
    # a hold that never releases leaves the body where it was, inside its band from the first cycle
    time = np.arange(0, 1.2e-6, 50e-12)
    body = level + 0.003 * (1 - np.exp(-time / 50e-9)) + 0.004 * np.sin(2 * np.pi * 2.44e9 * time)
    with pytest.raises(MeasureError, match="never moved") as raised:
        vcomeas.settle_time(time, body, carrier(time, 2.44e9), enable(time, 10e-9), 0.9, 5e-3)
    assert not isinstance(raised.value, vcomeas.NotSettled)


def test_body_that_moved_just_past_its_band_is_read():
    time = np.arange(0, 1.2e-6, 50e-12)
    body = tail(time, 10e-9, 0.2, 0.008, 50e-9)
    measured = vcomeas.settle_time(time, body, carrier(time, 2.44e9), enable(time, 10e-9), 0.9, 5e-3)
    assert measured == pytest.approx(50e-9 * math.log(0.008 / 0.005), rel=0.03)


def bump(time, at, height=0.05, width=20e-9):
    return height * np.exp(-((time - at) / width) ** 2)


@pytest.mark.parametrize("at, refused", [(300e-9, False), (950e-9, True)])
def test_peak_in_the_last_window_is_refused(at, refused):
    time = np.arange(0, 1e-6, 50e-12)
    body = tail(time, 2e-9, 0.2, 0.2, 50e-9) + bump(time, at)
    reference = carrier(time, 2.44e9)
    if refused:
        with pytest.raises(MeasureError, match="peak in the last"):
            vcomeas.body_peak(time, body, reference, 2e-9)
    else:
        assert vcomeas.body_peak(time, body, reference, 2e-9) == pytest.approx(0.25, abs=1e-3)


def test_peak_of_a_body_still_rising_at_the_end_is_refused():
    # 3 mV/us at the end, 0.3 mV across the last window: its peak lies beyond the run
    time = np.arange(0, 1e-6, 50e-12)
    body = tail(time, 2e-9, 0.2, 0.2, 50e-9) + 3e3 * np.maximum(time - 700e-9, 0)
    with pytest.raises(MeasureError, match="peak in the last"):
        vcomeas.body_peak(time, body, carrier(time, 2.44e9), 2e-9)


def test_peak_of_a_flat_body_without_overshoot_is_its_final_value():
    time = np.arange(0, 1e-6, 50e-12)
    body = tail(time, 2e-9, 0.2, 0.2, 50e-9) + 0.004 * np.sin(2 * np.pi * 2.44e9 * time)
    assert vcomeas.body_peak(time, body, carrier(time, 2.44e9), 2e-9) == pytest.approx(0.204, abs=2e-4)


def test_peak_without_carrier_fails():
    time = np.arange(0, 1e-6, 50e-12)
    with pytest.raises(MeasureError):
        vcomeas.body_peak(time, np.full_like(time, 0.2), np.zeros_like(time), 2e-9)


def test_cycle_average_of_offset_sine():
    value = 0.25 + carrier(TIME, 2.44e9)
    assert vcomeas.cycle_average(TIME, value, carrier(TIME, 2.44e9), 100e-9, 200e-9) == pytest.approx(0.25, abs=1e-3)


# band coverage, kvco, drift

def test_coverage_margin_known_answer_both_orders():
    bands = {"00": [2450e6, 2650e6], "01": [2380e6, 2560e6], "10": [2320e6, 2490e6]}
    best, code, margins = vcomeas.coverage_margin(bands)
    assert code == "01"
    assert best == pytest.approx(20e6)
    assert margins["10"] == pytest.approx(6.5e6)
    assert margins["00"] == pytest.approx(-50e6)
    reordered = dict(reversed(list(bands.items())))
    assert vcomeas.coverage_margin(reordered)[:2] == (best, code)


def test_coverage_margin_negative_when_no_band_covers():
    best, _, _ = vcomeas.coverage_margin({"00": [2410e6, 2600e6], "11": [2300e6, 2470e6]})
    assert best == pytest.approx(-10e6)


def test_kvco_ratio_known_answer_any_order():
    vtune = [0.4, 0.6, 0.8, 1.0]
    freqs = [2400e6, 2440e6, 2520e6, 2560e6]
    ratio, _ = vcomeas.kvco_ratio(vtune, freqs)
    assert ratio == pytest.approx(2.0)
    assert vcomeas.kvco_ratio(vtune[::-1], freqs[::-1])[0] == pytest.approx(2.0)


def test_kvco_of_wrong_sign_fails():
    with pytest.raises(MeasureError):
        vcomeas.kvco_ratio([0.4, 0.6, 0.8], [2500e6, 2480e6, 2460e6])


def test_drift_known_answer_both_orders():
    assert vcomeas.drift_pct([2440e6, 2464.4e6]) == pytest.approx(1.0)
    assert vcomeas.drift_pct([2464.4e6, 2440e6]) == pytest.approx(1.0)


# inputs

def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        vcomeas.read_wrdata(str(tmp_path / "absent.dat"))


def test_garbled_number_fails(tmp_path):
    path = tmp_path / "bad.dat"
    path.write_text("time v(xp)\n0 0.1\n1e-12 nan?\n")
    with pytest.raises(MeasureError):
        vcomeas.read_wrdata(str(path))


def test_short_row_fails(tmp_path):
    path = tmp_path / "short.dat"
    path.write_text("time v(xp) v(xn)\n0 0.1 0.2\n1e-12 0.1\n")
    with pytest.raises(MeasureError):
        vcomeas.read_wrdata(str(path))


def test_repeated_time_point_is_dropped(tmp_path):
    path = tmp_path / "repeat.dat"
    path.write_text("time v(xp)\n0 0.1\n1e-12 0.2\n1e-12 0.2\n2e-12 0.3\n")
    assert len(vcomeas.read_wrdata(str(path))["time"]) == 3


def test_backward_time_fails(tmp_path):
    path = tmp_path / "backward.dat"
    path.write_text("time v(xp)\n0 0.1\n2e-12 0.2\n1e-12 0.3\n")
    with pytest.raises(MeasureError):
        vcomeas.read_wrdata(str(path))


def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.dat"
    path.write_text("")
    with pytest.raises(MeasureError):
        vcomeas.read_wrdata(str(path))


def test_garbled_figure_line_fails(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("f_band00_lo_hz = 2.45e9\nf_band00_hi_hz = \n")
    with pytest.raises(MeasureError):
        vcomeas.log_figures(str(path), "f_band")


def test_failed_measure_in_log_fails(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("f_band00_lo_hz = 2.45e9\nf_band00_hi_hz = -1.2e+09\n")
    with pytest.raises(MeasureError):
        vcomeas.log_figures(str(path), "f_band")


def test_tuning_bench_end_to_end(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text(
        "Circuit: codrift-vco tuning\n"
        "f_band_lo00 = 2.45e9\nf_band_hi00 = 2.65e9\n"
        "f_band_lo01 = 2.38e9\nf_band_hi01 = 2.56e9\n"
        "f_band_lo10 = 2.32e9\nf_band_hi10 = 2.49e9\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert vcomeas.main(["vcomeas.py", "tuning"]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["coverage_margin_mhz"]) == pytest.approx(20)
    assert float(figures["best_band"]) == 1


def test_kvco_bench_end_to_end(tmp_path, monkeypatch, capsys):
    lines = [f"f_mv{400 + 100 * step} = {2400e6 + 50e6 * step + 5e6 * step * step:.6e}" for step in range(11)]
    (tmp_path / "run.log").write_text("\n".join(lines) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert vcomeas.main(["vcomeas.py", "kvco"]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["kvco_ratio"]) == pytest.approx(145 / 55, rel=1e-4)


# whole bench scripts

def test_function_bench_end_to_end(tmp_path, monkeypatch, capsys):
    time = np.arange(0, 180e-9, 2e-12)
    xp = 0.9 + carrier(time, 2.44e9) / 2
    xn = 0.9 - carrier(time, 2.44e9) / 2
    div16 = square(time, 2.44e9 / 16)
    current = np.full_like(time, -5e-3)
    write_wrdata(tmp_path / "function_normal.dat",
                 {"time": time, "v(xdut.xp)": xp, "v(xdut.xn)": xn, "v(div16)": div16, "vsup#branch": current})
    write_wrdata(tmp_path / "function_test.dat",
                 {"time": time, "v(xdut.xp)": xp, "v(xdut.xn)": xn, "v(div16)": square(time, 2.44e9 / 8)})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert vcomeas.main(["vcomeas.py", "function"]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["div_ratio"]) == pytest.approx(16, abs=0.02)
    assert float(figures["div_ratio_test"]) == pytest.approx(8, abs=0.02)
    assert float(figures["power_mw"]) == pytest.approx(9.0, rel=1e-3)
    assert float(figures["carrier_mhz"]) == pytest.approx(2440, rel=1e-4)


def test_function_bench_with_a_static_divider_in_test_mode_fails(tmp_path, monkeypatch):
    time = np.arange(0, 180e-9, 2e-12)
    columns = {"time": time, "v(xdut.xp)": 0.9 + carrier(time, 2.44e9) / 2, "v(xdut.xn)": 0.9 - carrier(time, 2.44e9) / 2}
    write_wrdata(tmp_path / "function_normal.dat",
                 dict(columns, **{"v(div16)": square(time, 2.44e9 / 16), "vsup#branch": time * 0 - 5e-3}))
    write_wrdata(tmp_path / "function_test.dat", dict(columns, **{"v(div16)": time * 0 + 1.8}))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert vcomeas.main(["vcomeas.py", "function"]) == 1


def loop_columns(time, edge_at, tau, final, overshoot=0.0):
    """Tank, enable and a body that rises to final with time constant tau after edge_at."""
    rise = np.where(time > edge_at, 1 - np.exp(-(time - edge_at) / tau), 0.0)
    bump = overshoot * np.exp(-((time - edge_at - 3 * tau) / tau) ** 2)
    return {"time": time, "v(xdut.xp)": 0.9 + growing(time, edge_at, 1e-9) / 2, "v(xdut.xn)": 0.9 - growing(time, edge_at, 1e-9) / 2,
            "v(en)": enable(time, edge_at), "v(xdut.body)": final * rise + bump}


@pytest.mark.parametrize("ends", [("low", "high"), ("high", "low")])
def test_startup_bench_end_to_end(tmp_path, monkeypatch, capsys, ends):
    # the overshooting end has the highest body of the two runs, whichever end it is
    overshooting, other = ends
    time = np.arange(0, 1e-6, 5e-12)
    write_wrdata(tmp_path / f"startup_{overshooting}.dat", loop_columns(time, 2e-9, 80e-9, 0.2, overshoot=0.08))
    write_wrdata(tmp_path / f"startup_{other}.dat", loop_columns(time, 2e-9, 100e-9, 0.25))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert vcomeas.main(["vcomeas.py", "startup"]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["body_peak_v"]) == pytest.approx(0.2 * (1 - math.exp(-3)) + 0.08, abs=3e-3)
    assert float(figures[f"settle_{other}_ns"]) == pytest.approx(100 * math.log(0.25 / 0.005), rel=0.02)


def test_startup_bench_with_a_peak_at_the_end_of_a_run_gives_no_body_peak(tmp_path, monkeypatch, capsys):
    time = np.arange(0, 1e-6, 5e-12)
    write_wrdata(tmp_path / "startup_low.dat", loop_columns(time, 2e-9, 80e-9, 0.2))
    columns = loop_columns(time, 2e-9, 100e-9, 0.25)
    columns["v(xdut.body)"] = columns["v(xdut.body)"] + bump(time, 960e-9, height=0.1)
    write_wrdata(tmp_path / "startup_high.dat", columns)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    vcomeas.main(["vcomeas.py", "startup"])
    printed = capsys.readouterr()
    assert "body_peak_v" not in printed.out
    assert "vtune_high_ns" in printed.out


def test_startup_bench_on_a_loop_still_moving_gives_no_body_peak(tmp_path, monkeypatch, capsys):
    # a slower loop is 3 mV short of its final value at the end of the run
    time = np.arange(0, 1e-6, 5e-12)
    write_wrdata(tmp_path / "startup_low.dat", loop_columns(time, 2e-9, 80e-9, 0.2))
    write_wrdata(tmp_path / "startup_high.dat", loop_columns(time, 2e-9, 220e-9, 0.2))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    vcomeas.main(["vcomeas.py", "startup"])
    printed = capsys.readouterr()
    figures = dict(line.split(" = ") for line in printed.out.splitlines())
    assert "body_peak_v" not in figures
    assert "vtune_low_ns" in figures and "vtune_high_ns" in figures
    assert "not settled" in printed.err


def test_testexit_bench_end_to_end(tmp_path, monkeypatch, capsys):
    time = np.arange(0, 1e-6, 5e-12)
    columns = loop_columns(time, 30e-9, 60e-9, 0.2, overshoot=0.05)
    columns["v(xdut.xp)"] = 0.9 + carrier(time, 2.44e9) / 2
    columns["v(xdut.xn)"] = 0.9 - carrier(time, 2.44e9) / 2
    columns["v(test)"] = 1.8 - columns.pop("v(en)")
    write_wrdata(tmp_path / "testexit.dat", columns)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert vcomeas.main(["vcomeas.py", "testexit"]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["body_peak_exit_v"]) == pytest.approx(0.2 * (1 - math.exp(-3)) + 0.05, abs=3e-3)
    assert float(figures["settle_exit_ns"]) > 180


def test_testexit_bench_with_a_peak_at_the_end_fails(tmp_path, monkeypatch):
    time = np.arange(0, 1e-6, 5e-12)
    columns = loop_columns(time, 30e-9, 60e-9, 0.2)
    columns["v(xdut.xp)"] = 0.9 + carrier(time, 2.44e9) / 2
    columns["v(xdut.xn)"] = 0.9 - carrier(time, 2.44e9) / 2
    columns["v(test)"] = 1.8 - columns.pop("v(en)")
    columns["v(xdut.body)"] = columns["v(xdut.body)"] + bump(time, 940e-9)
    write_wrdata(tmp_path / "testexit.dat", columns)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert vcomeas.main(["vcomeas.py", "testexit"]) == 1


def test_testexit_bench_without_an_exit_fails(tmp_path, monkeypatch):
    time = np.arange(0, 1e-6, 5e-12)
    columns = loop_columns(time, 30e-9, 60e-9, 0.2)
    columns["v(test)"] = np.full_like(time, 1.8)
    del columns["v(en)"]
    write_wrdata(tmp_path / "testexit.dat", columns)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert vcomeas.main(["vcomeas.py", "testexit"]) == 1


def tank_columns(time, swing_p, swing_n, offset):
    return {"time": time, "v(xdut.xp)": 0.9 + swing_p / 2 * np.sin(2 * np.pi * 2.44e9 * time),
            "v(xdut.xn)": 0.9 - swing_n / 2 * np.sin(2 * np.pi * 2.44e9 * time),
            "v(xdut.tap)": 0.885 + offset + 0.01 * np.sin(4 * np.pi * 2.44e9 * time),
            "v(xdut.vcore)": np.full_like(time, 1.77)}


def test_imbalance_bench_end_to_end(tmp_path, monkeypatch, capsys):
    time = np.arange(0, 600e-9, 5e-12)
    write_wrdata(tmp_path / "imbalance_test.dat", tank_columns(time[time < 150e-9], 1.2, 1.0, 0.006))
    columns = tank_columns(time, 1.0, 1.2, -0.001)
    columns["v(en)"] = enable(time, 2e-9)
    columns["v(xdut.body)"] = 0.2 * (1 - np.exp(-time / 50e-9)) + 0.05 * np.exp(-((time - 100e-9) / 20e-9) ** 2)
    write_wrdata(tmp_path / "imbalance.dat", columns)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert vcomeas.main(["vcomeas.py", "imbalance"]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["imbalance_test_pct"]) == pytest.approx(100 * 0.2 / 1.1, rel=0.01)
    assert float(figures["imbalance_pct"]) == pytest.approx(100 * 0.2 / 1.1, rel=0.01)
    assert float(figures["tap_offset_test_mv"]) == pytest.approx(6, abs=0.2)
    assert float(figures["tap_offset_mv"]) == pytest.approx(-1, abs=0.2)
    assert float(figures["body_rest_v"]) == pytest.approx(0.2, abs=1e-3)
    assert float(figures["body_peak_v"]) > 0.2


@pytest.mark.parametrize("held", [0.001, 0.0097, 0.018])
def test_imbalance_bench_with_a_hold_that_never_releases_fails(tmp_path, monkeypatch, capsys, held):
    # the ota's current through a hold that stays on lifts the body by about 10 mV at tt
    time = np.arange(0, 600e-9, 5e-12)
    write_wrdata(tmp_path / "imbalance_test.dat", tank_columns(time[time < 150e-9], 1.2, 1.0, 0.006))
    columns = tank_columns(time, 1.0, 1.2, 0.012)
    columns["v(en)"] = enable(time, 2e-9)
    columns["v(xdut.body)"] = tail(time, 100e-9, held, held, 20e-9)
    write_wrdata(tmp_path / "imbalance.dat", columns)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert vcomeas.main(["vcomeas.py", "imbalance"]) == 1
    printed = capsys.readouterr()
    assert "settle_ns" not in printed.out
    assert "never moved" in printed.err


def test_imbalance_bench_reads_a_body_resting_low_in_its_window(tmp_path, monkeypatch, capsys):
    # the ss corner rests near 0.05 V, which is a released loop
    time = np.arange(0, 600e-9, 5e-12)
    write_wrdata(tmp_path / "imbalance_test.dat", tank_columns(time[time < 150e-9], 1.2, 1.0, 0.006))
    columns = tank_columns(time, 1.0, 1.2, -0.012)
    columns["v(en)"] = enable(time, 2e-9)
    columns["v(xdut.body)"] = tail(time, 100e-9, 0.05, 0.05, 20e-9)
    write_wrdata(tmp_path / "imbalance.dat", columns)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert vcomeas.main(["vcomeas.py", "imbalance"]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["settle_ns"]) == pytest.approx(98 + 20 * math.log(0.05 / 0.005), abs=2)


def test_imbalance_bench_without_test_mode_run_fails(tmp_path, monkeypatch):
    time = np.arange(0, 600e-9, 5e-12)
    columns = tank_columns(time, 1.0, 1.2, 0.0)
    columns["v(en)"] = enable(time, 2e-9)
    columns["v(xdut.body)"] = np.full_like(time, 0.2)
    write_wrdata(tmp_path / "imbalance.dat", columns)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert vcomeas.main(["vcomeas.py", "imbalance"]) == 1


def test_peak_known_answer_and_window():
    value = np.where(TIME < 100e-9, 0.5, 0.2)
    assert vcomeas.peak(TIME, value, 0, TIME[-1]) == pytest.approx(0.5)
    assert vcomeas.peak(TIME, value, 120e-9, TIME[-1]) == pytest.approx(0.2)


def test_bench_with_missing_output_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert vcomeas.main(["vcomeas.py", "function"]) == 1


def test_bench_without_run_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert vcomeas.main(["vcomeas.py", "tuning"]) == 1


# phase noise

def test_leeson_known_answer():
    # a noiseless core (factor 1), 1 V differential amplitude, 2.44 GHz, Q 10, 4 nH, 300 K
    parallel = 10 * 2 * math.pi * 2.44e9 * 4e-9
    tank_current = math.sqrt(4 * 1.380649e-23 * 300 / parallel)
    value, factor = vcomeas.leeson_dbc(1e6, 2.44e9, 1.0, tank_current, 10, 4e-9, 300)
    assert factor == pytest.approx(1.0)
    power = 1.0 / (2 * parallel)
    expected = 10 * math.log10(2 * 1.380649e-23 * 300 / power * (1 + (2.44e9 / (2 * 10 * 1e6)) ** 2))
    assert value == pytest.approx(expected, abs=0.01)
    assert -140 < value < -120


def test_leeson_doubled_noise_current_costs_6_db():
    base, _ = vcomeas.leeson_dbc(1e6, 2.44e9, 1.0, 2e-11, 10, 4e-9, 300)
    noisy, _ = vcomeas.leeson_dbc(1e6, 2.44e9, 1.0, 4e-11, 10, 4e-9, 300)
    assert noisy - base == pytest.approx(6.02, abs=0.01)


def test_leeson_rejects_negative_input():
    with pytest.raises(MeasureError):
        vcomeas.leeson_dbc(1e6, 2.44e9, -1.0, 2e-11, 10, 4e-9, 300)


def test_noise_bench_end_to_end(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text("carrier_hz = 2.44e9\namplitude_diff_v = 1.0\nnoise_current_a = 2e-11\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    assert vcomeas.main(["vcomeas.py", "noise"]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    expected, _ = vcomeas.leeson_dbc(1e6, 2.44e9, 1.0, 2e-11, 10, 4e-9, 300.15)
    assert float(figures["pn_1mhz_dbc"]) == pytest.approx(expected, abs=1e-3)


def test_noise_bench_without_amplitude_fails(tmp_path, monkeypatch):
    (tmp_path / "run.log").write_text("carrier_hz = 2.44e9\nnoise_current_a = 2e-11\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert vcomeas.main(["vcomeas.py", "noise"]) == 1


# clamp step

def damped_step(time, start, zeta, omega=2 * np.pi * 25e6, final=0.33, rest=0.2):
    tau = np.clip(time - start, 0, None)
    wd = omega * math.sqrt(1 - zeta ** 2)
    response = 1 - np.exp(-zeta * omega * tau) * (np.cos(wd * tau) + zeta / math.sqrt(1 - zeta ** 2) * np.sin(wd * tau))
    return rest + (final - rest) * response


def test_ring_ratio_of_a_second_order_step():
    time = np.arange(0, 500e-9, 0.1e-9)
    for zeta in (0.2, 0.5):
        overshoot, ratio, final = vcomeas.ring_ratio(time, damped_step(time, 150e-9, zeta), 150e-9, 50e-9)
        decay = math.exp(-zeta * math.pi / math.sqrt(1 - zeta ** 2))
        assert overshoot == pytest.approx(0.13 * decay, rel=0.02)
        assert ratio == pytest.approx(decay ** 2, rel=0.05)
        assert final == pytest.approx(0.33, abs=1e-4)


def test_ring_ratio_without_overshoot_is_zero():
    time = np.arange(0, 500e-9, 0.1e-9)
    body = 0.2 + 0.13 * (1 - np.exp(-np.clip(time - 150e-9, 0, None) / 20e-9))
    assert vcomeas.ring_ratio(time, body, 150e-9, 50e-9)[1] == 0.0


def test_clampstep_bench_end_to_end(tmp_path, monkeypatch, capsys):
    time = np.arange(0, 450e-9, 0.1e-9)
    tap = np.full_like(time, 0.885)
    write_wrdata(tmp_path / "clampstep.dat", {"time": time, "v(body)": damped_step(time, 151e-9, 0.5),
                                              "v(tap_in)": tap + np.where(time > 151e-9, 0.1, 0.0), "v(tap)": tap})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert vcomeas.main(["vcomeas.py", "clampstep"]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["body_final_v"]) == pytest.approx(0.33, abs=1e-3)
    assert float(figures["ring_ratio"]) == pytest.approx(math.exp(-2 * 0.5 * math.pi / math.sqrt(0.75)), rel=0.05)


def test_clampstep_bench_without_step_fails(tmp_path, monkeypatch):
    time = np.arange(0, 450e-9, 0.1e-9)
    write_wrdata(tmp_path / "clampstep.dat", {"time": time, "v(body)": time * 0 + 0.2, "v(tap_in)": time * 0 + 0.9,
                                              "v(tap)": time * 0 + 0.9})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert vcomeas.main(["vcomeas.py", "clampstep"]) == 1


# tuning curves and loop gain

def test_slopes_known_answer_and_sign():
    middle, slope = vcomeas.slopes([0.4, 0.5, 0.7], [2400, 2420, 2480])
    assert middle == pytest.approx([0.45, 0.6])
    assert slope == pytest.approx([200, 300])
    _, falling = vcomeas.slopes([0.4, 0.5], [2420, 2400])
    assert falling == pytest.approx([-200])


def test_slopes_of_unordered_or_short_input_fail():
    with pytest.raises(MeasureError):
        vcomeas.slopes([0.5, 0.4], [2400, 2420])
    with pytest.raises(MeasureError):
        vcomeas.slopes([0.4, 0.5], [2400])
    with pytest.raises(MeasureError):
        vcomeas.slopes([0.4, 0.5], [2400, float("nan")])


def loop_points(dc_gain, poles):
    freq = np.logspace(2, 9, 141)
    gain = dc_gain / np.prod([1 + 1j * freq / pole for pole in poles], axis=0)
    return freq, 20 * np.log10(np.abs(gain)), np.degrees(np.unwrap(np.angle(gain)))


def test_unity_crossing_one_pole():
    freq, gain, phase = loop_points(100, [1e3])
    crossing, margin = vcomeas.unity_crossing(freq, gain, phase)
    assert crossing == pytest.approx(1e3 * math.sqrt(100 ** 2 - 1), rel=0.02)
    assert margin == pytest.approx(180 - math.degrees(math.atan(crossing / 1e3)), abs=0.5)


def test_unity_crossing_two_poles():
    # dc gain 10, poles at 1 kHz and 10 kHz: the crossing solves (1 + x^2)(1 + x^2/100) = 100
    x = math.sqrt((-101 + math.sqrt(101 ** 2 + 4 * 99 * 100)) / 2)
    freq, gain, phase = loop_points(10, [1e3, 10e3])
    crossing, margin = vcomeas.unity_crossing(freq, gain, phase)
    assert crossing == pytest.approx(1e3 * x, rel=0.02)
    assert margin == pytest.approx(180 - math.degrees(math.atan(x) + math.atan(x / 10)), abs=1)


def test_loop_below_unity_at_dc_fails():
    freq, gain, phase = loop_points(0.5, [1e3])
    with pytest.raises(MeasureError):
        vcomeas.unity_crossing(freq, gain, phase)


def test_loop_gain_with_garbled_input_fails():
    freq, gain, phase = loop_points(100, [1e3])
    with pytest.raises(MeasureError):
        vcomeas.unity_crossing(freq, gain[:-1], phase)
    gain[5] = float("nan")
    with pytest.raises(MeasureError):
        vcomeas.unity_crossing(freq, gain, phase)
    with pytest.raises(MeasureError):
        vcomeas.unity_crossing(freq[::-1], gain[::-1], phase[::-1])


# carrier path driven from the tank nodes

def divider_path_data(divided):
    time = np.arange(0, 90e-9, 5e-12)
    diff = carrier(time, 2.4835e9)
    return {"time": time, "xp": 0.81 + diff / 2, "xn": 0.81 - diff / 2, "div16": divided(time),
            "xdut.xc2c.amp": 0.9 + 0.6 * np.sin(2 * np.pi * 2.4835e9 / 2 * time)}


def test_divider_path_reads_sixteen():
    data = divider_path_data(lambda time: square(time, 2.4835e9 / 16, 1.62))
    ratio, edges, amp_low, amp_high = vcomeas.divider_path_state(data, 1.62)
    assert ratio == pytest.approx(16, rel=1e-3)
    assert edges >= 4
    assert amp_low == pytest.approx(0.3, abs=0.01)
    assert amp_high == pytest.approx(1.5, abs=0.01)


def test_stopped_divider_reads_outside_the_row():
    data = divider_path_data(lambda time: np.full_like(time, 1.62))
    ratio, edges, _, _ = vcomeas.divider_path_state(data, 1.62)
    assert edges == 0
    assert ratio > 16.1


def test_offset_sweep_reads_the_dividing_window(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.62")
    for offset in (-100, -50, 0, 50, 100):
        if offset in (-100, 100):
            divided = lambda time: np.zeros_like(time)  # noqa: E731
        else:
            divided = lambda time: square(time, 2.4835e9 / 16, 1.62)  # noqa: E731
        write_wrdata(tmp_path / f"c2coffset_mv{offset}", divider_path_data(divided))
    lines = []
    monkeypatch.setattr(vcomeas, "emit", lambda name, value: lines.append((name, value)))
    vcomeas.bench_c2coffset(str(tmp_path))
    assert lines == [("offset_low_mv", -50), ("offset_high_mv", 50)]


def test_offset_sweep_without_a_zero_step_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.62")
    write_wrdata(tmp_path / "c2coffset_mv50", divider_path_data(lambda time: square(time, 2.4835e9 / 16, 1.62)))
    with pytest.raises(MeasureError):
        vcomeas.bench_c2coffset(str(tmp_path))
