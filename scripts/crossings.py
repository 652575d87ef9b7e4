"""Each block's shortest bench at the crossings of process, supply, temperature and passives, and the
peak terminal voltages of the core devices; writes doc/crossings.rst, a generated file."""

import argparse
import concurrent.futures
import glob
import os
import re
import shutil
import subprocess
import sys
import tomllib

import plainrun

CASES = [
    ("slow cold", "ss", 1.62, -40, "high", "high"),
    ("fast hot, low supply", "ff", 1.62, 85, "low", "low"),
    ("slow transistors, fast passives", "ss", 1.8, 27, "low", "low"),
    ("fast transistors, slow passives", "ff", 1.8, 27, "high", "high"),
]

BENCHES = [
    ("vco_core", "startup"),
    ("sdc_loop", "loopdc"),
    ("sdc_loop", "loop"),
    ("vco_bias, vco_buf, cml_div2, cml2cmos, tspc_div8", "deadcore"),
    ("vco_ctrl, with every block", "function"),
]

# figures without a row that show a bench working or explain a miss
SHOWN = {
    "startup": [],
    "loopdc": ["body_rest_v", "clamp_rest_pct"],
    "loop": ["core_gain_osc", "dc_gain_db", "body_rest_v", "ugf_khz"],
    "deadcore": ["div16_edges_live"],
    "function": ["div_ratio_test", "carrier_mhz", "power_mw"],
}

# checks of working where no row applies: figure, min, max, what it shows
WORKING = {
    "deadcore.div16_edges_live": (1, None, "div16 toggles while the carrier runs"),
    "function.div_ratio_test": (15.9, 16.1, "divide ratio in test mode, with the function row's limits"),
}

STRESS_DECK = "benches/core_stress.sp"
STRESS_CORNER = ("ff", 1.98, 85, "low", "low")
OXIDE_LIMIT = 1.8
DEVICES = {"mp": "MP", "mn": "MN", "ms0": "xms0", "ms1": "xms1", "mg0p": "xmg0p", "mg0n": "xmg0n", "mg1p": "xmg1p", "mg1n": "xmg1n"}

FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)")


def load(path):
    with open(path, "rb") as handle:
        return tomllib.load(handle)


def configuration():
    config = load("signoff/vco.toml")
    limits = load(config["include"])
    rows = []
    for path in sorted(glob.glob("signoff/*.toml")):
        rows += [row for row in load(path).get("spec", []) if row not in rows]
    return config, limits["corner"], rows


def figures(*paths):
    found = {}
    for path in paths:
        if not os.path.isfile(path):
            continue
        with open(path) as handle:
            for line in handle:
                match = FIGURE.match(line)
                if match:
                    try:
                        found[match.group(1)] = float(match.group(2))
                    except ValueError:
                        pass
    return found


def first_error(path):
    if os.path.isfile(path):
        with open(path) as handle:
            for line in handle:
                if line.startswith("Error"):
                    return f"ngspice error ({line.strip()}), so the run is void"
    return ""


def signoff_corner(corners, process, res, cap):
    for corner in corners:
        if (corner["process"], corner.get("res", "nom"), corner.get("cap", "nom")) == (process, res, cap):
            return corner["name"]
    return None


def run_signoff(case, bench, deck, corner, folder):
    name, process, vdd, temp, res, cap = case
    shutil.rmtree(folder, ignore_errors=True)
    command = ["signoff", "sim", "-j", "1", "--schematic", "--out", folder, "signoff/vco.toml", bench, "--corner", corner,
               "--at", f"vdd={vdd}", "--at", f"temp={temp}"]
    # signoff refuses a parameter that the deck never reads
    with open(deck) as handle:
        text = handle.read()
    for param, value in (("vtune_lo", "0.2"), ("vtune_hi", f"{vdd - 0.2:.2f}")):
        if "{" + param + "}" in text:
            command += ["--at", f"{param}={value}"]
    result = subprocess.run(command, capture_output=True, text=True)
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "signoff.log"), "w") as handle:
        handle.write(" ".join(command) + "\n" + result.stdout + result.stderr)
    runs = glob.glob(os.path.join(folder, "spec", bench, "*"))
    if len(runs) != 1:
        return {}, f"signoff sim left {len(runs)} run folders (exit {result.returncode})"
    found = figures(os.path.join(runs[0], "run.log"), os.path.join(runs[0], "post.log"))
    # signoff sim also exits 1 on a missed row, which the record judges itself
    note = first_error(os.path.join(runs[0], "run.log")) or ("" if found else f"no figures (signoff sim exit {result.returncode})")
    return found, note


