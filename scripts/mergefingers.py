"""Merge the parallel fingers of an extracted netlist into one multiplied device each.

Magic extracts every finger of a multi-finger MOS device as a device of its own, which makes a
drawn block several times slower to simulate than its schematic. Fingers with the same nets, model,
width and length are written back as one instance of one finger's width, with the finger count as m
and as the kit's mult. The kit's wrappers compute threshold and series resistance terms from each
instance's w, so an instance of the summed width would be another device. Every other line, the
capacitors among them, is kept. A device that cannot be merged exactly is refused.
"""

import re
import sys

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
KNOWN = ("w", "l", "ad", "as", "pd", "ps", "nf")
MODEL = re.compile(r"sky130_fd_pr__\w*fet\w*")
# the kit's Magic device generators draw a contacted end diffusion of 0.29 um (pfet) or 0.31 um (nfet) beyond a gate
REACH = 0.31


class NetlistError(Exception):
    pass


def number(text):
    match = re.fullmatch(r"([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?", text.lower())
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def logical_lines(lines):
    """Lines with SPICE continuations joined onto the line they continue."""
    joined = []
    for line in lines:
        if line.startswith("+"):
            if not joined or joined[-1].lstrip().startswith("*"):
                raise NetlistError(f"continuation without a line to continue: {line.strip()!r}")
            joined[-1] = joined[-1].rstrip("\n") + " " + line[1:].strip() + "\n"
        else:
            joined.append(line)
    return joined


def parse_mos(line):
    """Name, nets, model and sizes of a MOS instance line, or None for any other line."""
    fields = line.split()
    if not fields or not fields[0].lower().startswith("x"):
        return None
    models = [index for index, field in enumerate(fields) if MODEL.fullmatch(field.lower())]
    if not models:
        return None
    if models != [5] or any("=" in field for field in fields[:6]):
        raise NetlistError(f"not a four-terminal MOS instance: {line.strip()!r}")
    params = {}
    for field in fields[6:]:
        key, sep, value = field.partition("=")
        key = key.lower()
        if not sep or not key:
            raise NetlistError(f"{fields[0]}: not a parameter: {field!r}")
        if key not in KNOWN:
            raise NetlistError(f"{fields[0]}: cannot merge a device with {key}")
        if key in params:
            raise NetlistError(f"{fields[0]}: {key} given twice")
        params[key] = number(value)
    for key in ("w", "l"):
        if params.get(key, 0.0) <= 0.0:
            raise NetlistError(f"{fields[0]}: no positive {key}")
    if params.pop("nf", 1.0) != 1.0:
        raise NetlistError(f"{fields[0]}: nf other than 1 is already a merged device")
    if any(params.get(key, 0.0) < 0.0 for key in ("ad", "as", "pd", "ps")):
        raise NetlistError(f"{fields[0]}: negative junction size")
    return fields[0], fields[1:5], fields[5], params


def within_reach(area, perimeter, width):
    """Whether one finger of the given width can draw a junction this large."""
    return area <= width * REACH * (1 + 1e-9) and perimeter <= 2 * (width + REACH) * (1 + 1e-9)


def drawn_junctions(lines):
    """Lines with the tap area that Magic lays on one terminal of a tapped net taken off again.

    Magic's sky130 tech puts taps and source and drain diffusion in one resistance class, so a
    flattened extraction gives the first MOS terminal on a tapped net (vss with the substrate ring,
    an n-well tied to a source) the taps' whole area and perimeter. That terminal takes instead one
    finger's drawn geometry, from a sibling finger whose other terminal has the same size on the
    same net. A junction larger than one finger draws that no sibling accounts for is left for
    junction() to refuse.
    """
    lines = list(lines)
    devices = []
    for index, line in enumerate(lines):
        if line.lower().startswith(".ends"):
            for index_at, device in devices:
                replaced = tap_free(device, devices)
                if replaced:
                    lines[index_at] = with_sizes(lines[index_at], replaced)
            devices = []
            continue
        device = parse_mos(line)
        if device is not None:
            devices.append((index, device))
    return lines


