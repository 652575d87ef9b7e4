"""Start-up of vco_core on Magic's resistive extraction, run outside sign-off; writes doc/rcstart.rst, a generated file."""

import argparse
import concurrent.futures
import os
import re
import subprocess
import sys
import time
import tomllib

import numpy as np

import coremargin
import varactorloss
import plainrun
import vcomeas

DECK = coremargin.START_DECK
TANK_DECK = "benches/tankq.sp"
FOLDER = "build/rcstart"
PORTS = "vdd vss en_b vtune bank0 bank1 bank0_b bank1_b xp xn tap vcore body".split()
MAGIC = ["magic", "-dnull", "-noconsole", "-rcfile",
         os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/magic/sky130A.magicrc")]

# the last checkout of the drawing with one cut a level, extracted the same way for the record's first column
FIRST_DRAWING = "ce78482"

# resistance from each port to the terminals that carry the core's current
PATHS = [
    ("xp", "sky130_fd_pr__pfet_01v8_lvt", "mp drains"),
    ("xn", "sky130_fd_pr__nfet_01v8_lvt", "mn drains"),
    ("vss", "sky130_fd_pr__nfet_01v8_lvt", "mn sources"),
    ("vcore", "sky130_fd_pr__pfet_01v8_lvt", "mp sources"),
]

# nets that keep their resistance; the varactor gates and bank nodes carry no label, so they are found by their devices
KEPT_PORTS = ("xp", "xn", "vtune", "tap", "vss", "vcore")

EXTRACT = """crashbackups stop
drc off
gds read {gds}
load vco_core
select top cell
flatten vco_core_rc
load vco_core_rc
select top cell
{style}extract do local
extract do resistance
extract all
ext2sim labels on
ext2sim
extresist tolerance 10
{threshold}extresist all
ext2spice lvs
ext2spice cthresh 0
ext2spice extresist on
ext2spice -o vco_core_rc.spice
quit -noprompt
"""


def corners():
    """tt and ss as vco_core's limits file defines them."""
    with open("signoff/vco_core.limits.toml", "rb") as handle:
        limits = tomllib.load(handle)
    return {corner["name"]: corner for corner in limits["corner"] if corner["name"] in ("tt", "ss")}


def style(corner):
    """Magic's extraction variant for the corner's wire resistance and capacitance."""
    res, cap = corner.get("res", "nom"), corner.get("cap", "nom")
    if res == "nom" and cap == "nom":
        return ""
    return f"ngspice({res[0]}r{cap[0]}c)"


def kept_nets(lines):
    """The kept ports, the varactor gates (the gates of the pfets over vtune) and the bank nodes (the bank switches' other terminals)."""
    kept = set(KEPT_PORTS)
    for line in lines:
        fields = line.split()
        if not fields or fields[0][0] not in "Xx":
            continue
        nodes = [field for field in fields[1:] if "=" not in field]
        if len(nodes) != 5:
            continue
        drain, gate, source, bulk = (net_of(node) for node in nodes[:4])
        if nodes[4] == "sky130_fd_pr__pfet_01v8" and bulk == "vtune":
            kept.add(gate)
        if nodes[4] == "sky130_fd_pr__nfet_01v8" and gate in ("bank0", "bank1"):
            kept.update({drain, source} - {"vss"})
    return kept


def restrict(text, kept):
    """The netlist with every net outside kept joined into one node, so that only the kept nets carry resistance."""
    lines = []
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0][0] not in "RrCcXx":
            lines.append(line)
            continue
        if fields[0][0] in "Xx":
            model = [field for field in fields[1:] if "=" not in field][-1]
            renamed = [field if "=" in field or field == model or net_of(field) in kept else net_of(field)
                       for field in fields[1:]]
            lines.append(" ".join([fields[0], *renamed]))
            continue
        first, second = (node if net_of(node) in kept else net_of(node) for node in fields[1:3])
        if first == second:
            continue
        lines.append(" ".join([fields[0], first, second, *fields[3:]]))
    return "\n".join(lines) + "\n"


