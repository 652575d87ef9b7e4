import collections
import os
import re
import sys

import numpy as np
import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import mergefingers  # noqa: E402
import plainrun  # noqa: E402

CORE = """vco_core, merged against unmerged extraction: enabled DC point, then a kick across the tank
.include cells/ind_ct.spice
vsup vdd 0 {vdd}
vvss vss 0 0
venb en_b 0 0
vb0 bank0 0 {bank_on}
vb1 bank1 0 {bank_on}
vb0b bank0_b 0 {bank_off}
vb1b bank1_b 0 {bank_off}
vtune vtune 0 0.9
vbody body 0 0.2
ikick xp xn pulse(0 200u 0 20p 20p 80p)
xdut vdd vss en_b vtune bank0 bank1 bank0_b bank1_b xp xn tap vcore body vco_core
xind xp tap xn ind_ct
.control
set wr_singlescale
set wr_vecnames
op
print all
{device_prints}
save v(xp) v(xn)
tran 2p 4n 0 2p
wrdata wave.dat v(xp) v(xn)
.endc
.end
"""

# the core is replaced by a plant that lowers the tap by half the body's rise, so the loop settles
# inside its linear window
LOOP = """sdc_loop, merged against unmerged extraction: loop closed on a plant, then a tap step
vsup vdd 0 {vdd}
vvss vss 0 0
vvcore vcore 0 1.775
von loop_on 0 {vdd}
vonb loop_on_b 0 0
vatb atb_on 0 0
vatbb atb_on_b 0 {vdd}
iib ib vss 10u
ra0 atb0 vss 10meg
ra1 atb1 vss 10meg
bplant plant vss v=0.8875-0.5*(v(body)-0.2)
vstep tap plant pwl(0 0 5n 0 5.5n 20m)
xdut vdd vss vcore tap body loop_on loop_on_b atb_on atb_on_b ib atb0 atb1 sdc_loop
.control
set wr_singlescale
set wr_vecnames
op
print all
{device_prints}
save v(body) v(tap) v(xdut.dm)
tran 0.1n 120n 0 0.1n
wrdata wave.dat v(body) v(tap) v(xdut.dm)
.endc
.end
"""

MOS = re.compile(r"sky130_fd_pr__\w*fet\w*")
RELATIVE = 0.005
# the loop regulates the tap to within a millivolt of half of vcore, so the merge must hold it far closer
TAP_OFFSET = 1e-4
FLOOR = {"current": 1e-15, "voltage": 1e-6}
WAVE_RELATIVE = 0.001


def mos_lines(path):
    """Name, nets and model of each MOS instance of a netlist, merged or not."""
    devices = []
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) > 5 and fields[0].lower().startswith("x") and MOS.fullmatch(fields[5]):
                devices.append((fields[0].lower(), *fields[1:6]))
    return devices


def finger_counts(path):
    """Fingers of each set of parallel devices, as m and as the kit's mult, which sets the mismatch."""
    counts = collections.defaultdict(lambda: [0, 0])
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) > 5 and fields[0].lower().startswith("x") and MOS.fullmatch(fields[5]):
                params = dict(field.lower().split("=", 1) for field in fields[6:] if "=" in field)
                key = (*sorted((fields[1], fields[3])), fields[2], fields[4], fields[5])
                counts[key][0] += int(float(params.get("m", "1")))
                counts[key][1] += int(float(params.get("mult", "1")))
    return {key: tuple(value) for key, value in counts.items()}


def tap_offset(point):
    if "tap" not in point or "vcore" not in point:
        pytest.fail("no tap or vcore in the operating point")
    return point["tap"] - point["vcore"] / 2


def device_prints(devices):
    return "\n".join(f"print @m.xdut.{name}.m{model}[{item}]" for name, *_, model in devices
                     for item in ("id", "ibd", "ibs"))


def simulate(deck, cell, netlist, folder):
    """Operating point and waveforms of one netlist of cell in the fixture deck, at tt."""
    devices = mos_lines(netlist)
    os.makedirs(folder)
    path = os.path.join(folder, "fixture.sp")
    with open(path, "w") as handle:
        handle.write(deck.replace("{device_prints}", device_prints(devices)))
    output = plainrun.run(path, "tt", "1.8", "27", folder, extra=[".option reltol=1e-4"], cells=[netlist], name=cell)
    values = {}
    for line in output.splitlines():
        match = re.fullmatch(r"(\S+) = (\S+)", line.strip())
        if match:
            values[match.group(1)] = float(match.group(2))
    point = {name: value for name, value in values.items() if not name.startswith("@") and "#" not in name}
    point.update({name: value for name, value in values.items() if name.endswith("#branch")})
    return point, group_currents(devices, values), np.loadtxt(os.path.join(folder, "wave.dat"), skiprows=1)


