# codrift-vco

codrift-vco is a 2.4 GHz current-reuse LC VCO hard macro on SKY130 for the frequency synthesizer of a
low-power radio. It covers 2.400 to 2.4835 GHz with a 2-bit coarse band and a vtune input, draws
under 11 mW, and delivers a CML carrier, a CMOS carrier divided by 16 and an analog test bus. One
pfet_01v8_lvt and one nfet_01v8_lvt conduct together across a center-tapped inductor, so the core
draws its current once. The NMOS sits in a deep n-well, and a continuous loop drives its body until
the inductor's center tap rests at half of the core supply, which is where the NMOS and PMOS
strengths match and the two output swings are equal.

The design grew from two papers: the paper on a current-reuse LC VCO with a self-detecting and
correcting body-bias circuit (Micromachines, 2026, volume 17, article 713; Section 2.1 for the tap node
and the correction circuit), and N. Anjum, V. K. S. Yadav and V. Nath, "Design Voltage-Controlled
Oscillator using I-MOS Varactor for Selective Tuning for UHF Band Applications", 2025 (Section 3 for
the complementary cross-coupled tank).

## Block diagram

```
 band1 band0 en test
    |    |    |   |
    v    v    v   v
   vco_ctrl --- en_b, bank[1:0], bank_b[1:0], loop_on ----------------------+
    |                                                                       |
    v            ind_ct (4 nH, Q 10)                                        |
 vco_bias     xp o---/\/\/---o tap o---/\/\/---o xn                         |
    |            |             |                |                           |
    |   +--------+-------------+----------------+--------+                  |
    |   | vco_core: header, MP, MN (DNW), varactors,      |<-- vtune        |
    |   |           2-bit MIM bank, Ctap                  |                 |
    |   +--------+------------------+------------+--------+                 |
    |            | xp, xn           | tap, vcore | body                     |
    |            v                  v            |                          |
    +-----> vco_buf ---------> sdc_loop <--------+<-------------------------+
    |         |    \            (dividers, low-pass, OTA, clamp,
    |   out_p,out_n  \           test switch) ---> atb0 (body), atb1 (tap)
    |                 v
    +-----------> cml_div2 --> cml2cmos --> tspc_div8 --> div16
```

## Ports

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V, -40 to 85 C |
| en | input | high enables the macro; low turns every current off and grounds the body |
| test | input | high opens the loop and grounds the body, so the uncorrected core is seen |
| band1, band0 | input | coarse band; each bit adds its weight of bank capacitance, 00 is the highest band |
| vtune | analog input | 0.2 V to vdd - 0.2 V in use |
| out_p, out_n | output | CML carrier, loaded by 50 fF each in every bench |
| div16 | output | CMOS carrier divided by 16, loaded by 50 fF |
| atb0, atb1 | analog output | test bus, body and center tap, connected while en is high; 2 pF and 10 Mohm in every bench |

The self-test pins (ref_clk, st_lo, st_hi, st_flag) come with the self-test logic and are not built yet.

## Results

All figures below are from the schematic (no layout is drawn yet) and come from one run of `.ci/run`
on a clean clone of commit 0687fdb (2026-12-24). Rows of the specification marked extracted are judged on the schematic
until the core is drawn. A dash marks a row that the specification states at the typical corner only.
The imbalance and body rows take 8 fixed-seed mismatch samples at each corner.

| Figure | Limit | Unit | tt | ss | ff | Status |
|---|---|---|---|---|---|---|
| Divide ratio, carrier over div16 | 15.9 to 16.1 | | 16.00 | 16.00 | 16.00 | met |
| Power, oscillating and dividing | at most 11 | mW | 9.80 | - | - | met |
| Supply current, en low | at most 10 | uA | 4.4 | 3.7 | 6.6 | met (project row) |
| Start-up to 400 mVpp, vtune_lo | at most 150 | ns | 1.1 | 4.9 | 0.9 | met |
| Start-up to 400 mVpp, vtune_hi | at most 150 | ns | 1.1 | 2.2 | 0.9 | met |
| Band coverage margin, best code | at least 0 | MHz | 61.8 | 77.4 | 42.0 | met |
| Kvco ratio, vtune 0.4 to 1.4 V | at most 4 | | 1.58 | - | - | met |
| Frequency drift, -40 to 85 C, vtune 0.9 V | at most 2 | % | 1.05 | - | - | met |
| Swing imbalance | at most 10 | % | 3.00 to 3.05 | 3.06 to 3.12 | 2.49 to 2.55 | met |
| Body settled within 5 mV of final, from enable | at most 1000 | ns | 275 | 415 | 164 | met |
| Loop phase margin, lower of atb open and loaded | at least 60 | deg | 133 | no crossing | no crossing | open |
| DC loop gain with the oscillating core, atb loaded | (plan: 20) | dB | 2.6 | -21 | -60 | open |
| Tap low-pass pole over loop crossing, atb open | at least 4 | | 35 | no crossing | no crossing | open (project row) |
| Settled body | 0.12 to 0.30 | V | 0.33 | 0.25 to 0.27 | 0.33 | open (project row) |
| Body with the loop driven to its limit | at most 0.40 | V | 0.31 | 0.27 | 0.37 | met |
| Body in test mode | at most 10 | mV | 0.000 | 0.000 | 0.000 | met |
| div16 edges with a dead core | 0 | | 0 | 0 | 0 | met (project row) |
| Phase noise at 1 MHz, Leeson estimate from .noise and Q 10 | at most -115 (stretch) | dBc/Hz | -124 | -125 | -124 | met, an estimate |
| Model against transistors | at most 1 | % | | | | not built |
| Self-test bench, reset, slack and routing | | | | | | not built |

