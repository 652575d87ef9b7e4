"""The varactor's loss as the core benches carry it: the body resistances of every varactor finger, set with alter."""

import re

# stand-in for the drawn varactor's loss model: 300 ohm on each of a finger's five body resistors, which took a
# 30-finger array from 0.78 to 4.66 ohm in series at 2.44 GHz with its capacitance unchanged (tool notes)
BODY_OHM = 300.0
PARAMETERS = ("rbpb", "rbpd", "rbps", "rbdb", "rbsb")
MODEL = "sky130_fd_pr__pfet_01v8"
GATES = ("vgp", "vgn")
READBACK = re.compile(r"^@m\.(\S+)\.m" + MODEL + r"\[(\w+)\]\s*=\s*(\S+)", re.M | re.I)


class LossError(Exception):
    pass


def body_ohm(vtune):
    """Body resistance of one finger at the bench's vtune; the stand-in does not depend on it."""
    return BODY_OHM


def net(node):
    """The net of a node of a resistive extraction, whose pieces are named NET__* or NET.*"""
    return node.split("__")[0].split(".")[0]


def instances(netlist, top="vco_core"):
    """Paths below top of the varactor fingers: the pfet_01v8 instances whose body is on vtune."""
    cells, name = {}, None
    with open(netlist) as handle:
        for line in handle:
            fields = line.split(" $")[0].split()
            if not fields:
                continue
            word = fields[0].lower()
            if word == ".subckt" and len(fields) > 1:
                name = fields[1]
                cells[name] = []
            elif word.startswith(".ends"):
                name = None
            elif name and word[0] == "x":
                nodes = [field for field in fields[1:] if "=" not in field]
                cells[name].append((word, nodes[:-1], nodes[-1]))
    if top not in cells:
        raise LossError(f"{netlist}: no subcircuit {top}")

    def walk(cell, prefix, depth):
        found = []
        for instance, nodes, model in cells[cell]:
            if model == MODEL and len(nodes) == 4 and net(nodes[3]) == "vtune":
                found.append(prefix + instance)
            elif model in cells and depth < 4:
                found += walk(model, f"{prefix}{instance}.", depth + 1)
        return found

    names = walk(top, "", 0)
    if not names:
        raise LossError(f"{netlist}: no varactor finger ({MODEL} with its body on vtune)")
    return names


def path(instance, parameter, top="xdut"):
    return f"@m.{top}.{instance}.m{MODEL}[{parameter}]"


def alter_lines(names, vtune, top="xdut"):
    """Control lines that set every finger's body resistances and print them back."""
    value = body_ohm(vtune)
    lines = [f"alter {path(name, parameter, top)} = {value:g}" for name in names for parameter in PARAMETERS]
    lines += [f"print {path(name, parameter, top)}" for name in names for parameter in PARAMETERS]
    return lines


def check(log, names, vtune, top="xdut"):
    """Every finger's five body resistances read back at the value set, or LossError."""
    value = body_ohm(vtune)
    found = {}
    for instance, parameter, text in READBACK.findall(log):
        try:
            found[instance.lower(), parameter.lower()] = float(text)
        except ValueError:
            raise LossError(f"{instance} {parameter} read back as {text!r}")
    for name in names:
        for parameter in PARAMETERS:
            key = (f"{top}.{name}", parameter)
            if key not in found:
                raise LossError(f"{name} {parameter} was not read back")
            if abs(found[key] - value) > 1e-6 * value:
                raise LossError(f"{name} {parameter} reads {found[key]:g} ohm, not {value:g}")
