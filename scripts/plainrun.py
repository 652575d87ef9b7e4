"""Run a bench deck in plain ngspice at one kit process, for the sweeps kept outside sign-off."""

import argparse
import os
import subprocess
import sys

LIBRARY = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined/sky130.lib.spice")


# the same simulator settings as the sign-off runs; hsa changes how multi-finger devices are read
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"


def run(deck, process, vdd, temp, folder, extra=()):
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)
    name = os.path.splitext(os.path.basename(deck))[0]
    path = os.path.abspath(os.path.join(folder, f"{name}_{process}.sp"))
    root = os.path.abspath(os.getcwd())
    with open(deck) as handle:
        lines = handle.read().splitlines()
    body = []
    for line in lines[1:]:
        if line.lower().startswith(".include cells/"):
            line = f".include {root}/{line.split()[1]}"
        body.append(line)
    header = [lines[0], f".lib {LIBRARY} {process}", f".param vdd={vdd}", f".temp {temp}", *extra]
    with open(path, "w") as handle:
        handle.write("\n".join(header + body) + "\n")
    result = subprocess.run(["ngspice", "-b", path], capture_output=True, text=True, cwd=folder)
    with open(path[:-3] + ".log", "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0 or "error" in result.stderr.lower():
        raise RuntimeError(f"ngspice failed on {path}, see its log")
    return result.stdout


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("deck")
    parser.add_argument("--process", default="tt")
    parser.add_argument("--vdd", default="1.8")
    parser.add_argument("--temp", default="27")
    parser.add_argument("--folder", default="build/plain")
    arguments = parser.parse_args()
    sys.stdout.write(run(arguments.deck, arguments.process, arguments.vdd, arguments.temp, arguments.folder))