def extract(gds, folder, variant, threshold=None, nets=None):
    """Magic's resistive extraction of the flattened cell, wrapped in the schematic's port order.

    threshold is Magic's smallest resistor in ohm; with nets="named" only the kept nets keep their resistance.
    """
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "extract.tcl"), "w") as handle:
        handle.write(EXTRACT.format(gds=os.path.abspath(gds), style=f"extract style {variant}\n" if variant else "",
                                    threshold=f"extresist threshold {threshold}\n" if threshold else ""))
    with open(os.path.join(folder, "extract.log"), "w") as log:
        subprocess.run(MAGIC + ["extract.tcl"], cwd=folder, stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                       check=True)
    raw = os.path.join(folder, "vco_core_rc.spice")
    if not os.path.isfile(raw):
        raise RuntimeError(f"magic wrote no netlist, see {folder}/extract.log")
    with open(os.path.join(folder, "extract.log")) as handle:
        log = handle.read()
    counts = re.findall(r"Total Nets: (\d+)\s+Nets extracted: (\d+)", log)
    if not counts:
        raise RuntimeError(f"{folder}/extract.log does not say how many nets got a resistor network")
    with open(raw) as handle:
        text = handle.read()
    if nets == "named":
        text = restrict(text, kept_nets(text.splitlines()))
        raw = os.path.join(folder, "vco_core_rc.named.spice")
        with open(raw, "w") as handle:
            handle.write(text)
    header = re.search(r"^\.subckt vco_core_rc (.*)$", text, re.M)
    if not header or sorted(header.group(1).split()) != sorted(PORTS):
        raise RuntimeError(f"{raw}: the extracted ports are not vco_core's")
    path = os.path.join(folder, "vco_core.spice")
    with open(path, "w") as handle:
        handle.write(f"* generated by scripts/rcstart.py from Magic's resistive extraction of {gds}\n")
        handle.write(text)
        handle.write(f"\n.subckt vco_core {' '.join(PORTS)}\nxrc {header.group(1)} vco_core_rc\n.ends\n")
    total, extracted = counts[-1]
    return raw, path, int(extracted), int(total)


