"""Series resistance of the tank's pfet_01v8 varactor, in the form of the kit's cap_var_lvt equations.

Every figure here is an estimate. The constants of the form and the corner values of rp1, rcp1, rcn
and rnw are the kit's (sky130_fd_pr__cap_var_lvt.model.spice and libs.tech/ngspice/r+c); the
geometry is the drawing's (layout/vco_core.tcl). doc/varactor.rst gives the mapping.
"""

import math
from dataclasses import dataclass

import numpy as np

# kit resistor corners, res_typical__cap_typical, res_high__cap_high and res_low__cap_low
CORNERS = {
    "tt": {"rp1": 48.2, "rcp1": 145.28, "rcn": 182.0, "rnw": 1700.0},
    "ss": {"rp1": 53.52, "rcp1": 213.88, "rcn": 296.1, "rnw": 2022.0},
    "ff": {"rp1": 44.0, "rcp1": 61.28, "rcn": 103.6, "rnw": 1378.0},
}

# constants of sky130_fd_pr__cap_var_lvt
CON_SP = 0.17
K_POLY = 12.0
N1 = 0.1
N2 = 0.28
A_POLY = 1.15
A_POLYC = 1.0
A_CON = 1.0
A_NWELL = 1.0
B_NWELL = 0.6
C_NWELL = 2.0
TC1 = 3e-3
TREF = 30.0
KIT_VTR = 0.16
# the kit moves cap_var_lvt's c-v and its vtr together by corner (corners/*/nonfet.spice)
KIT_SHIFT = {"tt": 0.0, "ss": 0.112, "ff": -0.112}
DWR = -0.02
DLR = 0.02
DWP = -0.5
LDIFF = 0.15

# the c-v step is where c lies halfway between its values at gate-to-well -0.6 and +1.0 V; the bias
# terms sit at the kit's offset below it, and a bench finds the pfet's own step on a probe finger
STEP_ENDS = (-0.6, 1.0)
PROBE_GATE = 1.0


def kit_shape(volts):
    v = np.asarray(volts, dtype=float)
    return np.tanh((v - 0.3333) / 0.21875) + 0.9 * np.tanh((v - 0.2380952) / 0.125)


def kit_step():
    grid = np.linspace(STEP_ENDS[0], STEP_ENDS[1], 16001)
    shape = kit_shape(grid)
    return float(np.interp(0.5 * (shape[0] + shape[-1]), shape, grid))


KIT_STEP = kit_step()
STEP_OFFSET = KIT_STEP - KIT_VTR

# the pfet's step at each corner, from benches/varactor.sp
PFET_STEP = {"tt": 0.35, "ss": 0.22, "ff": 0.46}


class VaractorError(ValueError):
    pass


@dataclass(frozen=True)
class Kit:
    """cap_var_lvt of gate width w and length l, um."""
    w: float = 5.0
    l: float = 0.5

    def terms(self, corner, step=None):
        kit = corner_values(corner)
        wd, ld = self.w, self.l
        wl = (wd - 2 * DWR) / (ld - 2 * DLR)
        path = (0.5 * (ld - 2 * DLR) + LDIFF) / (2 * (wd - 2 * DWR))
        poly_contacts = max((self.l - 0.14) / (2 * CON_SP), 1.0)
        diff_contacts = (self.w - 2 * 0.06 + CON_SP) / (2 * CON_SP)
        a = (A_POLY * kit["rp1"] * wl / K_POLY + A_POLYC * kit["rcp1"] / poly_contacts
             + A_CON * kit["rcn"] / diff_contacts + A_NWELL * kit["rnw"] * path)
        b1 = B_NWELL * kit["rnw"] * path
        c = C_NWELL * kit["rnw"] * (0.5 * (ld - 2 * DLR) + LDIFF) / (2 * (wd - 2 * DWP))
        return a, b1, c, KIT_VTR + KIT_SHIFT[corner_name(corner)]