def run_plain(case, bench, config, folder):
    name, process, vdd, temp, res, cap = case
    settings = next(entry for entry in config["bench"] if entry["name"] == bench)
    cells = [cell["schematic"] for cell in config["cell"]]
    params = [".param vtune_lo=0.2", f".param vtune_hi={vdd - 0.2:.2f}"]
    shutil.rmtree(folder, ignore_errors=True)
    try:
        plainrun.run(settings["deck"], process, vdd, temp, folder, params, res, cap, cells, name="run")
    except RuntimeError as error:
        return figures(os.path.join(folder, "run.log")), first_error(os.path.join(folder, "run.log")) or str(error)
    note = ""
    if "post" in settings:
        environment = dict(os.environ, SIGNOFF_DIR=os.path.abspath(folder), SIGNOFF_CORNER=name.replace(" ", "_"),
                           SIGNOFF_PROCESS=process, SIGNOFF_VDD=str(vdd), SIGNOFF_TEMP=str(temp), SIGNOFF_SEED="1",
                           SIGNOFF_VTUNE_LO="0.2", SIGNOFF_VTUNE_HI=f"{vdd - 0.2:.2f}")
        result = subprocess.run(["bash", "-e", "-o", "pipefail", "-c", settings["post"]], capture_output=True, text=True, env=environment)
        with open(os.path.join(folder, "post.log"), "w") as handle:
            handle.write(result.stdout + result.stderr)
        if result.returncode != 0:
            note = f"post script exit {result.returncode}: {result.stderr.strip()}"
    return figures(os.path.join(folder, "run.log"), os.path.join(folder, "post.log")), note


def typical_only(row):
    return set(row.get("corners", ["every"])) == {"tt"}


def judge(value, low, high):
    if value is None:
        return "fail (no figure)"
    if (low is not None and value < low) or (high is not None and value > high):
        return "fail"
    return "pass"


def limit_text(low, high):
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    return f"at least {low:g}" if low is not None else f"at most {high:g}"


def results(bench, found, rows, void):
    lines = []
    for row in rows:
        if row["figure"].split(".")[0] != bench or row.get("samples"):
            continue
        if typical_only(row):
            continue
        name = row["figure"].split(".")[1]
        value = found.get(name)
        status = "fail (void run)" if void else judge(value, row.get("min"), row.get("max"))
        lines.append((name, value, row.get("unit", ""), limit_text(row.get("min"), row.get("max")), row["name"], status))
    for name in SHOWN[bench]:
        check = WORKING.get(f"{bench}.{name}")
        if check:
            lines.append((name, found.get(name), "", limit_text(check[0], check[1]), check[2], judge(found.get(name), check[0], check[1])))
        elif name in found:
            lines.append((name, found[name], "", "", "", ""))
    return lines


def stress(folder):
    process, vdd, temp, res, cap = STRESS_CORNER
    params = [".param vtune_lo=0.2", f".param vtune_hi={vdd - 0.2:.2f}"]
    output = plainrun.run(STRESS_DECK, process, vdd, temp, folder, params, res, cap, name="run")
    peaks = {}
    for line in output.splitlines():
        if line.startswith("row "):
            _, core, device, *values = line.split()
            for kind, value in zip(("gd", "gs", "ds"), values):
                key = (device, kind)
                if key not in peaks or float(value) > peaks[key][0]:
                    peaks[key] = (float(value), core)
    if len(peaks) != 3 * len(DEVICES):
        raise RuntimeError(f"core stress: {len(peaks)} peaks, expected {3 * len(DEVICES)}")
    return peaks