def tap_free(device, devices):
    """Sizes that replace a terminal beyond one finger's reach, or None."""
    name, (drain, gate, source, body), model, params = device
    width = params["w"]
    terminals = {"d": (drain, params.get("ad", 0.0), params.get("pd", 0.0)),
                 "s": (source, params.get("as", 0.0), params.get("ps", 0.0))}
    over = [side for side, (net, area, perimeter) in terminals.items() if not within_reach(area, perimeter, width)]
    if len(over) != 1:
        return None
    side = over[0]
    other = terminals["s" if side == "d" else "d"]
    for _, (sibling, (s_drain, s_gate, s_source, s_body), s_model, s_params) in devices:
        if sibling == name or (s_gate, s_body, s_model) != (gate, body, model):
            continue
        if sorted((s_drain, s_source)) != sorted((drain, source)):
            continue
        if abs(s_params["w"] - width) > 1e-9 * width or abs(s_params["l"] - params["l"]) > 1e-9 * params["l"]:
            continue
        pair = {"d": (s_drain, s_params.get("ad", 0.0), s_params.get("pd", 0.0)),
                "s": (s_source, s_params.get("as", 0.0), s_params.get("ps", 0.0))}
        for match, rest in (("d", "s"), ("s", "d")):
            if pair[match] == other and pair[rest][0] == terminals[side][0] and within_reach(*pair[rest][1:], width):
                return {f"a{side}": pair[rest][1], f"p{side}": pair[rest][2]}
    return None


def with_sizes(line, sizes):
    fields = line.split()
    for position, field in enumerate(fields):
        key = field.partition("=")[0].lower()
        if key in sizes:
            fields[position] = f"{key}={sizes[key]:.10g}"
    return " ".join(fields) + "\n"


def junction(name, area, perimeter, width):
    """Class of one terminal's junction, as the kit's models treat it.

    The models take the gate edge out of each perimeter and stop at zero, and give a junction with
    neither area nor perimeter a fixed saturation current. Terminals of one class add linearly up to
    the diodes' high-current knee, so fingers are averaged only with fingers whose terminals are in
    the same classes.
    """
    if not within_reach(area, perimeter, width):
        raise NetlistError(f"{name}: a junction of {area:g} um2 and {perimeter:g} um, more than one finger "
                           f"of width {width:g} draws")
    if area == 0.0 and perimeter == 0.0:
        return "bare"
    if perimeter >= width * (1.0 - 1e-9):
        return "full"
    raise NetlistError(f"{name}: a junction perimeter of {perimeter:g} under the finger width {width:g}")


def merge(lines):
    out = []
    groups = {}
    for line in drawn_junctions(logical_lines(lines)):
        device = parse_mos(line)
        if device is None:
            if line.lower().startswith(".ends"):
                out.extend(write(groups))
                groups = {}
            out.append(line)
            continue
        name, (drain, gate, source, body), model, params = device
        width, length = params["w"], params["l"]
        key = (tuple(sorted((drain, source))), gate, body, model, f"{width:.9g}", f"{length:.9g}")
        first = groups.setdefault(key, {"nets": (drain, source), "parts": {}})["nets"]

        # junctions on the first finger's drain and source nets; on one net the larger takes the drain side
        at_drain = (params.get("ad", 0.0), params.get("pd", 0.0))
        at_source = (params.get("as", 0.0), params.get("ps", 0.0))
        if first[0] == first[1]:
            at_drain, at_source = sorted((at_drain, at_source), key=lambda pair: (pair[1], pair[0]), reverse=True)
        elif drain != first[0]:
            at_drain, at_source = at_source, at_drain
        kinds = (junction(name, *at_drain, width), junction(name, *at_source, width))

        part = groups[key]["parts"].setdefault(kinds, {"name": name, "nets": (first[0], gate, first[1], body),
                                                      "model": model, "w": width, "l": length, "count": 0,
                                                      "ad": 0.0, "pd": 0.0, "as": 0.0, "ps": 0.0})
        part["count"] += 1
        part["ad"] += at_drain[0]
        part["pd"] += at_drain[1]
        part["as"] += at_source[0]
        part["ps"] += at_source[1]
    if groups:
        raise NetlistError("devices after the last .ends")
    return out


def write(groups):
    for group in groups.values():
        for part in group["parts"].values():
            count = part["count"]
            sizes = " ".join(f"{key}={part[key] / count:.10g}" for key in ("ad", "as", "pd", "ps"))
            yield (f"{part['name']} {' '.join(part['nets'])} {part['model']} w={part['w']:.10g} l={part['l']:.10g} "
                   f"{sizes} m={count} mult={count}\n")


