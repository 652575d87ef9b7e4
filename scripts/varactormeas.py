"""The varactor bench: C and Q at 2.44 GHz over vtune, drawn and kit, and the loss model's checks.

A command bench, because the varactor stands beside the core rather than in it: benches/varactor.sp
runs through $SIGNOFF_HEADER and $SIGNOFF_NETLIST in $SIGNOFF_DIR, the core's operating point sets
the gate bias, and the figures are printed here.
"""

import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from model import varactor  # noqa: E402
from model.spice import Setup, SimulationError  # noqa: E402
from vcomeas import MeasureError, emit, run_folder  # noqa: E402

DECK = "benches/varactor.sp"

FREQUENCY = 2.44e9
KIT_COUNT = 48


def read_points(path):
    """(step, gate, rows) from the bench's log; each row is vtune, C and R of the drawn varactor, C and R of the kit's."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    step = gate = None
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if not fields or fields[0] not in ("varstep", "vargate", "varpoint"):
                continue
            try:
                values = [float(field) for field in fields[1:]]
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number in {line.strip()!r}")
            if not all(math.isfinite(value) for value in values):
                raise MeasureError(f"{path}:{number}: a value is not finite")
            if fields[0] in ("varstep", "vargate"):
                if len(values) != 1:
                    raise MeasureError(f"{path}:{number}: expected one value")
                if fields[0] == "varstep":
                    step = values[0] + varactor.STEP_OFFSET
                else:
                    gate = values[0]
            else:
                if len(values) != 6 or min(values[1:]) <= 0:
                    raise MeasureError(f"{path}:{number}: expected vtune and five positive values")
                rows.append(values[:5])
    if step is None or gate is None:
        raise MeasureError(f"{path}: no c-v step or no gate bias")
    if len(rows) < 3:
        raise MeasureError(f"{path}: {len(rows)} vtune points")
    table = np.array(rows)
    if np.any(np.diff(table[:, 0]) <= 0):
        raise MeasureError(f"{path}: vtune does not rise")
    return step, gate, table


def quality(farads, ohms):
    return 1 / (2 * math.pi * FREQUENCY * farads * ohms)


def at(table, column, vtune):
    index = int(np.argmin(np.abs(table[:, 0] - vtune)))
    if abs(table[index, 0] - vtune) > 0.026:
        raise MeasureError(f"no point near vtune {vtune} V")
    return table[index, column]


def figures(step, gate, table, corner, temp, vdd):
    vtune, c_drawn, r_drawn, c_kit, r_kit = table.T
    if table[0, 0] > 0.2 + 0.026 or table[-1, 0] < vdd - 0.2 - 0.026:
        raise MeasureError(f"vtune runs from {table[0, 0]} to {table[-1, 0]} V, not over 0.2 V to vdd - 0.2 V")
    q_drawn = quality(c_drawn, r_drawn)
    q_kit = quality(c_kit, r_kit)
    gate_to_well = gate - vtune
    model = varactor.resistance(gate_to_well, corner, temp, step=step)
    kit_model = varactor.resistance(gate_to_well, corner, temp, varactor.Kit()) / KIT_COUNT
    worst_vtune, worst_q = varactor.worst(zip(vtune, q_drawn))
    ends = [0, len(vtune) - 1, int(np.argmax(r_kit))]
    out = {
        "step_v": step,
        "gate_bias_v": gate,
        "c_lo_ff": c_drawn[0] * 1e15,
        "c_0v9_ff": at(table, 1, 0.9) * 1e15,
        "c_hi_ff": c_drawn[-1] * 1e15,
        "q_lo": q_drawn[0],
        "q_hi": q_drawn[-1],
        "q_worst": worst_q,
        "vtune_q_worst": worst_vtune,
        "r_lo_ohm": r_drawn[0],
        "r_worst_ohm": float(r_drawn.max()),
        "kit_c_lo_ff": c_kit[0] * 1e15,
        "kit_c_hi_ff": c_kit[-1] * 1e15,
        "kit_q_lo": q_kit[0],
        "kit_q_hi": q_kit[-1],
        "kit_q_worst": varactor.worst(zip(vtune, q_kit))[1],
        "carried_error_pct": float(np.max(np.abs(r_drawn / model - 1))) * 100,
        "kit_check_pct": float(np.max(np.abs(r_kit[ends] / kit_model[ends] - 1))) * 100,
    }
    return out


def deck_lines(path=DECK):
    """The deck's lines after its title, its bench includes given whole paths, without .end."""
    with open(path) as handle:
        lines = handle.read().splitlines()[1:]
    out = []
    for line in lines:
        if line.lower().startswith(".include benches/"):
            line = f".include {os.path.abspath(line.split()[1])}"
        if line.lower().strip() != ".end":
            out.append(line)
    return out


def main():
    try:
        corner = os.environ["SIGNOFF_CORNER"]
        temp = float(os.environ["SIGNOFF_TEMP"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        folder = run_folder()
        setup = Setup(os.environ["SIGNOFF_HEADER"], [os.environ["SIGNOFF_NETLIST"]], folder, os.getcwd(), vdd)
        setup.run("varactor", "drawn varactor and kit varactor at 2.44 ghz", [f".param vdd={vdd}", *deck_lines()])
        path = os.path.join(folder, "varactor.log")
        values = figures(*read_points(path), corner, temp, vdd)
    except (KeyError, ValueError, OSError, MeasureError, SimulationError) as error:
        print(f"varactormeas: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        emit(name, value)
    return 0


if __name__ == "__main__":
    sys.exit(main())
