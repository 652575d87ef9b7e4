"""Derived figures of the codrift-vco benches.

Each bench writes its waveforms with ngspice's wrdata (single time scale,
vector names on the first line) into its run folder, and this module prints
the figures as `name = value`.  Every measure raises MeasureError when its
input is missing, garbled or does not hold the event it looks for, so a run
that cannot be judged fails instead of reading as zero.
"""

import math
import os
import sys

import numpy as np


class MeasureError(Exception):
    pass


class NotSettled(MeasureError):
    """The run measured well, but its final value was still moving."""


# lumped tank of ind_ct, differential
TANK_Q = 10.0
TANK_L = 4e-9


# waveform files

def read_wrdata(path):
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        header = handle.readline().split()
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number in {line.strip()!r}")
            if len(values) != len(header):
                raise MeasureError(f"{path}:{number}: {len(values)} columns, header has {len(header)}")
            rows.append(values)
    if len(header) < 2 or not rows:
        raise MeasureError(f"{path}: no data")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: value is not finite")
    step = np.diff(table[:, 0])
    if np.any(step < 0):
        raise MeasureError(f"{path}: time runs backwards")
    # ngspice repeats a time point at some breakpoints
    table = table[np.concatenate(([True], step > 0))]
    columns = {name: table[:, index] for index, name in enumerate(header)}
    columns["time"] = columns[header[0]]
    return columns


def column(data, name):
    for key in (name, f"v({name})", name.lower()):
        if key in data:
            return data[key]
    raise MeasureError(f"no vector {name}")


# crossings and frequency

def crossings(time, value, level, edge="rise"):
    below = value < level
    if edge == "rise":
        index = np.nonzero(below[:-1] & ~below[1:])[0]
    elif edge == "fall":
        index = np.nonzero(~below[:-1] & below[1:])[0]
    else:
        raise MeasureError(f"unknown edge {edge}")
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency(time, value, level=0.0, start=None, stop=None, min_cycles=4):
    edges = crossings(time, value, level)
    if start is not None:
        edges = edges[edges >= start]
    if stop is not None:
        edges = edges[edges <= stop]
    if len(edges) < min_cycles + 1:
        raise MeasureError(f"only {len(edges)} rising edges in the window")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def slopes(x, y):
    """Midpoints and slopes between adjacent points, x rising."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if len(x) < 2 or len(x) != len(y):
        raise MeasureError("slopes need two or more matching points")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasureError("point is not finite")
    if np.any(np.diff(x) <= 0):
        raise MeasureError("points are not in rising order")
    return (x[1:] + x[:-1]) / 2, np.diff(y) / np.diff(x)


def unity_crossing(freq, gain_db, phase_deg):
    """First fall of the loop gain through 0 dB, on log frequency, and the phase margin there.

    The phase is that of the loop gain taken positive at dc for negative feedback, so the margin
    is 180 degrees plus the phase at the crossing.
    """
    f = np.asarray(freq, dtype=float)
    g = np.asarray(gain_db, dtype=float)
    p = np.asarray(phase_deg, dtype=float)
    if len(f) < 2 or len(g) != len(f) or len(p) != len(f):
        raise MeasureError("loop gain needs two or more matching points")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(g)) and np.all(np.isfinite(p))):
        raise MeasureError("loop gain point is not finite")
    if np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise MeasureError("frequencies are not positive and rising")
    falls = np.nonzero((g[:-1] >= 0) & (g[1:] < 0))[0]
    if len(falls) == 0:
        raise MeasureError("loop gain never falls through 0 dB")
    k = falls[0]
    x = g[k] / (g[k] - g[k + 1])
    crossing = math.exp(math.log(f[k]) + x * (math.log(f[k + 1]) - math.log(f[k])))
    return crossing, 180 + p[k] + x * (p[k + 1] - p[k])


def window_mask(time, start, stop):
    mask = (time >= start) & (time <= stop)
    if np.count_nonzero(mask) < 2:
        raise MeasureError(f"no samples between {start} and {stop}")
    return mask


def cycle_average(time, value, reference, start, stop):
    """Mean of value over whole cycles of reference inside the window."""
    edges = crossings(time, reference, 0.0)
    edges = edges[(edges >= start) & (edges <= stop)]
    if len(edges) < 2:
        raise MeasureError("fewer than two carrier edges for a cycle average")
    mask = window_mask(time, edges[0], edges[-1])
    return np.trapezoid(value[mask], time[mask]) / (time[mask][-1] - time[mask][0])


# figures

def div_ratio(time, carrier, divided, start, stop, threshold):
    f_carrier = frequency(time, carrier, 0.0, start, stop)
    f_divided = frequency(time, divided, threshold, start, stop, min_cycles=3)
    return f_carrier / f_divided


def startup_time(time, diff, enable, threshold, swing_pp=0.4, edge="rise"):
    """Enable edge to the carrier cycle from which the differential swing stays at swing_pp."""
    t_enable = crossings(time, enable, threshold, edge)
    if len(t_enable) == 0:
        raise MeasureError(f"enable has no {edge} edge")
    t_enable = t_enable[0]
    mask = time >= t_enable
    t, v = time[mask], diff[mask]
    slope = np.sign(np.diff(v))
    turn = np.nonzero(slope[:-1] * slope[1:] < 0)[0] + 1
    if len(turn) < 2:
        raise MeasureError("no oscillation after enable")
    extremes = v[turn]
    swings = np.abs(np.diff(extremes))
    if swings[-1] < swing_pp:
        raise MeasureError(f"swing does not stay at {swing_pp} V")
    # a kick from the enable edge can exceed the swing once and decay, so take the last short cycle
    short = np.nonzero(swings < swing_pp)[0]
    first = short[-1] + 1 if len(short) else 0
    return t[turn[first + 1]] - t_enable


def peak(time, value, start, stop):
    mask = window_mask(time, start, stop)
    return float(np.max(value[mask]))


def peak_to_peak(time, value, start, stop):
    mask = window_mask(time, start, stop)
    return float(np.max(value[mask]) - np.min(value[mask]))


def imbalance_pct(swing_p, swing_n):
    mean = (swing_p + swing_n) / 2
    if mean <= 0:
        raise MeasureError("no swing")
    return 100 * abs(swing_p - swing_n) / mean


def running_mean(time, value, width):
    """Mean of value over the preceding width, to strip carrier ripple."""
    area = np.concatenate(([0.0], np.cumsum(np.diff(time) * (value[1:] + value[:-1]) / 2)))
    start = np.maximum(time - width, time[0])
    span = time - start
    span[span == 0] = 1.0
    mean = (area - np.interp(start, time, area)) / span
    mean[time - time[0] < width] = value[time - time[0] < width]
    return mean


def cycle_means(time, value, reference):
    """Mean of value over each whole cycle of reference, at the cycle's middle."""
    edges = crossings(time, reference, 0.0)
    if len(edges) < 2:
        raise MeasureError("fewer than two carrier edges for cycle means")
    area = np.concatenate(([0.0], np.cumsum(np.diff(time) * (value[1:] + value[:-1]) / 2)))
    at_edges = np.interp(edges, time, area)
    return (edges[1:] + edges[:-1]) / 2, np.diff(at_edges) / np.diff(edges)