The carrier is 2473 MHz at tt in band 01 with vtune at 0.9 V, and the core draws about 3.1 mA. The
correction loop is closed in normal mode and its body moves, but the oscillating core moves its tap by
only 0.023 to 0.042 V per volt of body (0.06 to 0.08 when silent). The single-stage OTA therefore gives
a DC loop gain of about 3 dB at tt, and at ss and ff the natural tap offset exceeds the loop's reach,
so the body rests at 0.05 V and 0.39 V there (loop bench). The tap sweep (doc/tapsweep.rst) shows the
same from the DC side. These rows stay open in signoff/pending.

### CPU time

Each bench is one single-threaded ngspice run per corner and sample. The times below are the wall
times of the tt runs during the same CI run, with eight runs in parallel on eight cores, which is close
to their CPU time.

| Bench | Runs in CI | Time of one tt run (s) |
|---|---|---|
| function | 3 | 145 |
| startup | 3 | 131 |
| tuning | 3 | 115 |
| kvco | 1 | 95 |
| tempco | 1 | 52 |
| imbalance | 24 (8 samples a corner) | 199 |
| loop | 3 | 26 |
| loopdc | 3 | under 1 |
| noise | 3 | 16 |
| deadcore | 3 | 27 |

The whole CI run took 18 minutes of wall time and 115 minutes of CPU time on eight cores. The imbalance
samples are about two thirds of it.

## Layout

vco_core is drawn by layout/vco_core.tcl, a Magic script that places the kit's own device generators
and draws every wire by hand. `make layout` writes build/gds/vco_core.gds, and `make layout-png` draws
doc/img/vco_core_layout.png from it with layout/snapshot.py (drawing layers only).

![vco_core layout](doc/img/vco_core_layout.png)

The tank is mirrored about the vertical axis. The varactor coupling capacitors sit in the top corners
with the varactors and their gate resistors underneath, and the fixed capacitors and the two bank bits
follow below. Their top plates join the xp and xn trunks on metal 4, which end at the inductor pins on
the top edge beside Ctap. The centre column holds, from the top, Ctap, the enable header, MP, MN and
the two bank switches with their shunts. MP's drain and MN's drain reach their trunks over metal 4
straps of the same 34 um. MN sits in its own p-well over deep n-well, tapped onto the body pin by its
guard ring and enclosed by an n-well ring on vdd. The vcore decoupling capacitor, the varactor bias
divider and the bank bias resistors fill the bottom band. The block is 194 um by 230 um.

Magic extracts no junction between the p-well and the deep n-well, so cells/vco_core.spice no longer
carries the pw2dn diode that modelled it. At 150 um2 it loaded the body with about 40 fF, against the
2 pF or more of the loop's body capacitor.

The configuration signoff/vco_core.toml holds the drawn core to its own row, start-up from the enable
edge with the body held at 0 V, band 11 and vtune at its low end (benches/corestart.sp), simulated on
the extracted netlist with capacitance only. Its planted fault (tests/faults/mn_pwell_tap_off.patch)
leaves MN's p-well tap off the body wire and must fail LVS.

| Check | tt | ss | ff |
|---|---|---|---|
| DRC, KLayout deck and Magic's full rules | 0 errors | | |
| LVS | 34 devices and 13 ports match | | |
| Start-up to 400 mVpp, extracted (at most 150 ns) | 0.35 ns | 1.20 ns | 0.27 ns |
| Carrier in that bench, extracted (schematic) | 2132 MHz (2237) | 2064 MHz | 2203 MHz |

Start-up is this fast because the header's turn-on kicks the tank with about 0.4 V differential in its
first half cycle, and the core holds the swing from there. The extracted wiring adds about 300 fF to each of xp
and xn. Half of it (155 fF) lies between each tank node and its varactor gate node (vgp, vgn), in
parallel with the coupling capacitor, and each gate node carries another 73 fF to vss, which narrows
the varactor's share of the tank. At tt this lowers the carrier in band 11 by 4.7%, which the tuning
plan must absorb once signoff/vco.toml simulates the drawn core.

## Setting up and running

The project needs ngspice, Magic, KLayout, Python 3 with NumPy and pytest, make, the SKY130 kit under `$PDK_ROOT`, and
`signoff`, the project's sign-off tool. Only a run that `signoff` closes with `SIGNOFF PASS` is signed
off; `SIGNOFF OPEN` means that the items in signoff/pending are still open.

On a fresh machine these two commands do all the set-up. The first runs the main job, the function
bench of the whole macro at the typical corner, and the second passes the tests:

```
make function
make test
```

`make layout` builds the GDS of the drawn blocks, which the sign-off of their own configurations
reads. `make signoff` runs the sign-off of signoff/vco.toml, and CI (`.ci/run`) runs every
configuration. `make BENCH CORNER=ss` runs one bench
at one corner, and `make tapsweep`, `make osctap`, `make crossings`, `make cv` and `make bankstress` run the
sweeps kept outside CI.

## Layout of the project

| Path | Contents |
|---|---|
| cells/ | one hand-written subcircuit a block, the top level codrift_vco.spice and the lumped inductor ind_ct.spice |
| benches/ | plain ngspice decks, one a bench |
| scripts/vcomeas.py | derived figures of the benches (start-up, coverage margin, Kvco ratio, drift, imbalance, settling, Leeson estimate) |
| scripts/tapsweep.py, osctap.py, crossings.py, varactor_cv.py, plainrun.py | sweeps run outside sign-off, in plain ngspice or through `signoff sim` |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | design review, design failures, and the records of the tap sweeps, the crossings and the varactor C-V |
| layout/ | layout scripts of the drawn blocks and the picture script |
| tests/ | tests of the measurement module |
| tests/faults/ | planted faults, applied by sign-off to a copy of the project |