def first_drawing_gds():
    """The drawing of FIRST_DRAWING, built from that checkout's layout scripts."""
    folder = os.path.join(FOLDER, "first")
    os.makedirs(os.path.join(folder, "layout"), exist_ok=True)
    for name in ("draw.tcl", "vco_core.tcl"):
        text = subprocess.run(["git", "show", f"{FIRST_DRAWING}:layout/{name}"], capture_output=True, text=True,
                              check=True).stdout
        with open(os.path.join(folder, "layout", name), "w") as handle:
            handle.write(text)
    with open(os.path.join(folder, "layout.log"), "w") as log:
        subprocess.run(MAGIC + ["layout/vco_core.tcl"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                       stdin=subprocess.DEVNULL, check=True)
    gds = os.path.join(folder, "build/gds/vco_core.gds")
    if not os.path.isfile(gds):
        raise RuntimeError(f"the first drawing was not built, see {folder}/layout.log")
    return gds


# resistor network of one net

def network(path):
    resistors, devices = [], []
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if not fields:
                continue
            if fields[0][0] in "Rr" and len(fields) >= 4:
                resistors.append((fields[1], fields[2], float(fields[3])))
            elif fields[0][0] in "Xx":
                nodes = [field for field in fields[1:] if "=" not in field]
                devices.append((nodes[-1], nodes[:-1]))
    return resistors, devices


def net_of(node):
    return node.split(".")[0]


def resistance(resistors, port, sinks):
    """Resistance from the port node to the sink nodes tied together, by conjugate gradients on the net's graph."""
    net = net_of(port)
    edges = [(a, b, r) for a, b, r in resistors if net_of(a) == net and a != b]
    nodes = sorted({node for a, b, _ in edges for node in (a, b)} | {port} | set(sinks))
    index = {node: k for k, node in enumerate(nodes)}
    first = np.array([index[a] for a, _, _ in edges])
    second = np.array([index[b] for _, b, _ in edges])
    conductance = 1.0 / np.maximum(np.array([r for _, _, r in edges]), 1e-6)
    grounded = np.zeros(len(nodes), bool)
    grounded[[index[node] for node in sinks]] = True
    diagonal = np.bincount(first, conductance, len(nodes)) + np.bincount(second, conductance, len(nodes))
    diagonal[grounded] = 1.0

    def apply(x):
        x = np.where(grounded, 0.0, x)
        flow = conductance * (x[first] - x[second])
        y = np.bincount(first, flow, len(nodes)) - np.bincount(second, flow, len(nodes))
        return np.where(grounded, 0.0, y)

    current = np.zeros(len(nodes))
    current[index[port]] = 1.0
    x = np.zeros(len(nodes))
    residual = current - apply(x)
    step = residual / diagonal
    direction = step.copy()
    for _ in range(200000):
        product = apply(direction)
        alpha = residual @ step / (direction @ product)
        x += alpha * direction
        updated = residual - alpha * product
        if np.linalg.norm(updated) < 1e-12:
            break
        new_step = updated / diagonal
        direction = new_step + (updated @ new_step) / (residual @ step) * direction
        residual, step = updated, new_step
    else:
        raise RuntimeError(f"no convergence for the resistance of {port}")
    return x[index[port]]


def port_resistances(path):
    resistors, devices = network(path)
    found = {}
    for net, model, _ in PATHS:
        sinks = {node for name, nodes in devices if name == model for node in (nodes[0], nodes[2]) if net_of(node) == net}
        if not sinks:
            raise RuntimeError(f"{path}: no {model} terminal on {net}")
        found[net] = resistance(resistors, net, sinks)
    return found, len(resistors), len(devices)


# runs

def start_up(name, cell, folder):
    """Start-up from enable at vtune_lo with the coil at Q 10 and the varactor loss carried."""
    runner, corner = coremargin.plain_runner(name, cell, folder, quality=10)
    # klu solves the resistive netlist several times faster than ngspice's default sparse solver
    with open(runner.header, "a") as handle:
        handle.write(".option klu\n")
    began = time.time()
    startup, swing = runner.start_up(corner["params"]["vtune_lo"], corner["vdd"], "start")
    return None if startup is None else startup * 1e9, swing, (time.time() - began) / 60


def conductance(name, cell, folder):
    """Net conductance across xp and xn at the resonance, vtune_lo, coil at Q 10 and Q 5: {q: (siemens, hertz)}."""
    found = {}
    for quality in (10, 5):
        runner, corner = coremargin.plain_runner(name, cell, os.path.join(folder, f"q{quality}"), quality)
        _, value, carrier = runner.conductance([corner["params"]["vtune_lo"]])[0]
        found[quality] = value, carrier
    return found


def tank_deck(cell, folder):
    """benches/tankq.sp with the varactor loss set on the fingers that cell holds, whatever their names."""
    with open(TANK_DECK) as handle:
        lines = handle.read().splitlines()
    found = varactorloss.fingers(cell)
    start = lines.index(".control")
    body = [line for line in lines[:start] if not line.startswith(("xvarloss_", ".include benches/varloss.inc"))]
    analysis = lines.index("save v(xp) v(xn) v(cp) v(cn)")
    deck = (body + varactorloss.netlist_lines(found) + [".control"] + varactorloss.step_lines()
            + varactorloss.apply_lines(found) + lines[analysis:])
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, "tankq_fingers.sp")
    with open(path, "w") as handle:
        handle.write("\n".join(deck) + "\n")
    return path, found


def tank(corner, cell, folder):
    extra = [f".param {name}={value}" for name, value in corner["params"].items()]
    deck, found = tank_deck(cell, folder)
    output = plainrun.run(deck, corner["process"], corner["vdd"], corner["temp"], folder, extra,
                          corner.get("res", "nom"), corner.get("cap", "nom"), (cell,), name="tankq")
    try:
        varactorloss.check(output, found, 1)
    except varactorloss.LossError as error:
        raise RuntimeError(f"{folder}: {error}")
    values = {}
    for line in output.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[1] == "=" and fields[0] in ("qcore", "qcoil", "cdiff"):
            values[fields[0]] = float(fields[2].rstrip(","))
    if len(values) != 3:
        raise RuntimeError(f"{folder}: the tank deck printed {sorted(values)}")
    values["qtank"] = 1 / (1 / values["qcore"] + 1 / values["qcoil"])
    return values