def settle_time(time, value, reference, enable, threshold, band, final_window=100e-9, flatness=1e-3,
                time_constant=0.8e-6, least_move=None):
    """Enable edge to the last time value leaves +-band around its final value.

    value is averaged over whole cycles of reference first. The final value is the mean of the
    last final_window, which must be flat within flatness. Flatness is judged against the slowest
    node's time constant, the varactor bias's 0.6 to 0.8 us: a tail that slow hardly moves within
    the window, yet still has its slope times time_constant to go, so that remainder, taken from a
    straight line fitted over the window, must be within flatness too. A value that ends within
    least_move (band unless given) of where it stood at the edge never moved, as with a hold that
    never releases, and is refused rather than read as settled at once.
    """
    t_enable = crossings(time, enable, threshold)
    if len(t_enable) == 0:
        raise MeasureError("enable never rises")
    t_enable = t_enable[0]
    if time[-1] - t_enable < 2 * final_window:
        raise MeasureError("run shorter than twice the final window")
    middle, means = cycle_means(time, value, reference)
    final_mask = middle >= time[-1] - final_window
    if np.count_nonzero(final_mask) < 2 or middle[final_mask][0] > time[-1] - 0.9 * final_window:
        raise MeasureError("no carrier over the final window")
    final = np.mean(means[final_mask])
    drift = np.ptp(means[final_mask])
    if drift > flatness:
        raise NotSettled(f"not settled: {1e3 * drift:.2f} mV over the last {1e9 * final_window:.0f} ns")
    slope = np.polyfit(middle[final_mask] - time[-1], means[final_mask], 1)[0]
    remainder = abs(slope) * time_constant
    if remainder > flatness:
        raise NotSettled(f"not settled: a tail of {1e3 * remainder:.2f} mV still to go at a time constant "
                         f"of {1e9 * time_constant:.0f} ns")

    after = np.nonzero(middle >= t_enable)[0]
    if len(after) == 0:
        raise MeasureError("no carrier after the edge")
    start = means[after[0]]
    least_move = band if least_move is None else least_move
    if abs(final - start) <= least_move:
        raise MeasureError(f"never moved: {1e3 * (final - start):.2f} mV from its start, within "
                           f"{1e3 * least_move:.0f} mV")
    outside = np.nonzero(np.abs(means - final) > band)[0]
    return middle[outside[-1] + 1] - t_enable


