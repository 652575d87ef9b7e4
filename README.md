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

RESULTS_TABLE

## Setting up and running

The project needs ngspice, Python 3 with NumPy and pytest, make, the SKY130 kit under `$PDK_ROOT`, and
`signoff`, the project's sign-off tool. Only a run that `signoff` closes with `SIGNOFF PASS` is signed
off; `SIGNOFF OPEN` means that the items in signoff/pending are still open.

On a fresh machine these two commands do all the set-up. The first runs the main job, the function
bench of the whole macro at the typical corner, and the second passes the tests:

```
make function
make test
```

`make signoff` runs the whole sign-off, as CI does (`.ci/run`). `make BENCH CORNER=ss` runs one bench
at one corner, and `make tapsweep`, `make cv` and `make bankstress` run the sweeps kept outside CI.

## Layout of the project

| Path | Contents |
|---|---|
| cells/ | one hand-written subcircuit a block, the top level codrift_vco.spice and the lumped inductor ind_ct.spice |
| benches/ | plain ngspice decks, one a bench |
| scripts/vcomeas.py | derived figures of the benches (start-up, coverage margin, Kvco ratio, drift, imbalance, settling, Leeson estimate) |
| scripts/tapsweep.py, varactor_cv.py, plainrun.py | sweeps run in plain ngspice outside sign-off |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | design review, design failures, tap sweep and varactor C-V records |
| tests/ | tests of the measurement module |
