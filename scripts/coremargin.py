"""Start-up margin of vco_core with the coil at Q 5 and the varactor loss carried.

Command benches `rcmargin` (the AC net conductance across the tank at its resonance, on the resistive
extraction) and `startmargin` (start-up from enable at both vtune ends and at the vtune of the highest
net conductance); both simulate vco_core through $SIGNOFF_HEADER and $SIGNOFF_NETLIST.
"""

import argparse
import math
import os
import re
import subprocess
import sys
import tomllib

import numpy as np

import plainrun
import varactorloss
import vcomeas
from vcomeas import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
AC_DECK = "benches/coremargin.sp"
START_DECK = "benches/startmargin.sp"
COIL = "cells/ind_ct.spice"
MARKER = "* tank loss"

# ind_ct's series resistance in each half gives q 10 at 2.44 GHz
COIL_Q10_OHM = 3.07

# the carrier is looked for between these, in 40 MHz steps, over vtune in STEP steps (RC_STEP on the resistive
# extraction, whose ac points cost seconds each and whose held loss makes the lowest vtune the worst)
SPAN = (1.6e9, 3.4e9)
STEP = 0.1
RC_STEP = 0.2

ERRORS = re.compile(r"^\s*((error|fatal)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|timestep too small|"
                    r"no such command|unable to open|^undefined parameter|too (few|many) parameters for subcircuit|cannot open|"
                    r"no such vector|no such device|unknown parameter",
                    re.I | re.M)
COIL_READBACK = re.compile(r"^@r\.xind\.r([12])\[resistance\]\s*=\s*(\S+)", re.M | re.I)


class SimulationError(Exception):
    pass


# measures

def resonance(freq, conductance, susceptance):
    """Frequency where the susceptance across the tank rises through zero, and the conductance there."""
    f = np.asarray(freq, dtype=float)
    g = np.asarray(conductance, dtype=float)
    b = np.asarray(susceptance, dtype=float)
    if len(f) < 2 or len(g) != len(f) or len(b) != len(f):
        raise MeasureError("a resonance needs two or more matching points")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(g)) and np.all(np.isfinite(b))):
        raise MeasureError("admittance point is not finite")
    if np.any(np.diff(f) <= 0):
        raise MeasureError("frequencies are not rising")
    rises = np.nonzero((b[:-1] < 0) & (b[1:] >= 0))[0]
    if len(rises) != 1:
        raise MeasureError(f"{len(rises)} resonances in {f[0] / 1e9:.2f} to {f[-1] / 1e9:.2f} GHz, expected one")
    k = rises[0]
    x = -b[k] / (b[k + 1] - b[k])
    return f[k] + x * (f[k + 1] - f[k]), g[k] + x * (g[k + 1] - g[k])


def highest(points):
    """The (vtune, conductance) pair of the highest conductance, the one furthest from starting."""
    if not points:
        raise MeasureError("no conductance points")
    return max(points, key=lambda point: point[1])


def tune_points(low, high, step=STEP):
    """low, then steps of step, then high."""
    if not high > low or step <= 0:
        raise MeasureError(f"no vtune points from {low} to {high} V in {step} V steps")
    count = int(math.floor((high - low) / step + 1e-9))
    points = [round(low + k * step, 4) for k in range(count + 1)]
    if high - points[-1] > 1e-6:
        points.append(round(high, 4))
    return points


def coil_lines(quality):
    ohm = COIL_Q10_OHM * 10 / quality
    return [f"alter @r.xind.r1[resistance] = {ohm:g}", f"alter @r.xind.r2[resistance] = {ohm:g}",
            "print @r.xind.r1[resistance] @r.xind.r2[resistance]"]


def coil_checked(log, quality):
    ohm = COIL_Q10_OHM * 10 / quality
    found = {index: float(value) for index, value in COIL_READBACK.findall(log)}
    if sorted(found) != ["1", "2"] or any(abs(value - ohm) > 1e-6 * ohm for value in found.values()):
        raise SimulationError(f"the coil's resistors read back as {found}, not {ohm:g} ohm")


# decks

def deck_lines(template, found, quality, control=(), top="xdut", apply=True, held=None):
    """The template with the loss model's probes ahead of .control, the coil's and the varactors' loss at its
    marker (the varactors' again at each point of control where apply is false, or held at one body resistor
    value held) and control before .endc."""
    with open(os.path.join(ROOT, template)) as handle:
        lines = handle.read().splitlines()
    if lines.count(MARKER) != 1 or lines.count(".endc") != 1 or lines.count(".control") != 1:
        raise SimulationError(f"{template}: expected one '{MARKER}' line, one .control and one .endc")
    at = lines.index(MARKER)
    if held is not None:
        lines[at + 1:at + 1] = coil_lines(quality) + varactorloss.fixed_lines(found, held, top)
    else:
        loss = coil_lines(quality) + varactorloss.step_lines()
        if apply:
            loss += varactorloss.apply_lines(found, top)
        lines[at + 1:at + 1] = loss
        start = lines.index(".control")
        lines[start:start] = varactorloss.netlist_lines(found)
    end = lines.index(".endc")
    lines[end:end] = list(control)
    return [line for line in lines if not line.lower().startswith(".include cells/")]