def body_peak(time, value, reference, start, final_window=100e-9, flatness=1e-3, time_constant=0.8e-6):
    """Highest value from start to the end of the run, ripple included.

    The peak is located on the whole-cycle means of value. A peak in the final window is refused,
    because the run may end before value turns, unless that window is flat by the rule of
    settle_time, in which case value has reached its final level without overshoot.
    """
    middle, means = cycle_means(time, value, reference)
    after = middle >= start
    late = middle >= time[-1] - final_window
    if np.count_nonzero(after & ~late) < 1 or np.count_nonzero(late) < 2:
        raise MeasureError("no carrier before or over the final window")
    highest = np.nonzero(after)[0][np.argmax(means[after])]
    if late[highest]:
        drift = np.ptp(means[late])
        remainder = abs(np.polyfit(middle[late] - time[-1], means[late], 1)[0]) * time_constant
        if max(drift, remainder) > flatness:
            raise MeasureError(f"peak in the last {1e9 * final_window:.0f} ns of the run, where the value still "
                               f"moves {1e3 * drift:.2f} mV with a tail of {1e3 * remainder:.2f} mV to go")
    return peak(time, value, start, time[-1])


def ring_ratio(time, value, start, final_window, ripple_window=2e-9, floor=5e-3):
    """First overshoot of value above its final mean after start, and the second over the first.

    A step into a well-damped loop overshoots once at most, so the ratio is near zero; a ringing
    loop gives a second peak of a sizeable fraction of the first. The carrier ripple is averaged
    out first, and an overshoot under floor counts as none.
    """
    value = running_mean(time, value, ripple_window)
    final = np.mean(value[window_mask(time, time[-1] - final_window, time[-1])])
    v = value[time >= start] - final
    if len(v) < 3:
        raise MeasureError("no samples after the step")
    first = int(np.argmax(v))
    overshoot = float(v[first])
    if overshoot <= floor:
        return max(overshoot, 0.0), 0.0, final
    below = np.nonzero(v[first:] < 0)[0]
    if len(below) == 0:
        return overshoot, 0.0, final
    rest = v[first + below[0]:]
    return overshoot, max(float(np.max(rest)), 0.0) / overshoot, final


def coverage_margin(bands, low=2400e6, high=2483.5e6):
    """Margin of each band's range beyond low and high; the best band's margin."""
    if not bands:
        raise MeasureError("no bands")
    margins = {}
    for code, freqs in bands.items():
        if len(freqs) < 2:
            raise MeasureError(f"band {code}: fewer than two tuning points")
        margins[code] = min(low - min(freqs), max(freqs) - high)
    best = max(margins, key=margins.get)
    return margins[best], best, margins


def kvco_ratio(vtune, freqs):
    v = np.asarray(vtune, dtype=float)
    f = np.asarray(freqs, dtype=float)
    if len(v) < 3 or len(v) != len(f):
        raise MeasureError("kvco needs three or more matching points")
    order = np.argsort(v)
    kvco = np.diff(f[order]) / np.diff(v[order])
    if np.any(kvco <= 0) or np.any(~np.isfinite(kvco)):
        raise MeasureError("frequency does not rise monotonically with vtune")
    return float(np.max(kvco) / np.min(kvco)), kvco


def drift_pct(freqs):
    f = np.asarray(freqs, dtype=float)
    if len(f) < 2 or np.any(f <= 0):
        raise MeasureError("drift needs two positive frequencies")
    return 100 * (np.max(f) - np.min(f)) / np.min(f)


