"""Block simulations behind the model's parameters, and the transistor carrier it is compared with.

Every deck starts the macro enabled at its DC operating point. The varactor gate bias is a
divider of vcore filtered through about 130 kohm into some 10 pF, so after an enable edge it
takes microseconds to settle, and a carrier read within the first few hundred nanoseconds of
an edge lies 1 to 3% above the one at the settled bias (tt, band 01, vtune 0.9 V).
"""

import os

import numpy as np

from .spice import SimulationError, column, figures, read_wrdata
from .varactor import step_lines

DRIVE_CYCLES = 16
DRIVE_SETTLE = 4e-9
CARRIER_CYCLES = 32
CARRIER_START = 20e-9


# signal measures

def fundamental(time, value, frequency, start, cycles):
    """Complex amplitude of value at frequency over whole cycles from start."""
    stop = start + cycles / frequency
    if time[0] > start or time[-1] < stop * (1 - 1e-9):
        raise SimulationError(f"the run does not cover {cycles} cycles from {start:.3g} s")
    grid = start + np.arange(cycles * 64) / (64 * frequency)
    samples = np.interp(grid, time, value)
    return 2 * np.mean(samples * np.exp(-2j * np.pi * frequency * grid))


def rising_crossings(time, value):
    below = value < 0
    index = np.nonzero(below[:-1] & ~below[1:])[0]
    return time[index] - value[index] * (time[index + 1] - time[index]) / (value[index + 1] - value[index])


def carrier_frequency(time, diff, start, cycles):
    """Frequency over a whole number of cycles, counted between rising zero crossings from start."""
    edges = rising_crossings(time, diff)
    edges = edges[edges >= start]
    if len(edges) < cycles + 1:
        raise SimulationError(f"{len(edges)} rising crossings after {start:.3g} s, {cycles + 1} needed")
    return cycles / (edges[cycles] - edges[0])


def admittance(time, vp, vn, ip, in_, frequency, start, cycles):
    """Fundamental amplitude of vp - vn and the differential admittance of what loads the two nodes.

    ip and in_ are the currents that flow from xp and from xn into the load.
    """
    voltage = fundamental(time, vp - vn, frequency, start, cycles)
    current = fundamental(time, (ip - in_) / 2, frequency, start, cycles)
    return abs(voltage), current / voltage


# decks

def bench_lines(setup, name):
    """A bench include with its own benches/ includes read in place."""
    with open(os.path.join(setup.root, "benches", name)) as handle:
        lines = handle.read().splitlines()
    out = []
    for line in lines:
        if line.lower().startswith(".include benches/"):
            out += bench_lines(setup, os.path.basename(line.split()[1]))
        else:
            out.append(line)
    return out


def macro_lines(setup, inductor=True):
    """benches/macro.inc read in place, optionally with the coil replaced by the sinusoidal drive."""
    lines = bench_lines(setup, "macro.inc")
    coil = ".include cells/ind_ct.spice"
    if sum(line.strip() == coil for line in lines) != 1:
        raise SimulationError("benches/macro.inc does not include cells/ind_ct.spice exactly once")
    out = []
    for line in lines:
        if line.strip() == coil and not inductor:
            out += [".subckt ind_ct xp tap xn",
                    "vp xp tap dc 0 sin(0 {amp / 2} {drive})",
                    "vn tap xn dc 0 sin(0 {amp / 2} {drive})",
                    ".ends"]
        elif line.lower().startswith(".include cells/"):
            out.append(f".include {os.path.join(setup.root, line.split()[1])}")
        else:
            out.append(line)
    return out


def band_lines(code, vdd):
    return [f"alter vb1 dc = {vdd if code[0] == '1' else 0}", f"alter vb0 dc = {vdd if code[1] == '1' else 0}"]


def enable_lines():
    return ["let high = @vsup[dc]", "alter ven_dc dc = $&high"]


def varloss_step_lines():
    """The probe finger's c-v step, kept in a shell variable so that it outlives resets."""
    return ["save v(varloss_p) v(varloss_n) @m.xvarloss_probe.msky130_fd_pr__pfet_01v8[cgg]", *step_lines(),
            "destroy all"]