def device_key(nets, model, width, length):
    drain, gate, source, body = nets
    return (tuple(sorted((drain, source))), gate, body, model.lower(), f"{width:.9g}", f"{length:.9g}")


def schematic_devices(lines):
    """Instance name of every MOS device in a schematic, by subcircuit and by the key its fingers merge under.

    A schematic device of nf fingers is matched on one finger's width. Two schematic devices under one key
    would make the name a guess, so they are refused.
    """
    devices = {}
    cell = None
    for line in logical_lines(lines):
        fields = line.split("$")[0].split()
        if not fields:
            continue
        head = fields[0].lower()
        if head == ".subckt":
            cell = fields[1].lower()
            continue
        if head.startswith(".ends"):
            cell = None
            continue
        if not head.startswith("x") or len(fields) < 6 or not MODEL.fullmatch(fields[5].lower()):
            continue
        params = {}
        for field in fields[6:]:
            key, sep, value = field.partition("=")
            if not sep:
                raise NetlistError(f"{fields[0]}: not a parameter: {field!r}")
            params[key.lower()] = number(value)
        if params.get("w", 0.0) <= 0.0 or params.get("l", 0.0) <= 0.0 or params.get("nf", 1.0) < 1.0:
            raise NetlistError(f"{fields[0]}: no positive w, l and nf")
        key = device_key(fields[1:5], fields[5], params["w"] / params.get("nf", 1.0), params["l"])
        names = devices.setdefault(cell, {}).setdefault(key, [])
        names.append(fields[0])
    return devices


def keep_names(merged, schematic):
    """Merged lines with each merged device renamed after the schematic device that it matches.

    Where Magic's junction areas split a device into parts, the name goes to a part only if every other
    part is a lone finger, which holds 1/m of the device. Otherwise every part keeps Magic's name, so
    that a probe by the schematic name fails instead of reaching part of the device.
    """
    cell = None
    parts = {}
    for line in merged:
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            cell = fields[1].lower()
        if len(fields) > 5 and fields[0].lower().startswith("x") and MODEL.fullmatch(fields[5].lower()):
            params = dict(field.split("=", 1) for field in fields[6:])
            key = device_key(fields[1:5], fields[5], number(params["w"]), number(params["l"]))
            parts.setdefault((cell, key), []).append((int(number(params["m"])), fields[0]))
    renames = {}
    taken = set()
    for (cell, key), found in parts.items():
        matches = schematic.get(cell, {}).get(key, [])
        if len(matches) > 1:
            raise NetlistError(f"{' and '.join(matches)} in the schematic both match {found[0][1]}")
        found.sort(reverse=True)
        if len(matches) == 1 and all(count == 1 for count, _ in found[1:]) and (len(found) == 1 or found[0][0] > 1):
            if (cell, matches[0].lower()) in taken:
                raise NetlistError(f"{matches[0]} would name two merged devices")
            taken.add((cell, matches[0].lower()))
            renames[(cell, found[0][1])] = matches[0]
    out = []
    cell = None
    for line in merged:
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            cell = fields[1].lower()
        if fields and (cell, fields[0]) in renames:
            line = renames[(cell, fields[0])] + line[len(fields[0]):]
        out.append(line)
    return out


def main(argv):
    if len(argv) not in (3, 4):
        print("usage: mergefingers.py EXTRACTED MERGED [SCHEMATIC]", file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as handle:
            lines = handle.readlines()
        if not any(line.lower().startswith(".subckt") for line in lines):
            raise NetlistError(f"{argv[1]}: no subcircuit")
        merged = merge(lines)
        if len(argv) == 4:
            with open(argv[3]) as handle:
                schematic = schematic_devices(handle.readlines())
            if not schematic:
                raise NetlistError(f"{argv[3]}: no MOS device in a subcircuit")
            merged = keep_names(merged, schematic)
    except (OSError, NetlistError) as error:
        print(f"mergefingers: {error}", file=sys.stderr)
        return 1
    with open(argv[2], "w") as handle:
        handle.write(f"* generated by scripts/mergefingers.py from {argv[1]}; do not edit\n")
        handle.writelines(merged)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