class Runner:
    """ngspice runs of vco_core's decks in one folder, on a header and a netlist."""

    def __init__(self, header, netlist, folder, quality=5, environment=None, held=None):
        self.header = os.path.abspath(header)
        self.netlist = os.path.abspath(netlist)
        self.folder = os.path.abspath(folder)
        self.quality = quality
        self.environment = environment
        for path in (self.header, self.netlist):
            if not os.path.isfile(path):
                raise SimulationError(f"{path}: no such file")
        os.makedirs(self.folder, exist_ok=True)
        self.fingers = varactorloss.fingers(self.netlist)
        self.held = held

    def run(self, name, template, vtune, control=(), points=1, apply=True):
        """points: how many times the deck sets the varactor loss; apply: once at the marker, or else in control."""
        lines = deck_lines(template, self.fingers, self.quality, control, apply=apply, held=self.held)
        deck = [lines[0], f".include {self.header}", f".include {self.netlist}", f".include {os.path.join(ROOT, COIL)}",
                f".param vtune_run={vtune}", *lines[1:]]
        with open(os.path.join(self.folder, f"{name}.sp"), "w") as handle:
            handle.write("\n".join(deck) + "\n")
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=self.folder, capture_output=True, text=True,
                                env=self.environment)
        log = result.stdout + result.stderr
        with open(os.path.join(self.folder, f"{name}.log"), "w") as handle:
            handle.write(log)
        if result.returncode != 0:
            raise SimulationError(f"{name}: ngspice exited with {result.returncode}, see {self.folder}/{name}.log")
        found = ERRORS.search(log)
        if found:
            raise SimulationError(f"{name}: {found.group(0).strip()!r} in {self.folder}/{name}.log")
        coil_checked(log, self.quality)
        try:
            if self.held is None:
                varactorloss.check(log, self.fingers, points)
            else:
                varactorloss.check_fixed(log, self.fingers, self.held)
        except varactorloss.LossError as error:
            raise SimulationError(f"{name}: {error}")
        return log

    def conductance(self, vtunes, name="coremargin"):
        """Net conductance across xp and xn at the resonance, and the resonance, at each vtune (one run)."""
        points = int(round((SPAN[1] - SPAN[0]) / 40e6)) + 1
        control = []
        for index, vtune in enumerate(vtunes):
            loss = varactorloss.apply_lines(self.fingers) if self.held is None else []
            control += [f"alter vtune dc = {vtune}", *loss,
                        f"ac lin {points} {SPAN[0]:g} {SPAN[1]:g}",
                        "let y = 1/(v(xp)-v(xn))", "let conductance = real(y)", "let susceptance = imag(y)",
                        f"wrdata {name}_{index}.dat conductance susceptance"]
        self.run(name, AC_DECK, vtunes[0], control, points=len(vtunes), apply=False)
        found = []
        for index, vtune in enumerate(vtunes):
            data = vcomeas.read_wrdata(os.path.join(self.folder, f"{name}_{index}.dat"))
            carrier, value = resonance(data["time"], vcomeas.column(data, "conductance"), vcomeas.column(data, "susceptance"))
            found.append((vtune, value, carrier))
        return found

    def start_up(self, vtune, vdd, name):
        """Enable to 400 mVpp that stays, in s, and the swing over the last 10 ns."""
        self.run(name, START_DECK, vtune, [f"wrdata {name}.dat v(xp) v(xn) v(en_b)"])
        data = vcomeas.read_wrdata(os.path.join(self.folder, f"{name}.dat"))
        diff = vcomeas.column(data, "xp") - vcomeas.column(data, "xn")
        swing = vcomeas.peak_to_peak(data["time"], diff, data["time"][-1] - 10e-9, data["time"][-1])
        try:
            return vcomeas.startup_time(data["time"], diff, vcomeas.column(data, "en_b"), vdd / 2, edge="fall"), swing
        except MeasureError:
            return None, swing


# runs outside sign-off

def corners():
    with open(os.path.join(ROOT, "signoff", "vco_core.limits.toml"), "rb") as handle:
        return {corner["name"]: corner for corner in tomllib.load(handle)["corner"]}


def plain_runner(name, netlist, folder, quality=5):
    """A Runner at one of vco_core's corners, with the kit's corner sections, for sweeps kept outside sign-off."""
    corner = corners()[name]
    header, environment = plainrun.corner_header(name, corner, folder)
    return Runner(header, netlist, folder, quality, environment), corner