def varloss_lines():
    """Body resistors of both varactors at the deck's present DC point.

    The deck quits before its analysis when one of the ten did not take its value, so that the
    point has no waveform. The save list is cleared at the end, because .noise writes no spectra
    while one is in place.
    """
    lines = ["save v(varloss_p) v(varloss_n)", "alter vvarloss_vtr dc = $varloss_vtr", "op",
             "let varloss_rbp = v(varloss_p)", "let varloss_rbn = v(varloss_n)", "let varloss_good = 0",
             "foreach varloss_r rbpb rbpd rbps rbdb rbsb"]
    for side, value in (("xvp", "varloss_rbp"), ("xvn", "varloss_rbn")):
        lines.append(f"alter @m.xdut.xcore.{side}.msky130_fd_pr__pfet_01v8[$varloss_r] = $&{value}")
    for side, value in (("xvp", "varloss_rbp"), ("xvn", "varloss_rbn")):
        lines.append(f"let varloss_good = varloss_good + "
                     f"(abs(@m.xdut.xcore.{side}.msky130_fd_pr__pfet_01v8[$varloss_r] / {value} - 1) lt 1e-4)")
    return lines + ["end", "if varloss_good ne 10",
                    "echo varloss: only $&varloss_good of the 10 body resistors took their value", "quit", "end",
                    "echo varloss_body_ohm $&varloss_rbp $&varloss_rbn", "delete all"]


def body_ohms(log, count):
    """The (xvp, xvn) body resistor values that a deck set, one pair a point; count pairs are needed."""
    pairs = []
    for line in log.splitlines():
        fields = line.split()
        if not fields or fields[0] != "varloss_body_ohm":
            continue
        try:
            pair = tuple(float(field) for field in fields[1:])
        except ValueError:
            raise SimulationError(f"garbled varactor loss line {line.strip()!r}")
        if len(pair) != 2 or not all(np.isfinite(value) and value > 0 for value in pair):
            raise SimulationError(f"garbled varactor loss line {line.strip()!r}")
        pairs.append(pair)
    if len(pairs) != count:
        raise SimulationError(f"varactor loss set at {len(pairs)} points, {count} expected")
    return pairs


def inductor(setup, frequency=2.44e9):
    """Series resistance and inductance of ind_ct end to end."""
    lines = [f".include {os.path.join(setup.root, 'cells', 'ind_ct.spice')}",
             "xind xp tap 0 ind_ct",
             "vdrive xp 0 dc 0 ac 1",
             ".control",
             f"ac lin 1 {frequency} {frequency}",
             "let impedance = -1 / i(vdrive)",
             "let series_ohm = real(impedance)",
             f"let series_h = imag(impedance) / (2 * pi * {frequency})",
             "print series_ohm series_h",
             ".endc"]
    return figures(setup.run("inductor", "ind_ct end to end", lines), ("series_ohm", "series_h"))