@dataclass(frozen=True)
class Drawn:
    """pfet_01v8 varactor drawn as rows of fingers with n+ tap strips along both sides of every row.

    The well current flows along the finger's width to the taps, so the finger's width takes the
    place of cap_var_lvt's gate length and a row's length the place of its gate width. The peak at
    the c-v step comes from the accumulation layer under the gate and uses the kit's ldiff; the well
    terms run on through the field-oxide gap to the tap.
    """
    w: float = 0.5
    l: float = 0.5
    fingers: int = 48
    rows: int = 10
    pitch: float = 0.79
    gap: float = 0.61
    gate_ends: int = 2
    contacts_per_end: int = 1
    tap_length: float = 38.2

    @property
    def count(self):
        return self.fingers * self.rows

    @property
    def junction(self):
        """Source or drain area (um2) and perimeter (um) of one finger, half of a 0.29 um strip."""
        return 0.148 * self.w, self.w + 0.3

    def weights(self):
        """Factors of rp1, rcp1, rcn and rnw in the form's a, and of rnw in b1 and c."""
        half = 0.5 * (self.w - 2 * DLR)
        row = self.fingers * self.pitch
        feed = K_POLY if self.gate_ends == 2 else K_POLY / 4
        tap_contacts = (self.tap_length - 2 * 0.06 + CON_SP) / (2 * CON_SP)
        well = (half + self.gap) / (2 * (row - 2 * DWR))
        return {"rp1": A_POLY * ((self.w - 2 * DWR) / (self.l - 2 * DLR)) / feed / self.count,
                "rcp1": A_POLYC / (self.gate_ends * self.contacts_per_end) / self.count,
                "rcn": A_CON / tap_contacts / self.rows,
                "rnw": A_NWELL * well / self.rows,
                "b1": B_NWELL * well / self.rows,
                "c": C_NWELL * (half + LDIFF) / (2 * (row - 2 * DWP)) / self.rows}

    def terms(self, corner, step=None):
        kit = corner_values(corner)
        weights = self.weights()
        a = sum(weights[name] * kit[name] for name in ("rp1", "rcp1", "rcn", "rnw"))
        step = PFET_STEP[corner] if step is None else step
        return a, weights["b1"] * kit["rnw"], weights["c"] * kit["rnw"], step - STEP_OFFSET


def corner_name(corner):
    if corner not in CORNERS:
        raise VaractorError(f"no kit resistor values for corner {corner!r}")
    return corner


def corner_values(corner):
    return CORNERS[corner_name(corner)]


def resistance(volts, corner, temp, geometry=Drawn(), step=None):
    """Series resistance in ohm at gate-to-well voltage volts (V), corner and temperature temp (C).

    step is the pfet's c-v step (gate-to-well V) where a bench has measured it; the kit's cap_var_lvt
    has its own.
    """
    v = np.asarray(volts, dtype=float)
    if not np.all(np.isfinite(v)) or not math.isfinite(temp):
        raise VaractorError("voltage and temperature must be finite numbers")
    a, b1, c, vtr = geometry.terms(corner, step)
    step = 0.5 * np.tanh((v - vtr) / N1) + 0.5
    peak = 20 * c * step * np.exp(-np.abs((v - vtr) / N2))
    return (a + b1 * step + peak) * (1 + (temp - TREF) * TC1)


def quality(volts, farads, corner, temp, frequency=2.44e9, geometry=Drawn(), step=None):
    return 1 / (2 * math.pi * frequency * np.asarray(farads, dtype=float)
                * resistance(volts, corner, temp, geometry, step))


# fraction of a body resistor that pfet_01v8 shows in series at 2.44 GHz, against gate-to-well voltage
# (ac runs of w 0.5, l 0.5, m 480 with the five body resistors at 50 to 8000 ohm, tt: 0.371 at -0.6 V,
# 0.414 at 0.05 V, 0.465 at 0.8 V; w 1, m 240 agreed within 0.5%)
BODY_SHARE = (0.418, 0.048, 0.05, 0.45)


def body_resistor(volts, corner, temp, geometry=Drawn(), step=None):
    """Value of each of the five body resistors (rbpb, rbpd, rbps, rbdb, rbsb) that carries the loss."""
    mid, swing, centre, width = BODY_SHARE
    share = mid + swing * np.tanh((np.asarray(volts, dtype=float) - centre) / width)
    return geometry.count * resistance(volts, corner, temp, geometry, step) / share


# an oscillating bench takes the loss averaged over the gate's swing, whose amplitude is about this share
# of the supply (the tank swing is set by the supply, and the coupling capacitor passes 0.73 to 0.85 of it
# to the gate); a start-up bench, whose gates do not swing yet, takes it at the bias alone
SWING_SHARE = 0.38
PHASES = 8


def body_resistor_swing(volts, amplitude, corner, temp, geometry=Drawn(), step=None):
    """body_resistor averaged over PHASES evenly spaced phases of a sinusoid of amplitude (V) about volts."""
    if not math.isfinite(amplitude) or amplitude < 0:
        raise VaractorError("the swing's amplitude must be a finite number, zero or more")
    v = np.asarray(volts, dtype=float)
    return np.mean([body_resistor(v + amplitude * math.sin(2 * math.pi * k / PHASES), corner, temp, geometry, step)
                    for k in range(PHASES)], axis=0)


def worst(points):
    """(volts, q) of the lowest q among (volts, q) pairs."""
    pairs = [(float(v), float(q)) for v, q in points]
    if not pairs:
        raise VaractorError("no points")
    if any(not math.isfinite(q) or q <= 0 for _, q in pairs):
        raise VaractorError("a q that is not a positive number")
    return min(pairs, key=lambda pair: pair[1])


def step_lines():
    """.control lines that find the pfet's c-v step on the include's probe finger and keep its vtr in a shell
    variable, which outlives resets and new plots."""
    low, high = STEP_ENDS
    return [f"dc vvarloss_well {PROBE_GATE - high:g} {PROBE_GATE - low:g} 0.01",
            "let varloss_cv = @m.xvarloss_probe.msky130_fd_pr__pfet_01v8[cgg]",
            "let varloss_half = (varloss_cv[0] + varloss_cv[length(varloss_cv) - 1]) / 2",
            "meas dc varloss_well_step when varloss_cv=$&varloss_half",
            f"let varloss_vtr = {PROBE_GATE:g} - varloss_well_step - {STEP_OFFSET:.4f}",
            'set varloss_vtr = "$&varloss_vtr"']


