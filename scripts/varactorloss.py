"""The drawn varactors' loss as the core's command benches carry it.

The loss model (model/varactor.py, doc/varactor.rst) is evaluated inside ngspice by benches/varloss.inc
at the enabled core's operating point, and every varactor finger's five body resistors are set to its
value with alter. A finger of a merged netlist (m fingers in one instance) and a finger of Magic's own
netlist take the same value, because the kit's body network is divided by m.
"""

import os
import re
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from model import varactor  # noqa: E402

PARAMETERS = ("rbpb", "rbpd", "rbps", "rbdb", "rbsb")
MODEL = "sky130_fd_pr__pfet_01v8"
INCLUDE = os.path.join(ROOT, "benches", "varloss.inc")
SIDES = {"vgp": "p", "vgn": "n"}
GOOD = re.compile(r"^varloss_good = (\S+)$", re.M)
BODY = re.compile(r"^varloss_body_ohm = (\S+) (\S+)$", re.M)


class LossError(Exception):
    pass


def net(node):
    """The net of a node of a resistive extraction, whose pieces are named NET__* or NET.*"""
    return node.split("__")[0].split(".")[0]


def fingers(netlist, top="vco_core", deck="xdut"):
    """(path below top, side, gate node, well node) of every varactor finger: a pfet_01v8 whose body is on vtune.

    Nodes are given as the deck sees them: top is instanced as deck, whose ports join nets of the same names.
    """
    cells, ports, name = {}, {}, None
    with open(netlist) as handle:
        for line in handle:
            fields = line.split(" $")[0].split()
            if not fields:
                continue
            word = fields[0].lower()
            if word == ".subckt" and len(fields) > 1:
                name = fields[1]
                cells[name] = []
                ports[name] = [field for field in fields[2:] if "=" not in field]
            elif word.startswith(".ends"):
                name = None
            elif name and word[0] == "x":
                nodes = [field for field in fields[1:] if "=" not in field]
                cells[name].append((word, nodes[:-1], nodes[-1]))
    if top not in cells:
        raise LossError(f"{netlist}: no subcircuit {top}")

    def walk(cell, prefix, depth, outside):
        def seen(node):
            return outside.get(node, f"{deck}.{prefix}{node}")

        found = []
        for instance, nodes, model in cells[cell]:
            if model == MODEL and len(nodes) == 4 and net(nodes[3]) == "vtune":
                gate = outside[nodes[1]] if nodes[1] in outside else prefix + net(nodes[1])
                found.append((prefix + instance, gate, seen(nodes[1]), seen(nodes[3])))
            elif model in cells and depth < 4:
                found += walk(model, f"{prefix}{instance}.", depth + 1, dict(zip(ports[model], map(seen, nodes))))
        return found

    found = walk(top, "", 0, {port: port for port in ports[top]})
    if not found:
        raise LossError(f"{netlist}: no varactor finger ({MODEL} with its body on vtune)")
    # a gate net that Magic left unlabelled takes the side that the labelled one leaves
    gates = sorted({gate for _, gate, _, _ in found})
    if len(gates) != 2:
        raise LossError(f"{netlist}: varactor gates on {len(gates)} nets, not 2")
    sides = {gate: SIDES.get(net(gate.rsplit(".", 1)[-1])) for gate in gates}
    known = [side for side in sides.values() if side]
    if len(set(known)) != len(known):
        raise LossError(f"{netlist}: both varactor gate nets are {known[0]}")
    spare = [side for side in "pn" if side not in known]
    for gate in gates:
        if sides[gate] is None:
            sides[gate] = spare.pop(0)
    return [(instance, sides[gate], gate_node, well) for instance, gate, gate_node, well in found]


def path(instance, parameter, top="xdut"):
    return f"@m.{top}.{instance}.m{MODEL}[{parameter}]"


