import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import varactormeas  # noqa: E402
from vcomeas import MeasureError  # noqa: E402

from model import varactor  # noqa: E402

W = 2 * math.pi * 2.44e9


def log_text(vdd=1.8, vtr=0.237, start=0.2, top=None, c_drawn=1e-12, kit_scale=1.0):
    """A bench log whose drawn varactor shows exactly the model's loss, C fixed."""
    top = vdd - 0.2 if top is None else top
    lines = ["varloss_well_step   =  6.9e-01", f"varstep {vtr}", f"vargate {0.62 * vdd}"]
    step = vtr + varactor.STEP_OFFSET
    for vtune in np.arange(start, top + 1e-6, 0.05):
        volts = 0.62 * vdd - vtune
        ohms = float(varactor.resistance(volts, "tt", 27, step=step))
        kit = float(varactor.resistance(volts, "tt", 27, varactor.Kit())) / 48 * kit_scale
        lines.append(f"varpoint {vtune:.2f} {c_drawn:g} {ohms:.6g} 5e-13 {kit:.6g} {480 * ohms / 0.4:.6g}")
    return "\n".join(lines) + "\n"


def figures(text, tmp_path, vdd=1.8):
    path = tmp_path / "run.log"
    path.write_text(text)
    return varactormeas.figures(*varactormeas.read_points(str(path)), "tt", 27, vdd)


def test_model_loss_reads_back_with_its_q(tmp_path):
    out = figures(log_text(), tmp_path)
    ohms = varactor.resistance(0.62 * 1.8 - 0.2, "tt", 27, step=0.237 + varactor.STEP_OFFSET)
    assert out["q_lo"] == pytest.approx(1 / (W * 1e-12 * ohms), rel=1e-4)
    assert out["carried_error_pct"] == pytest.approx(0, abs=1e-3)
    assert out["kit_check_pct"] == pytest.approx(0, abs=1e-3)
    assert out["c_lo_ff"] == pytest.approx(1000)
    assert out["step_v"] == pytest.approx(0.237 + varactor.STEP_OFFSET)


def test_worst_q_sits_at_the_loss_peak(tmp_path):
    out = figures(log_text(), tmp_path)
    assert out["q_worst"] < out["q_lo"] < out["q_hi"]
    assert 0.62 * 1.8 - out["vtune_q_worst"] == pytest.approx(0.237 + varactor.STEP_OFFSET, abs=0.2)


def test_kit_off_by_a_factor_shows(tmp_path):
    assert figures(log_text(kit_scale=2.0), tmp_path)["kit_check_pct"] == pytest.approx(100, rel=1e-3)


def test_missing_log_fails(tmp_path):
    with pytest.raises(MeasureError):
        varactormeas.read_points(str(tmp_path / "run.log"))


@pytest.mark.parametrize("damage", [
    lambda text: text.replace("varstep 0.237\n", ""),
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("vargate")),
    lambda text: text.replace("varpoint 0.50 ", "varpoint 0.50 x"),
    lambda text: text.replace("varpoint 0.50 1e-12", "varpoint 0.50 -1e-12"),
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("varpoint")),
])
def test_garbled_log_fails(tmp_path, damage):
    path = tmp_path / "run.log"
    path.write_text(damage(log_text()))
    with pytest.raises(MeasureError):
        varactormeas.read_points(str(path))


def test_sweep_short_of_vtune_range_fails(tmp_path):
    with pytest.raises(MeasureError):
        figures(log_text(top=1.2), tmp_path)