def include_text(geometry=Drawn()):
    """benches/varloss.inc: the form in SPICE, its corner values taken from the kit's own parameters."""
    weights = geometry.weights()
    mid, swing, centre, width = BODY_SHARE
    low, high = STEP_ENDS
    area, perimeter = geometry.junction
    terms = []
    for k in range(PHASES):
        # the swing's sine at each phase is written as a number, since the form repeats once a phase
        v = f"(v(gate, well) + swing * {math.sin(2 * math.pi * k / PHASES):.6f})"
        s = f"(0.5 * tanh(({v} - v(vtr)) / {N1}) + 0.5)"
        terms.append(f"+ {'+ ' if k else ''}(varloss_a + varloss_b1 * {s} + 20 * varloss_c * {s} * exp(-abs(({v} - v(vtr)) / {N2})))"
                     f" / ({mid} + {swing} * tanh(({v} - {centre}) / {width}))")
    terms = "\n".join(terms)
    return f"""* generated by python3 -m model.varactor from model/varactor.py; do not edit
* Loss of the drawn varactors (doc/varactor.rst) carried on the body resistors of their m fingers,
* which leaves the device and its c-v curve as they are. A bench includes this file and adds one line
* for each varactor, gate and well nets first, with swing the gate's amplitude where the core oscillates
* (about {SWING_SHARE} of the supply) and none in a start-up bench:
*   xvarloss_p xdut.vgp vtune varloss_vtr varloss_p varloss swing={{{SWING_SHARE} * vdd}}
*   xvarloss_n xdut.vgn vtune varloss_vtr varloss_n varloss swing={{{SWING_SHARE} * vdd}}
* and copies these lines into .control ahead of its own save and analysis, with its own instance path:
*   save v(varloss_p) v(varloss_n) @m.xvarloss_probe.msky130_fd_pr__pfet_01v8[cgg]
*   dc vvarloss_well {PROBE_GATE - high} {PROBE_GATE - low} 0.01
*   let varloss_cv = @m.xvarloss_probe.msky130_fd_pr__pfet_01v8[cgg]
*   let varloss_half = (varloss_cv[0] + varloss_cv[length(varloss_cv) - 1]) / 2
*   meas dc varloss_well_step when varloss_cv=$&varloss_half
*   let varloss_vtr = {PROBE_GATE} - varloss_well_step - {STEP_OFFSET:.4f}
*   alter vvarloss_vtr dc = $&varloss_vtr
*   op
*   let varloss_rbp = v(varloss_p)
*   let varloss_rbn = v(varloss_n)
*   let varloss_good = 0
*   foreach varloss_r rbpb rbpd rbps rbdb rbsb
*     alter @m.xdut.xvp.msky130_fd_pr__pfet_01v8[$varloss_r] = $&varloss_rbp
*     alter @m.xdut.xvn.msky130_fd_pr__pfet_01v8[$varloss_r] = $&varloss_rbn
*     let varloss_good = varloss_good + (abs(@m.xdut.xvp.msky130_fd_pr__pfet_01v8[$varloss_r] / varloss_rbp - 1) lt 1e-4)
*     let varloss_good = varloss_good + (abs(@m.xdut.xvn.msky130_fd_pr__pfet_01v8[$varloss_r] / varloss_rbn - 1) lt 1e-4)
*   end
*   if varloss_good ne 10
*     echo varloss: only $&varloss_good of the 10 body resistors took their value
*     quit
*   end
*   echo varloss_body_ohm $&varloss_rbp $&varloss_rbn
* The op reads the gates where the deck's sources put them at time zero or at their dc values.

.param varloss_a = {{rp1 * {weights['rp1']:.6g} + rcp1 * {weights['rcp1']:.6g} + rcn * {weights['rcn']:.6g} + rnw * {weights['rnw']:.6g}}}
.param varloss_b1 = {{rnw * {weights['b1']:.6g}}}
.param varloss_c = {{rnw * {weights['c']:.6g}}}

.subckt varloss gate well vtr rb swing=0
brb rb 0 v = {geometry.count / PHASES} * (1 + (temper - {TREF}) * {TC1}) * (
{terms})
.ends

* one finger at the varactor's gate bias, its well swept to find the pfet's c-v step
vvarloss_gate varloss_gate 0 {PROBE_GATE}
vvarloss_well varloss_well 0 0
xvarloss_probe 0 varloss_gate 0 varloss_well sky130_fd_pr__pfet_01v8 w={geometry.w:g} l={geometry.l:g} ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}
vvarloss_vtr varloss_vtr 0 0
"""


def main():
    with open("benches/varloss.inc", "w") as handle:
        handle.write(include_text())


if __name__ == "__main__":
    main()