def condition(core):
    body = "0.4 V" if core.endswith("4") else "0 V"
    tune = "vtune_lo" if "lo" in core else "vtune_hi"
    return f"band {core[1:3]}, {tune}, body {body}"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--bench", action="append", choices=[bench for _, bench in BENCHES],
                        help="run only these benches; the record lists the others as not run")
    parser.add_argument("--no-stress", action="store_true", help="leave out the core stress run")
    arguments = parser.parse_args()
    chosen = arguments.bench or [bench for _, bench in BENCHES]
    config, corners, rows = configuration()
    decks = {entry["name"]: entry["deck"] for entry in config["bench"]}

    jobs = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=3) as pool:
        if not arguments.no_stress:
            stress_job = pool.submit(stress, "build/crossings/stress")
        for case in CASES:
            corner = signoff_corner(corners, case[1], case[4], case[5])
            for _, bench in BENCHES:
                if bench not in chosen:
                    continue
                folder = f"build/crossings/{case[0].replace(' ', '_').replace(',', '')}/{bench}"
                if corner:
                    jobs[case[0], bench] = ("signoff sim", pool.submit(run_signoff, case, bench, decks[bench], corner, folder))
                else:
                    jobs[case[0], bench] = ("plain ngspice", pool.submit(run_plain, case, bench, config, folder))
        outcomes = {key: (how, job.result()) for key, (how, job) in jobs.items()}
        peaks = None if arguments.no_stress else stress_job.result()

    header = plainrun.generated_header("Crossings", "crossings", "scripts/crossings.py", "each block's bench",
                                       how="through ``signoff sim`` where it reaches the point, otherwise in plain ngspice")
    lines = header + [
        "Each block was run once, outside CI, in the shortest existing bench that shows it working and",
        "holds a row, at the crossings of process, supply, temperature and passives that the",
        "specification's ranges allow. Every figure is from the schematic. vtune_lo is 0.2 V and vtune_hi",
        "is vdd - 0.2 V at every case.",
        "",
        "``signoff sim`` moves supply and temperature away from its corners but keeps each corner's",
        "resistor and capacitor corner, so the cases with passives against transistors were run in plain",
        "ngspice with the kit's sections composed as sign-off composes them, and the bench's post script",
        "was run on the output.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - case",
        "     - transistors",
        "     - vdd (V)",
        "     - temp (C)",
        "     - R and C",
        "     - run by",
    ]
    for name, process, vdd, temp, res, cap in CASES:
        corner = signoff_corner(corners, process, res, cap)
        how = f"``signoff sim``, corner {corner}" if corner else "plain ngspice"
        lines += [f"   * - {name}", f"     - {process}", f"     - {vdd}", f"     - {temp}", f"     - {res}, {cap}", f"     - {how}"]

    lines += ["", ".. list-table::", "   :header-rows: 1", "", "   * - block", "     - bench", "     - rows held"]
    for block, bench in BENCHES:
        held = ", ".join(row["name"] for row in rows if row["figure"].split(".")[0] == bench and not row.get("samples")
                         and not typical_only(row))
        lines += [f"   * - {block}", f"     - {bench}", f"     - {held or 'none'}"]

    typical = sorted({row["name"] for row in rows if typical_only(row) and row["figure"].split(".")[0] in chosen})
    lines += ["", "Results", "-------", "",
              "Status is judged against the row's limit. Figures with no limit are printed to explain the others.",
              f"Rows stated at the typical corner only ({', '.join(typical)}) are not judged here.",
              "The loop bench prints no phase margin or pole spacing where the loop gain has no unity-gain",
              "crossing, and dc_gain_db then gives the DC loop gain with the oscillating core.", ""]
    failures = []
    for case in CASES:
        lines += [case[0][0].upper() + case[0][1:], "~" * len(case[0]), ""]
        lines += [".. list-table::", "   :header-rows: 1", "", "   * - bench", "     - figure", "     - value",
                  "     - unit", "     - limit", "     - row or check", "     - status"]
        for _, bench in BENCHES:
            if (case[0], bench) not in outcomes:
                continue
            how, (found, note) = outcomes[case[0], bench]
            for name, value, unit, limit, row, status in results(bench, found, rows, bool(note)):
                shown = "none" if value is None else f"{value:.4g}"
                lines += [f"   * - {bench}", f"     - {name}", f"     - {shown}", f"     - {unit}", f"     - {limit}",
                          f"     - {row}", f"     - {status}"]
                if status.startswith("fail"):
                    reading = "not printed" if value is None else f"{shown} {unit}".strip()
                    failures.append(f"{case[0]}, {bench}: {name} {reading}, limit {limit} {unit} ({row})".replace(" ,", ",").replace("  ", " "))
            if note:
                failures.append(f"{case[0]}, {bench}: {note}")
        lines.append("")

    skipped = [bench for _, bench in BENCHES if bench not in chosen]
    lines += ["Failures", "~~~~~~~~", ""]
    lines += [f"- {failure}." for failure in failures] or ["None."]
    if skipped:
        lines += ["", f"Not run in this record: {', '.join(skipped)}."]
    lines.append("")

    lines += ["Peak device voltages", "--------------------", ""]
    if peaks is None:
        lines += ["Not run in this record.", ""]
    else:
        process, vdd, temp, res, cap = STRESS_CORNER
        lines += [
            f"vco_core with ind_ct alone ({STRESS_DECK}) at {process}, {vdd} V, {temp} C, {res} R and {cap} C, oscillating",
            "from its enable edge in bands 00 and 11 at both vtune ends, with the body at 0 and 0.4 V.",
            "Each value is the largest magnitude from 100 to 200 ns over those eight cores, with the case",
            f"that reaches it. The 1.8 V devices are held to {OXIDE_LIMIT} V on every pair of terminals.",
            "",
            ".. list-table::", "   :header-rows: 1", "",
            "   * - device", "     - terminals", "     - peak (V)", "     - case", "     - over the limit (V)"]
        exceeded = []
        for device, label in DEVICES.items():
            for kind, terminals in (("gd", "gate-drain"), ("gs", "gate-source"), ("ds", "drain-source")):
                value, core = peaks[device, kind]
                over = value - OXIDE_LIMIT
                lines += [f"   * - {label}", f"     - {terminals}", f"     - {value:.3f}", f"     - {condition(core)}",
                          f"     - {over:.3f}" if over > 0 else "     - no"]
                if over > 0:
                    exceeded.append(f"{label} {terminals} by {1000 * over:.0f} mV")
        lines += ["", ("The limit is exceeded by " + ", ".join(exceeded) + ".") if exceeded else "No pair of terminals exceeds the limit.",
                  f"Note that at {vdd} V any gate driven from the supply is {vdd - OXIDE_LIMIT:.2f} V over the limit by itself.", ""]

    with open("doc/crossings.rst", "w") as handle:
        handle.write("\n".join(line.rstrip() for line in lines))
    print("\n".join(lines[lines.index("Failures"):]))


if __name__ == "__main__":
    sys.exit(main())
