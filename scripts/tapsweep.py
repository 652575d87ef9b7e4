"""Natural tap offset of the core alone at DC, over process, supply, temperature and body.

Writes doc/tapsweep.rst, a generated file.
"""

import concurrent.futures
import sys

import plainrun

PROCESSES = ["tt", "ss", "ff", "sf", "fs"]
SIGNOFF_CORNERS = {("tt", "27", "1.8"), ("ss", "-40", "1.62"), ("ff", "85", "1.98")}


def sweep(process):
    output = plainrun.run("benches/tapsweep.sp", process, 1.8, 27, "build/tapsweep")
    rows = []
    for line in output.splitlines():
        if line.startswith("row "):
            _, temp, supply, body, offset, current = line.split()
            rows.append((process, temp, supply, body, float(offset), float(current)))
    if len(rows) != 27:
        raise RuntimeError(f"{process}: {len(rows)} operating points, expected 27")
    return rows


def main():
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(PROCESSES)) as pool:
        rows = [row for result in pool.map(sweep, PROCESSES) for row in result]
    lines = plainrun.generated_header("Tap sweep", "tapsweep", "scripts/tapsweep.py", "benches/tapsweep.sp") + [
        "Offset is the DC tap voltage minus half of vcore, in mV, with the core silent at its DC",
        "operating point, band 01 and vtune 0.9 V. Current is the core supply current in mA.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - process",
        "     - temp (C)",
        "     - vdd (V)",
        "     - offset, body 0 V",
        "     - offset, body 0.2 V",
        "     - offset, body 0.4 V",
        "     - current, body 0.2 V",
    ]
    table = {}
    for process, temp, supply, body, offset, current in rows:
        table.setdefault((process, temp, supply), {})[body] = (offset, current)
    for (process, temp, supply), cells in table.items():
        lines += [f"   * - {process}", f"     - {temp}", f"     - {supply}"]
        lines += [f"     - {cells[body][0]:.1f}" for body in ("0", "0.2", "0.4")]
        lines += [f"     - {cells['0.2'][1]:.2f}"]
    lines += ["", "Summary", "-------", ""]
    for label, keep in (("sign-off corners (tt 27 C 1.8 V, ss -40 C 1.62 V, ff 85 C 1.98 V)", lambda key: key in SIGNOFF_CORNERS),
                        ("tt, ss and ff at every temperature and supply", lambda key: key[0] in ("tt", "ss", "ff")),
                        ("sf and fs at every temperature and supply", lambda key: key[0] in ("sf", "fs"))):
        offsets = [cells["0.2"][0] for key, cells in table.items() if keep(key)]
        lines.append(f"- Span at body 0.2 V over the {label}: {min(offsets):.1f} to {max(offsets):.1f} mV.")
    gains = [(cells["0.4"][0] - cells["0"][0]) / 400 for cells in table.values()]
    lines.append(f"- Body-to-tap gain at DC (0 to 0.4 V): {min(gains):.3f} to {max(gains):.3f}.")
    with open("doc/tapsweep.rst", "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print("\n".join(lines[-4:]))


if __name__ == "__main__":
    sys.exit(main())