def netlist_lines(found):
    """The loss model's include and its two probes, on the gate and the well of one finger a side."""
    if not os.path.isfile(INCLUDE):
        raise LossError(f"{INCLUDE}: no such file")
    lines = [f".include {INCLUDE}"]
    for side in "pn":
        _, _, gate, well = next(finger for finger in found if finger[1] == side)
        lines.append(f"xvarloss_{side} {gate} {well} varloss_vtr varloss_{side} varloss")
    return lines


def step_lines():
    """The pfet's c-v step, found once a deck on the probe finger, kept in a shell variable."""
    return ["save @m.xvarloss_probe.msky130_fd_pr__pfet_01v8[cgg]", *varactor.step_lines(), "delete all"]


def apply_lines(found, top="xdut"):
    """Body resistors of every finger at the loss model's value at the present bias, and a count of those that took it."""
    lines = ["alter vvarloss_vtr dc = $varloss_vtr", "op", "let varloss_rbp = v(varloss_p)",
             "let varloss_rbn = v(varloss_n)", 'echo "varloss_body_ohm = $&varloss_rbp $&varloss_rbn"']
    for instance, side, _, _ in found:
        lines += [f"alter {path(instance, parameter, top)} = $&varloss_rb{side}" for parameter in PARAMETERS]
    lines.append("let varloss_good = 0")
    for instance, side, _, _ in found:
        lines += [f"let varloss_good = varloss_good + (abs({path(instance, parameter, top)} / varloss_rb{side} - 1) lt 1e-4)"
                  for parameter in PARAMETERS]
    lines.append('echo "varloss_good = $&varloss_good"')
    return lines


def check(log, found, points):
    """The body resistances that each of points applications set, or LossError where one did not land."""
    counts = GOOD.findall(log)
    values = BODY.findall(log)
    if len(counts) != points or len(values) != points:
        raise LossError(f"the loss was applied {len(counts)} times with {len(values)} values, expected {points}")
    expected = len(PARAMETERS) * len(found)
    set_values = []
    for count, (first, second) in zip(counts, values):
        try:
            count, first, second = float(count), float(first), float(second)
        except ValueError:
            raise LossError(f"unreadable loss line: {count} {first} {second}")
        if count != expected:
            raise LossError(f"only {count:g} of the {expected} body resistors took their value")
        if not (0 < first < 1e7 and 0 < second < 1e7):
            raise LossError(f"body resistance out of range: {first:g} and {second:g} ohm")
        set_values.append((first, second))
    return set_values


# the loss at its worst bias, held over a sweep

READBACK = re.compile(r"^@m\.(\S+)\.m" + MODEL + r"\[(\w+)\]\s*=\s*(\S+)", re.M | re.I)


def worst_body_ohm(corner, temp):
    """The body resistor value at the gate-to-well voltage where the model's series resistance peaks."""
    volts = np.linspace(-1.6, 1.6, 3201)
    return float(np.max(varactor.body_resistor(volts, corner, temp)))


def fixed_lines(found, value, top="xdut"):
    """Every finger's body resistors at value, printed back."""
    lines = [f"alter {path(instance, parameter, top)} = {value:.6g}" for instance, _, _, _ in found
             for parameter in PARAMETERS]
    return lines + [f"print {path(instance, parameter, top)}" for instance, _, _, _ in found for parameter in PARAMETERS]


def check_fixed(log, found, value, top="xdut"):
    """Every finger's five body resistors read back at value, or LossError."""
    read = {}
    for instance, parameter, text in READBACK.findall(log):
        try:
            read[instance.lower(), parameter.lower()] = float(text)
        except ValueError:
            raise LossError(f"{instance} {parameter} read back as {text!r}")
    for instance, _, _, _ in found:
        for parameter in PARAMETERS:
            key = (f"{top}.{instance}".lower(), parameter)
            if key not in read:
                raise LossError(f"{instance} {parameter} was not read back")
            if abs(read[key] / value - 1) > 1e-4:
                raise LossError(f"{instance} {parameter} reads {read[key]:g} ohm, not {value:g}")