def leeson_dbc(offset, carrier, amplitude, noise_current, quality, inductance, kelvin):
    """Leeson estimate of single-sideband phase noise in dBc/Hz.

    The noise factor is the tank's total equivalent noise current over that of its own
    loss alone, and the carrier power is that of the differential amplitude in the same loss.
    """
    if min(offset, carrier, amplitude, noise_current, quality, inductance, kelvin) <= 0:
        raise MeasureError("leeson inputs must be positive")
    boltzmann = 1.380649e-23
    parallel = quality * 2 * math.pi * carrier * inductance
    factor = noise_current ** 2 / (4 * boltzmann * kelvin / parallel)
    power = amplitude ** 2 / (2 * parallel)
    ratio = 2 * factor * boltzmann * kelvin / power * (1 + (carrier / (2 * quality * offset)) ** 2)
    return 10 * math.log10(ratio), factor


# bench scripts

def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    return folder


def log_figures(path, prefix):
    """`name = value` lines of the deck's own log whose name starts with prefix (a string or a tuple)."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    figures = {}
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            if not line.startswith(prefix):
                continue
            fields = line.split()
            if len(fields) != 3 or fields[1] != "=":
                raise MeasureError(f"{path}:{number}: expected name = value")
            try:
                value = float(fields[2])
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number in {line.strip()!r}")
            if not math.isfinite(value) or value <= 0:
                raise MeasureError(f"{path}:{number}: {fields[0]} is not a positive value")
            figures[fields[0]] = value
    if not figures:
        raise MeasureError(f"{path}: no {prefix} figures")
    return figures


def emit(name, value):
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not finite")
    print(f"{name} = {value:.6g}")


def vdd_now():
    return float(os.environ.get("SIGNOFF_VDD", "1.8"))


def bench_function(folder):
    vdd = vdd_now()
    data = read_wrdata(os.path.join(folder, "function_normal.dat"))
    t = data["time"]
    diff = column(data, "xdut.xp") - column(data, "xdut.xn")
    stop = t[-1]
    emit("div_ratio", div_ratio(t, diff, column(data, "div16"), stop - 100e-9, stop, vdd / 2))
    current = -column(data, "vsup#branch")
    mask = window_mask(t, stop - 100e-9, stop)
    power = vdd * np.trapezoid(current[mask], t[mask]) / (t[mask][-1] - t[mask][0])
    emit("power_mw", power * 1e3)
    emit("carrier_mhz", frequency(t, diff, 0.0, stop - 100e-9, stop) / 1e6)

    data = read_wrdata(os.path.join(folder, "function_test.dat"))
    t = data["time"]
    diff = column(data, "xdut.xp") - column(data, "xdut.xn")
    emit("div_ratio_test", div_ratio(t, diff, column(data, "div16"), t[-1] - 100e-9, t[-1], vdd / 2))


# last part of a divider chain run, after its bias has settled
DIVIDER_WINDOW = 35e-9


def divider_path_state(data, vdd):
    """Carrier over div16 and the converter's amp node range over the last window of a run.

    With fewer than four div16 edges the window's carrier cycles stand in for the ratio, a lower bound.
    """
    t = data["time"]
    stop = t[-1]
    start = stop - DIVIDER_WINDOW
    f_carrier = frequency(t, column(data, "xp") - column(data, "xn"), 0.0, start, stop)
    edges = crossings(t, column(data, "div16"), vdd / 2)
    edges = edges[(edges >= start) & (edges <= stop)]
    if len(edges) >= 4:
        ratio = f_carrier * (edges[-1] - edges[0]) / (len(edges) - 1)
    else:
        ratio = f_carrier * DIVIDER_WINDOW
    amp = column(data, "xdut.xc2c.amp")[window_mask(t, start, stop)]
    return ratio, len(edges), float(np.min(amp)), float(np.max(amp))


def bench_divpath(folder):
    vdd = vdd_now()
    data = read_wrdata(os.path.join(folder, "divpath.dat"))
    ratio, edges, amp_low, amp_high = divider_path_state(data, vdd)
    if edges < 4:
        print(f"divpath: {edges} div16 edges in the last {DIVIDER_WINDOW * 1e9:g} ns; div_ratio is a lower bound")
    emit("div_ratio", ratio)
    emit("amp_low_v", amp_low)
    emit("amp_high_v", amp_high)
    t = data["time"]
    emit("half_cmos_high_v", peak(t, column(data, "xdut.half_cmos"), t[-1] - DIVIDER_WINDOW, t[-1]))


def bench_c2coffset(folder):
    vdd = vdd_now()
    # ngspice reads a dot after a variable as part of its name, so the files have no extension
    names = [name for name in os.listdir(folder) if name.startswith("c2coffset_mv")]
    if not names:
        raise MeasureError(f"{folder}: no c2coffset runs")
    steps = {}
    for name in names:
        try:
            offset = int(name[len("c2coffset_mv"):])
        except ValueError:
            raise MeasureError(f"{name}: not an offset in mV")
        steps[offset] = divider_path_state(read_wrdata(os.path.join(folder, name)), vdd)
    if 0 not in steps:
        raise MeasureError("no run at zero offset")
    good = {offset: 15.9 <= ratio <= 16.1 for offset, (ratio, _, _, _) in steps.items()}
    for offset in sorted(steps):
        ratio, edges, amp_low, amp_high = steps[offset]
        verdict = "divides" if good[offset] else f"stops ({edges} div16 edges)"
        print(f"c2coffset: {offset:+5d} mV  div_ratio {ratio:8.3f}  amp {amp_low:.3f} to {amp_high:.3f} V  {verdict}")
    if not good[0]:
        raise MeasureError("the path does not divide at zero offset")
    emit("offset_low_mv", dividing_reach(sorted((o for o in steps if o < 0), reverse=True), good))
    emit("offset_high_mv", dividing_reach(sorted(o for o in steps if o > 0), good))


def dividing_reach(offsets, good):
    """Last of offsets, taken outward from zero, before the first that does not divide; 0 if none."""
    reach = 0
    for offset in offsets:
        if not good[offset]:
            break
        reach = offset
    return reach


def settled_body(data, edge):
    """Peak of the body from the edge, and the edge to its settling within 5 mV of a flat final value."""
    t = data["time"]
    body = column(data, "xdut.body")
    diff = column(data, "xdut.xp") - column(data, "xdut.xn")
    start = crossings(t, edge, vdd_now() / 2)
    if len(start) != 1:
        raise MeasureError(f"{len(start)} edges, expected one")
    # a body held at vss still rises by the ota's current through the hold, about 10 mV, so it counts as
    # released only past twice the test-mode body limit
    settle = settle_time(t, body, diff, edge, vdd_now() / 2, 5e-3, least_move=0.02)
    return body_peak(t, body, diff, start[0]), settle


def bench_startup(folder):
    vdd = vdd_now()
    runs = {end: read_wrdata(os.path.join(folder, f"startup_{end}.dat")) for end in ("low", "high")}
    for end, data in runs.items():
        diff = column(data, "xdut.xp") - column(data, "xdut.xn")
        emit(f"vtune_{end}_ns", startup_time(data["time"], diff, column(data, "en"), vdd / 2) * 1e9)

    # a body that has not settled leaves its own figures out, so that their row fails and the start-up rows stand
    body_peak = []
    for end, data in runs.items():
        try:
            highest, settle = settled_body(data, column(data, "en"))
        except MeasureError as error:
            print(f"vcomeas: startup: vtune {end}: {error}", file=sys.stderr)
            return
        emit(f"settle_{end}_ns", settle * 1e9)
        body_peak.append(highest)
    emit("body_peak_v", max(body_peak))


def bench_testexit(folder):
    data = read_wrdata(os.path.join(folder, "testexit.dat"))
    # the loop closes on the falling edge of test
    highest, settle = settled_body(data, vdd_now() - column(data, "test"))
    emit("body_peak_exit_v", highest)
    emit("settle_exit_ns", settle * 1e9)


def bench_corestart(folder):
    data = read_wrdata(os.path.join(folder, "corestart.dat"))
    diff = column(data, "xp") - column(data, "xn")
    emit("startup_ns", startup_time(data["time"], diff, column(data, "en_b"), vdd_now() / 2, edge="fall") * 1e9)


def bench_tuning(folder):
    figures = log_figures(os.path.join(folder, "run.log"), "f_band")
    bands = {}
    for key, value in figures.items():
        code = key[len("f_band_lo"):]
        if key[:len("f_band_lo")] not in ("f_band_lo", "f_band_hi") or len(code) != 2 or set(code) - set("01"):
            raise MeasureError(f"unexpected figure {key}")
        bands.setdefault(code, []).append(value)
    best, code, margins = coverage_margin(bands)
    for each in sorted(margins):
        emit(f"margin_band{each}_mhz", margins[each] / 1e6)
        emit(f"range_band{each}_pct", 100 * (max(bands[each]) / min(bands[each]) - 1))
    emit("best_band", float(int(code, 2)))
    emit("coverage_margin_mhz", best / 1e6)


def bench_kvco(folder):
    figures = log_figures(os.path.join(folder, "run.log"), "f_mv")
    points = [(float(key[len("f_mv"):]) / 1000, value) for key, value in figures.items()]
    ratio, kvco = kvco_ratio([p[0] for p in points], [p[1] for p in points])
    emit("kvco_max_mhz_per_v", float(np.max(kvco)) / 1e6)
    emit("kvco_min_mhz_per_v", float(np.min(kvco)) / 1e6)
    emit("kvco_ratio", ratio)


def bench_tempco(folder):
    figures = log_figures(os.path.join(folder, "run.log"), "f_temp")
    if len(figures) != 2:
        raise MeasureError("expected frequencies at two temperatures")
    emit("drift_pct", drift_pct(list(figures.values())))


def tap_offset_mv(data, start, stop):
    """Tap minus half of vcore, in mV, averaged over whole carrier cycles of the window."""
    offset = column(data, "xdut.tap") - column(data, "xdut.vcore") / 2
    return 1e3 * cycle_average(data["time"], offset, column(data, "xdut.xp") - column(data, "xdut.xn"), start, stop)


def tank_state(data, window=20e-9):
    """Swings, imbalance and tap offset from half of vcore (mV) over the last window of a run."""
    t = data["time"]
    stop = t[-1]
    swing_p = peak_to_peak(t, column(data, "xdut.xp"), stop - window, stop)
    swing_n = peak_to_peak(t, column(data, "xdut.xn"), stop - window, stop)
    return swing_p, swing_n, imbalance_pct(swing_p, swing_n), tap_offset_mv(data, stop - window, stop)


def bench_imbalance(folder):
    _, _, imbalance, offset = tank_state(read_wrdata(os.path.join(folder, "imbalance_test.dat")))
    emit("imbalance_test_pct", imbalance)
    emit("tap_offset_test_mv", offset)

    data = read_wrdata(os.path.join(folder, "imbalance.dat"))
    t = data["time"]
    stop = t[-1]
    swing_p, swing_n, imbalance, offset = tank_state(data)
    body = column(data, "xdut.body")
    emit("swing_p_v", swing_p)
    emit("swing_n_v", swing_n)
    emit("imbalance_pct", imbalance)
    emit("tap_offset_mv", offset)
    emit("body_rest_v", cycle_average(t, body, column(data, "xdut.xp") - column(data, "xdut.xn"), stop - 20e-9, stop))
    highest, settle = settled_body(data, column(data, "en"))
    emit("body_peak_v", highest)
    emit("settle_ns", settle * 1e9)


def bench_clampstep(folder):
    data = read_wrdata(os.path.join(folder, "clampstep.dat"))
    t = data["time"]
    steps = crossings(t, column(data, "tap_in") - column(data, "tap"), 0.05)
    if len(steps) != 1:
        raise MeasureError(f"{len(steps)} tap steps, expected one")
    overshoot, ratio, final = ring_ratio(t, column(data, "body"), steps[0], 50e-9)
    emit("body_final_v", final)
    emit("overshoot_mv", overshoot * 1e3)
    emit("ring_ratio", ratio)


def bench_noise(folder):
    names = ("carrier_hz", "amplitude_diff_v", "noise_current_a")
    figures = log_figures(os.path.join(folder, "run.log"), names)
    missing = [name for name in names if name not in figures]
    if missing:
        raise MeasureError(f"no {', '.join(missing)} in the log")
    kelvin = 273.15 + float(os.environ.get("SIGNOFF_TEMP", "27"))
    phase_noise, factor = leeson_dbc(1e6, figures["carrier_hz"], figures["amplitude_diff_v"],
                                     figures["noise_current_a"], TANK_Q, TANK_L, kelvin)
    emit("noise_factor", factor)
    emit("pn_1mhz_dbc", phase_noise)


BENCHES = {
    "divpath": bench_divpath,
    "c2coffset": bench_c2coffset,
    "noise": bench_noise,
    "function": bench_function,
    "startup": bench_startup,
    "corestart": bench_corestart,
    "tuning": bench_tuning,
    "kvco": bench_kvco,
    "tempco": bench_tempco,
    "imbalance": bench_imbalance,
    "testexit": bench_testexit,
    "clampstep": bench_clampstep,
}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: vcomeas.py {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        BENCHES[argv[1]](run_folder())
    except MeasureError as error:
        print(f"vcomeas: {argv[1]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