def tank(setup, points, drive):
    """Fundamental amplitude and admittance of the loaded core at each (code, vtune, amplitude) point."""
    lines = [".param en_at=1 amp=1 drive=2.44e9", *macro_lines(setup, inductor=False), "vtune vtune_src 0 0.9",
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", *varloss_step_lines()]
    stop = DRIVE_SETTLE + DRIVE_CYCLES / drive
    for index, (code, vtune, amplitude) in enumerate(points):
        lines += [f"alterparam amp = {amplitude}", f"alterparam drive = {drive}", "reset", *enable_lines(),
                  *band_lines(code, setup.vdd), f"alter vtune dc = {vtune}", *varloss_lines(),
                  "save v(xdut.xp) v(xdut.xn) i(v.xdut.xind.vp) i(v.xdut.xind.vn)",
                  f"tran 2p {stop * 1.02:.6g} {DRIVE_SETTLE * 0.9:.6g} 5p",
                  f"wrdata tank_{index}.dat v(xdut.xp) v(xdut.xn) i(v.xdut.xind.vp) i(v.xdut.xind.vn)",
                  "destroy all"]
    lines.append(".endc")
    log = setup.run("tank", "codrift-vco tank fixture, coil replaced by a sinusoidal drive", lines)
    body_ohms(log, len(points))

    results = []
    for index, point in enumerate(points):
        data = read_wrdata(setup.path(f"tank_{index}.dat"))
        # a source's branch current runs from its first node through it, so vp's is the negative of the load's
        results.append(admittance(data["time"], column(data, "xdut.xp"), column(data, "xdut.xn"),
                                  -column(data, "i(v.xdut.xind.vp)"), column(data, "i(v.xdut.xind.vn)"),
                                  drive, DRIVE_SETTLE, DRIVE_CYCLES))
    return results


def carrier(setup, code, vtunes):
    """Carrier of the whole macro at each vtune, each run from its own enabled DC point."""
    stop = CARRIER_START + (CARRIER_CYCLES + 2) / 2.2e9
    lines = [".param en_at=1", *macro_lines(setup), "vtune vtune_src 0 0.9",
             "* kick so that the start does not rest on numerical noise",
             "ikick xdut.xp xdut.xn pulse(0 200u 0.2n 20p 20p 100p 1)",
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", *varloss_step_lines()]
    # without a reset ngspice starts the next tran from the last one's end state, not from a DC point,
    # and a reset also undoes every alter, the varactor loss too
    for index, vtune in enumerate(vtunes):
        lines += ["reset", *enable_lines(), *band_lines(code, setup.vdd), f"alter vtune dc = {vtune}", *varloss_lines(),
                  "save v(xdut.xp) v(xdut.xn)",
                  f"tran 2p {stop:.6g} {CARRIER_START * 0.9:.6g} 5p",
                  f"wrdata carrier_{index}.dat v(xdut.xp) v(xdut.xn)", "destroy all"]
    lines.append(".endc")
    log = setup.run("carrier", "codrift-vco carrier against vtune, enabled at the dc point", lines)
    body_ohms(log, len(vtunes))

    results = []
    for index, vtune in enumerate(vtunes):
        data = read_wrdata(setup.path(f"carrier_{index}.dat"))
        diff = column(data, "xdut.xp") - column(data, "xdut.xn")
        results.append(carrier_frequency(data["time"], diff, CARRIER_START, CARRIER_CYCLES))
    return results


def noise_current(setup, frequency=2.44e9):
    """Equivalent noise current density across the tank at the enabled DC point, band 01, vtune 0.9 V."""
    lines = [".param en_at=1", *macro_lines(setup), "vtune vtune_src 0 0.9",
             "iprobe xdut.xp xdut.xn dc 0 ac 1",
             ".control", "set num_threads=1", *varloss_step_lines(), *enable_lines(), *band_lines("01", setup.vdd),
             *varloss_lines(), f"noise v(xdut.xp, xdut.xn) iprobe lin 1 {frequency} {frequency}",
             "setplot noise1",
             "let noise_current_a = inoise_spectrum",
             "print noise_current_a",
             ".endc"]
    log = setup.run("noise", "codrift-vco tank noise current at the enabled dc point", lines)
    body_ohms(log, 1)
    return figures(log, ("noise_current_a",))["noise_current_a"]


def core_balance(setup, step=0.02, body=0.2):
    """MP's and MN's DC currents with xp, xn and the tap held together at half of vcore.

    The tap is also held step above and below that, and MN's current is read again with the
    body at body. MP drives xp and MN sinks from xn, so the two ammeters read their drain currents.
    """
    lines = ["vsup vdd 0 {vdd}", "venb en_b 0 0", "vtune vtune 0 0.9",
             "vb0 bank0 0 {vdd}", "vb1 bank1 0 0", "vb0b bank0_b 0 0", "vb1b bank1_b 0 {vdd}",
             "vbody body 0 0", "vtap tap 0 {vdd / 2}", "vmp xp tap 0", "vmn tap xn 0",
             "xcore vdd 0 en_b vtune bank0 bank1 bank0_b bank1_b xp xn tap vcore body vco_core",
             ".control", "set num_threads=1", "op", "let half = v(vcore) / 2", "set half = $&half"]
    points = {"mid": (0, 0), "low": (-step, 0), "high": (step, 0), "body": (0, body)}
    for label, (offset, body_v) in points.items():
        lines += [f"let tap_v = $half + {offset}", "alter vtap dc = $&tap_v", f"alter vbody dc = {body_v}", "op",
                  f"let vcore_{label} = v(vcore)", f"let mp_{label} = i(vmp)", f"let mn_{label} = i(vmn)",
                  f"print vcore_{label} mp_{label} mn_{label}"]
    lines.append(".endc")
    log = setup.run("core", "vco_core drain currents with the tap held", lines)
    names = [f"{kind}_{label}" for label in points for kind in ("vcore", "mp", "mn")]
    values = figures(log, names)
    return {"vcore_v": values["vcore_mid"], "mp_a": values["mp_mid"], "mn_a": values["mn_mid"],
            "mp_slope_s": (values["mp_high"] - values["mp_low"]) / (2 * step),
            "mn_slope_s": (values["mn_high"] - values["mn_low"]) / (2 * step),
            "mn_body_s": (values["mn_body"] - values["mn_mid"]) / body}