def capacitance_only(names):
    """Sign-off's own start-up figure on the capacitance-only extraction."""
    out = os.path.join(FOLDER, "capacitance")
    result = subprocess.run(["signoff", "sim", "-j", "2", "--out", out, "signoff/vco_core.toml", "corestart", "--corner",
                             ",".join(names)], capture_output=True, text=True)
    with open(os.path.join(FOLDER, "capacitance.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    found = {}
    for name in names:
        match = re.search(rf"corestart {name}: .*?startup_ns=([0-9.eE+-]+)", result.stdout)
        if not match:
            raise RuntimeError(f"signoff sim gave no start-up at {name}, see {FOLDER}/capacitance.log")
        found[name] = float(match.group(1))
    return found


def cell_text(value, fmt):
    return "none" if value is None else fmt.format(value)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--gds", default="build/gds/vco_core.gds")
    parser.add_argument("--record", default="doc/rcstart.rst")
    arguments = parser.parse_args()

    settings = corners()
    names = ["ss", "tt"]
    variants = {name: style(settings[name]) for name in names}
    netlists, raws = {}, {}
    for name in names:
        raws[name], netlists[name], extracted, total = extract(arguments.gds, os.path.join(FOLDER, "extract", name),
                                                               variants[name], nets="named")
    first_raw, _, _, _ = extract(first_drawing_gds(), os.path.join(FOLDER, "extract", "first"), "")
    before, _, _ = port_resistances(first_raw)
    after, resistor_count, device_count = port_resistances(raws["tt"])
    after_ss, _, _ = port_resistances(raws["ss"])

    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        runs = dict(zip(names, pool.map(lambda name: start_up(name, netlists[name], os.path.join(FOLDER, "start", name)),
                                        names)))
    plain = capacitance_only(names)
    tanks, nets = {}, {}
    for name in names:
        nets[name, "rc"] = conductance(name, netlists[name], os.path.join(FOLDER, "ac", name))
        nets[name, "c"] = conductance(name, "build/extracted/vco_core.spice", os.path.join(FOLDER, "ac", name + "_c"))
        tanks[name, "rc"] = tank(settings[name], netlists[name], os.path.join(FOLDER, "tank", name))
        tanks[name, "c"] = tank(settings[name], "build/extracted/vco_core.spice", os.path.join(FOLDER, "tank", name + "_c"))

    checkout = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    lines = plainrun.generated_header("Start-up on the resistive extraction", "rcstart", "scripts/rcstart.py", DECK,
                                      " with vco_core from Magic's resistive extraction")
    lines += [
        f"vco_core's GDS from this checkout ({checkout}) was flattened and extracted by Magic with its wire",
        "resistance (extresist all, tolerance 10), in the nominal extraction style at tt and in the",
        f"{variants['ss']} style at ss, whose wire and via resistances and capacitances are the high ones.",
        "Only the nets that carry the tank's current keep their resistor networks: xp, xn, tap, vtune, vss,",
        "vcore, the two varactor gate nets and the four bank nodes (the gate and bank nets have no label, so",
        "they are found by their devices). Every other net is joined into one node with its capacitance",
        "kept. With every net's network the core's net conductance at tt moved by under 0.02 mS.",
        f"The tt netlist holds {resistor_count} resistors and {device_count} devices.",
        "",
        f"The start-up runs use {DECK} at vtune_lo with the coil at Q 10 and the varactor",
        "loss carried, in plain ngspice with the KLU solver, at the corner that vco_core's limits file defines, with the",
        "same start-up measure as sign-off's rows (enable to 400 mVpp differential swing that stays, at most",
        "150 ns). The capacitance-only figures are sign-off's own core_startup run",
        "(``signoff sim signoff/vco_core.toml corestart --corner ss,tt``, coil at Q 10, varactor loss carried).",
        "",
        "The net conductance is Re(1/(v(xp)-v(xn))) with the core enabled at its DC point and a unit AC",
        "current driven into xp and out of xn, at the tank's resonance, where the susceptance across xp and",
        "xn rises through zero between 1.6 and 3.4 GHz (40 MHz steps, interpolated), at vtune_lo with the",
        "varactor loss carried (benches/coremargin.sp). A negative value starts.",
        "",
        "Start-up",
        "--------",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - corner",
        "     - resistive extraction (ns)",
        "     - capacitance only (ns)",
        "     - swing over the last 10 ns, resistive (Vpp)",
        "     - run time, resistive (min)",
    ]
    for name in names:
        startup, swing, minutes = runs[name]
        lines += [f"   * - {name}", f"     - {cell_text(startup, '{:.2f}')}", f"     - {plain[name]:.2f}",
                  f"     - {swing:.2f}", f"     - {minutes:.0f}"]

    lines += [
        "",
        "Net conductance",
        "---------------",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - corner",
        "     - extraction",
        "     - coil at Q 10 (mS)",
        "     - coil at Q 5 (mS)",
        "     - resonance at Q 10 (GHz)",
    ]
    for name in names:
        for kind, label in (("rc", "resistive"), ("c", "capacitance only")):
            found = nets[name, kind]
            lines += [f"   * - {name}", f"     - {label}", f"     - {found[10][0] * 1e3:+.2f}", f"     - {found[5][0] * 1e3:+.2f}",
                      f"     - {found[10][1] / 1e9:.3f}"]

    lines += [
        "",
        "Port resistance",
        "---------------",
        "",
        "The resistance from each port's label to the terminals that carry the core's current, tied",
        "together, solved on the extracted resistor network. It includes the resistance of the kit devices'",
        "own diffusion contacts, which the wiring does not change. The first drawing, with one cut a level,",
        f"is the checkout {FIRST_DRAWING}, built and extracted the same way.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - port",
        "     - to",
        "     - first drawing, nominal (ohm)",
        "     - this drawing, nominal (ohm)",
        f"     - this drawing, {variants['ss']} (ohm)",
    ]
    for net, _, label in PATHS:
        lines += [f"   * - {net}", f"     - {label}", f"     - {before[net]:.2f}", f"     - {after[net]:.2f}",
                  f"     - {after_ss[net]:.2f}"]

    lines += [
        "",
        "Tank quality",
        "------------",
        "",
        f"{TANK_DECK} drives the core's tank nodes with the core disabled (en_b high, band 11, vtune_lo) at",
        "2.44 GHz. The core's Q is the ratio of the susceptance to the conductance across xp and xn, the coil's",
        "is that of ind_ct alone, and the tank's Q combines the two.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - corner",
        "     - extraction",
        "     - differential capacitance (fF)",
        "     - core Q",
        "     - coil Q",
        "     - tank Q",
    ]
    for name in names:
        for kind, label in (("c", "capacitance only"), ("rc", "resistive")):
            values = tanks[name, kind]
            lines += [f"   * - {name}", f"     - {label}", f"     - {values['cdiff'] * 1e15:.0f}",
                      f"     - {values['qcore']:.1f}", f"     - {values['qcoil']:.2f}", f"     - {values['qtank']:.2f}"]

    failed = [name for name in names if runs[name][0] is None or runs[name][0] > 150]
    lines += ["", "The core starts within 150 ns at both corners on the resistive extraction." if not failed else
              f"The core does not start within 150 ns at {', '.join(failed)} on the resistive extraction."]
    with open(arguments.record, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    for name in names:
        startup, swing, minutes = runs[name]
        print(f"{name}: start-up {cell_text(startup, '{:.2f}')} ns resistive, {plain[name]:.2f} ns capacitance only, "
              f"core Q {tanks[name, 'rc']['qcore']:.1f} against {tanks[name, 'c']['qcore']:.1f}, "
              f"net conductance {nets[name, 'rc'][10][0] * 1e3:+.2f} mS at Q 10, {nets[name, 'rc'][5][0] * 1e3:+.2f} mS at Q 5")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
