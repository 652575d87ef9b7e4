"""Run a bench deck in plain ngspice at one kit corner, for the sweeps kept outside sign-off."""

import argparse
import datetime
import os
import subprocess
import sys

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined")

# the whole macro with the drawn blocks as extracted, their fingers merged, and the rest as schematics
MACRO_CELLS = ("build/extracted/vco_core.merged.spice", "build/extracted/sdc_loop.merged.spice", "cells/vco_ctrl.spice",
               "cells/vco_bias.spice", "cells/vco_buf.spice", "cells/cml_div2.spice", "cells/cml2cmos.spice",
               "cells/tspc_div8.spice")


# the same simulator settings as the sign-off runs; hsa changes how multi-finger devices are read
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"


def corner_sections(process, res="nom", cap="nom"):
    """Kit model lines for a transistor corner and a resistor and capacitor corner.

    These are the sections of the kit's .lib entry, with the resistor and capacitor parameters
    chosen apart from the transistors' in the way sign-off composes its corners.
    """
    rescap = f"res_{'typical' if res == 'nom' else res}__cap_{'typical' if cap == 'nom' else cap}"
    files = [f"continuous/parameters_fet_{process}.spice", f"continuous/parameters_res_{res}.spice",
             f"continuous/parameters_cap_{cap}.spice"]
    files += [f"continuous/models_{kind}.spice" for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    files += [f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
              f"rescap/{rescap}.spice", f"rescap/{rescap}__lin.spice"]
    switches = [f".param {name}={value}" for name, value in (("MC_MM_SWITCH", 0), ("MC_PR_SWITCH", 0), ("corner_factor", 1),
                                                              ("process_mc_factor", 1), ("mismatch_factor", 1))]
    return switches + [f".include {KIT}/{name}" for name in files]


def expand(path):
    """Lines of a deck with its benches/ includes read in place.

    ngspice resolves an include from the run folder, so a shared bench include and the cells that it
    names would not be found there.
    """
    with open(path) as handle:
        lines = handle.read().splitlines()
    expanded = []
    for line in lines:
        if line.lower().startswith(".include benches/"):
            expanded += expand(line.split()[1])
        else:
            expanded.append(line)
    return expanded


def corner_header(name, corner, folder, init=""):
    """header.spice and .spiceinit for one of sign-off's corners in folder, and the environment that reads them."""
    os.makedirs(folder, exist_ok=True)
    lines = [f"* {name}", *corner_sections(corner["process"], corner.get("res", "nom"), corner.get("cap", "nom")),
             ".option seed=1", f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    lines += [f".param {key}={value}" for key, value in corner.get("params", {}).items()]
    header = os.path.join(folder, "header.spice")
    with open(header, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT + init)
    return header, dict(os.environ, SPICE_USERINIT_DIR=os.path.abspath(folder))


def run(deck, process, vdd, temp, folder, extra=(), res="nom", cap="nom", cells=(), name=None):
    """Run deck in folder and return ngspice's output; cells are included unless the deck includes them.

    A cell whose file name matches one of the deck's own cells/ includes takes that include's place,
    so that a variant kept outside cells/ can be simulated in an unchanged deck.
    """
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)
    name = name or f"{os.path.splitext(os.path.basename(deck))[0]}_{process}"
    path = os.path.abspath(os.path.join(folder, f"{name}.sp"))
    root = os.path.abspath(os.getcwd())
    lines = expand(deck)
    swaps = {os.path.basename(cell): cell for cell in cells}
    body = []
    included = set()
    for line in lines[1:]:
        if line.lower().startswith(".include cells/"):
            cell = swaps.get(os.path.basename(line.split()[1]), line.split()[1])
            included.add(cell)
            line = f".include {os.path.join(root, cell)}"
        body.append(line)
    header = [lines[0], *corner_sections(process, res, cap), ".option seed=1", f".param vdd={vdd}", f".temp {temp}", *extra]
    header += [f".include {os.path.join(root, cell)}" for cell in cells if cell not in included]
    with open(path, "w") as handle:
        handle.write("\n".join(header + body) + "\n")
    result = subprocess.run(["ngspice", "-b", path], capture_output=True, text=True, cwd=folder)
    with open(path[:-3] + ".log", "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0 or "error" in result.stderr.lower():
        raise RuntimeError(f"ngspice failed on {path}, see its log")
    return result.stdout


def run_label():
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    return f"{datetime.date.today()} on checkout {commit or 'without commits'}"


def provenance(target, script, deck, where="", how="in plain ngspice", quote="``"):
    """The two lines of a generated record that name its command, its run and its checkout."""
    return [f"Generated by {quote}make {target}{quote} ({script} running {deck} {how}{where});",
            f"do not edit. Run of {run_label()}."]


def generated_header(title, target, script, deck, where="", how="in plain ngspice"):
    """Title and provenance lines of a record written by a sweep script."""
    return [title, "=" * len(title), "", *provenance(target, script, deck, where, how), ""]


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("deck")
    parser.add_argument("--process", default="tt")
    parser.add_argument("--res", default="nom", choices=("nom", "low", "high"))
    parser.add_argument("--cap", default="nom", choices=("nom", "low", "high"))
    parser.add_argument("--vdd", default="1.8")
    parser.add_argument("--temp", default="27")
    parser.add_argument("--folder", default="build/plain")
    parser.add_argument("--param", action="append", default=[], metavar="NAME=VALUE")
    parser.add_argument("--cell", action="append", default=[], metavar="PATH")
    arguments = parser.parse_args()
    extra = [f".param {param}" for param in arguments.param]
    sys.stdout.write(run(arguments.deck, arguments.process, arguments.vdd, arguments.temp, arguments.folder, extra,
                         res=arguments.res, cap=arguments.cap, cells=arguments.cell))
