"""C-V of the pfet_01v8 accumulation varactor at 2.44 GHz; writes doc/varactor_cv.rst, a generated file."""

import plainrun


def main():
    output = plainrun.run("benches/varactor_cv.sp", "tt", 1.8, 27, "build/cv")
    rows = [tuple(float(field) for field in line.split()[1:]) for line in output.splitlines() if line.startswith("row ")]
    if len(rows) < 20:
        raise RuntimeError(f"only {len(rows)} bias points")
    top, bottom = rows[0][1], rows[-1][1]
    half = (top + bottom) / 2
    step = next(rows[index][0] + (rows[index][1] - half) / (rows[index][1] - rows[index + 1][1]) * 0.1
                for index in range(len(rows) - 1) if rows[index][1] >= half > rows[index + 1][1])
    lines = plainrun.generated_header("Varactor C-V", "cv", "scripts/varactor_cv.py", "benches/varactor_cv.sp", ", tt, 27 C") + [
        "One pfet_01v8 of W = 10 um, L = 0.5 um, two fingers, source and drain grounded, gate at 0.9 V,",
        "n-well swept. Capacitance and Q are read at 2.44 GHz.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - well (V)",
        "     - gate minus well (V)",
        "     - C (fF)",
        "     - Q",
    ]
    for well, cap, quality in rows:
        lines += [f"   * - {well:.1f}", f"     - {0.9 - well:.1f}", f"     - {cap:.1f}", f"     - {quality:.0f}"]
    lines += ["", f"The capacitance falls from {top:.1f} fF to {bottom:.1f} fF. Its midpoint lies at a well of {step:.2f} V,",
              f"that is {0.9 - step:.2f} V of gate above well, which sets the varactor gate bias in vco_core."]
    with open("doc/varactor_cv.rst", "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print(lines[-2] + " " + lines[-1])


if __name__ == "__main__":
    main()