def group_currents(devices, values):
    """Channel and junction currents of each set of parallel devices, by the nets they reach.

    Devices with the same gate, body and model between the same two nets are one set, whatever
    their orientation, so fingers and merged devices can be compared. ngspice gives id in the
    direction of conduction, whichever terminal is the drain, and ibd and ibs at the terminals.
    """
    sums = collections.defaultdict(float)
    for name, drain, gate, source, body, model in devices:
        vector = f"@m.xdut.{name}.m{model}"
        first, second = sorted((drain, source))
        key = (first, second, gate, body, model)
        if first != second:
            sums[(*key, "channel")] += values[f"{vector}[id]"]
        sums[(*key, "junction", drain)] += values[f"{vector}[ibd]"]
        sums[(*key, "junction", source)] += values[f"{vector}[ibs]"]
    return dict(sums)


def differences(reference, merged, kind):
    """Entries that differ by more than the relative tolerance and the floor."""
    assert set(reference) == set(merged), f"entries differ: {sorted(set(reference) ^ set(merged))}"
    floor = FLOOR[kind]
    return [(name, reference[name], merged[name]) for name in sorted(reference, key=str)
            if abs(reference[name] - merged[name]) > RELATIVE * max(abs(reference[name]), abs(merged[name])) + floor]


def wave_differences(reference, merged, names):
    """Waveforms whose largest difference exceeds a small part of their own peak-to-peak."""
    time = np.linspace(0.0, min(reference[-1, 0], merged[-1, 0]), 4001)
    failed = []
    for column, name in enumerate(names, start=1):
        ours = np.interp(time, reference[:, 0], reference[:, column])
        theirs = np.interp(time, merged[:, 0], merged[:, column])
        worst = float(np.max(np.abs(ours - theirs)))
        if worst > WAVE_RELATIVE * np.ptp(ours) + FLOOR["voltage"]:
            failed.append((name, worst, float(np.ptp(ours))))
    return failed


def split(point):
    """Node voltages and source and inductor currents of an operating point."""
    voltages = {name: value for name, value in point.items() if not name.endswith("#branch")}
    return voltages, {name: value for name, value in point.items() if name.endswith("#branch")}


def extraction(cell):
    path = os.path.join(ROOT, "build", "extracted", f"{cell}.spice")
    if not os.path.exists(path):
        pytest.fail(f"{path} is missing; make test extracts it")
    return path


def drawn(path, folder):
    """The extraction with each finger on its own line and Magic's tap area taken off, as the merge does."""
    with open(path) as handle:
        lines = mergefingers.drawn_junctions(mergefingers.logical_lines(handle.readlines()))
    target = os.path.join(folder, os.path.basename(path))
    with open(target, "w") as handle:
        handle.writelines(lines)
    return target


def check_equivalence(cell, deck, waves, tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    extracted = extraction(cell)
    unmerged = drawn(extracted, str(tmp_path))
    merged = str(tmp_path / f"{cell}.merged.spice")
    assert mergefingers.main(["mergefingers.py", extracted, merged]) == 0
    fingers = finger_counts(unmerged)
    assert fingers and all(count == (count[0], count[0]) for count in fingers.values())
    assert finger_counts(merged) == fingers

    point, currents, wave = simulate(deck, cell, unmerged, str(tmp_path / "unmerged"))
    merged_point, merged_currents, merged_wave = simulate(deck, cell, merged, str(tmp_path / "merged"))

    voltages, port_currents = split(point)
    merged_voltages, merged_port_currents = split(merged_point)
    assert voltages and port_currents and currents
    assert differences(voltages, merged_voltages, "voltage") == []
    assert differences(port_currents, merged_port_currents, "current") == []
    assert differences(currents, merged_currents, "current") == []
    assert wave_differences(wave, merged_wave, waves) == []
    return point, merged_point


@pytest.mark.parametrize("banks", ["on", "off"])
def test_vco_core_merged_holds_dc_point_and_start_up(tmp_path, monkeypatch, banks):
    levels = {"on": ("{vdd}", "0"), "off": ("0", "{vdd}")}[banks]
    deck = CORE.replace("{bank_on}", levels[0]).replace("{bank_off}", levels[1])
    point, merged_point = check_equivalence("vco_core", deck, ("xp", "xn"), tmp_path, monkeypatch)
    assert abs(tap_offset(point) - tap_offset(merged_point)) <= TAP_OFFSET


def test_sdc_loop_merged_holds_dc_point_and_tap_step(tmp_path, monkeypatch):
    check_equivalence("sdc_loop", LOOP, ("body", "tap", "dm"), tmp_path, monkeypatch)