def sweep(arguments):
    """Net conductance over vtune on a given netlist, printed; for weighing a change in seconds."""
    runner, corner = plain_runner(arguments.corner, arguments.netlist, arguments.folder, arguments.q)
    params = corner["params"]
    points = runner.conductance(tune_points(params["vtune_lo"], params["vtune_hi"], arguments.step))
    for vtune, value, carrier in points:
        print(f"{arguments.corner} q {arguments.q:g} vtune {vtune:.2f} V: {value * 1e3:+.3f} mS at {carrier / 1e9:.4f} GHz")
    vtune, value, carrier = highest(points)
    print(f"{arguments.corner} q {arguments.q:g} highest: {value * 1e3:+.3f} mS at vtune {vtune:.2f} V, {carrier / 1e9:.4f} GHz")
    if arguments.start:
        for level in (params["vtune_lo"], params["vtune_hi"], vtune):
            startup, swing = runner.start_up(level, corner["vdd"], f"start_{round(level * 1000)}")
            text = "none" if startup is None else f"{startup * 1e9:.2f} ns"
            print(f"{arguments.corner} q {arguments.q:g} vtune {level:.2f} V: start-up {text}, last swing {swing:.3f} Vpp")
    return 0


# command benches

def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SimulationError(f"{name} is not set")
    return value


def signoff_runner(held=None):
    folder = environment("SIGNOFF_DIR")
    if not os.environ.get("SPICE_USERINIT_DIR"):
        # a command bench gets no init of sign-off's, so its decks would be read without hsa
        with open(os.path.join(folder, ".spiceinit"), "w") as handle:
            handle.write(plainrun.SPICEINIT)
    return Runner(environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"), folder, held=held)


def bench_rcmargin():
    # the varactors' loss is held at its worst bias over the whole sweep, where the model's series resistance
    # peaks near the c-v step; setting it at each vtune costs minutes on the resistive extraction's fingers
    held = varactorloss.worst_body_ohm(environment("SIGNOFF_CORNER"), float(environment("SIGNOFF_TEMP")))
    runner = signoff_runner(held)
    vcomeas.emit("varactor_body_ohm", held)
    vtunes = tune_points(float(environment("SIGNOFF_VTUNE_LO")), float(environment("SIGNOFF_VTUNE_HI")), RC_STEP)
    points = runner.conductance(vtunes)
    for vtune, value, carrier in points:
        vcomeas.emit(f"g_mv{round(vtune * 1000)}_ms", value * 1e3)
    vtune, value, carrier = highest(points)
    vcomeas.emit("vtune_worst_v", vtune)
    vcomeas.emit("carrier_worst_ghz", carrier / 1e9)
    vcomeas.emit("g_net_ms", value * 1e3)
    vcomeas.emit("negative_conductance_ms", -value * 1e3)
    return 0


def bench_startmargin():
    runner = signoff_runner()
    vdd = float(environment("SIGNOFF_VDD"))
    low, high = float(environment("SIGNOFF_VTUNE_LO")), float(environment("SIGNOFF_VTUNE_HI"))
    step, value, _ = highest(runner.conductance(tune_points(low, high)))
    vcomeas.emit("vtune_step_v", step)
    vcomeas.emit("g_step_ms", value * 1e3)
    times, missed, runs = [], [], {}
    for label, vtune in (("lo", low), ("hi", high), ("step", step)):
        # the highest conductance often lies at an end, whose run is then reused
        if vtune not in runs:
            runs[vtune] = runner.start_up(vtune, vdd, f"startmargin_{label}")
        startup, swing = runs[vtune]
        vcomeas.emit(f"swing_{label}_v", swing)
        if startup is None:
            missed.append(f"vtune {vtune} V")
            continue
        vcomeas.emit(f"startup_{label}_ns", startup * 1e9)
        times.append(startup)
    if missed:
        print(f"coremargin: startmargin: no start within the run at {', '.join(missed)}", file=sys.stderr)
        return 1
    vcomeas.emit("startup_ns", max(times) * 1e9)
    return 0


BENCHES = {"rcmargin": bench_rcmargin, "startmargin": bench_startmargin}


def main(argv):
    if len(argv) > 1 and argv[1] == "sweep":
        parser = argparse.ArgumentParser(prog="coremargin.py sweep")
        parser.add_argument("netlist")
        parser.add_argument("--corner", default="ss")
        parser.add_argument("--q", type=float, default=5)
        parser.add_argument("--step", type=float, default=0.1)
        parser.add_argument("--start", action="store_true", help="also the start-up transients")
        parser.add_argument("--folder", default="build/coremargin")
        try:
            return sweep(parser.parse_args(argv[2:]))
        except (MeasureError, SimulationError, varactorloss.LossError) as error:
            print(f"coremargin: sweep: {error}", file=sys.stderr)
            return 1
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: coremargin.py {{{'|'.join(BENCHES)}|sweep NETLIST}}", file=sys.stderr)
        return 2
    try:
        return BENCHES[argv[1]]()
    except (MeasureError, SimulationError, varactorloss.LossError) as error:
        print(f"coremargin: {argv[1]}: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
