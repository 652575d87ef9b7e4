# codrift-vco

codrift-vco is a 2.4 GHz current-reuse LC VCO hard macro on SKY130 for the frequency synthesizer of a
low-power radio. It covers 2.400 to 2.4835 GHz with a 2-bit coarse band and a vtune input, draws
10.19 mW at tt (CI run below) and 15.8 mW at ff (function bench on checkout ffe1442), both with the
core and loop extracted, and delivers a CML carrier, a CMOS carrier divided by 16 and an analog test
bus. One pfet_01v8_lvt and one nfet_01v8_lvt conduct together across a center-tapped inductor,
so the core draws its current once. The NMOS sits in a deep n-well, and a continuous loop drives
its body until the inductor's center tap rests at half of the core supply, which is where the NMOS
and PMOS strengths match and the two output swings are equal.

The design grew from two papers: the paper on a current-reuse LC VCO with a self-detecting and
correcting body-bias circuit (Micromachines, 2026, volume 17, article 713; Section 2.1 for the tap node
and the correction circuit), and N. Anjum, V. K. S. Yadav and V. Nath, "Design Voltage-Controlled
Oscillator using I-MOS Varactor for Selective Tuning for UHF Band Applications", 2025 (Section 3 for
the complementary cross-coupled tank).

The datasheet is doc/datasheet.rst.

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
| en | input | high enables the macro; low turns every current off, grounds the body and resets the self-test |
| test | input | high opens the loop and grounds the body, so the uncorrected core is seen |
| band1, band0 | input | coarse band; each bit adds its weight of bank capacitance, 00 is the highest band |
| vtune | analog input | 0.2 V to vdd - 0.2 V in use |
| ref_clk | input | self-test reference, 16 MHz nominal, held low in use |
| st_lo[9:0], st_hi[9:0] | input | self-test count limits, static while the self-test runs |
| out_p, out_n | output | CML carrier, loaded by 50 fF each in every bench |
| div16 | output | CMOS carrier divided by 16, loaded by 50 fF |
| atb0, atb1 | analog output | test bus, body and center tap, connected while en is high; 2 pF and 10 Mohm in every bench |
| st_flag | output | high from reset and after any self-test window whose count lay outside st_lo to st_hi |

The self-test pins belong to the self-test logic (rtl/selftest.sv), a synthesised block on sky130hd
that takes div16, en and test from the analog part. The analog part's netlist, cells/codrift_vco.spice,
carries the other pins, and its benches load div16 with 50 fF in place of the logic's input.

## Results

The figures below come from one run of `.ci/run` on a clean clone of commit 76a6710 (2026-12-26,
empty HOME), which ended with SIGNOFF OPEN for signoff/vco.toml and signoff/vco_core_rc.toml, each
failing only rows listed in signoff/pending, and SIGNOFF PASS for vco_core and sdc_loop. vco_core
and sdc_loop are simulated as drawn: Magic's extraction with capacitance only, with the parallel
fingers of each device written as one instance of one finger's width with the finger count as m and
as the kit's mult and its schematic name, each finger's junctions from its own drawn geometry
(scripts/mergefingers.py). The tests hold this merged netlist to the unmerged extraction at the DC
point and in a short transient. Every other block is simulated from its schematic. Every bench that
carries the tank sets the varactors' loss from their loss model (doc/varactor.rst). The Source column
says which figures that makes extracted and which come from the model or the logic. A dash marks a
row that the specification states at the typical corner only. The imbalance and body rows take the
nominal run and 8 fixed-seed mismatch samples at each corner, and the divider row 24 samples at ss.

The last column gives the figure of the CI run of commit f396863 wherever it differs. Between the
two runs the varactors were drawn again as short fingers with n+ taps along every row and their loss
model carried in every bench, MP and MN were scaled up together by a quarter for start-up with twice
the coil's loss, the fixed MIMs were trimmed for the new varactors, the varactor gate bias was made
four times faster, the closed-loop imbalance runs grew from 1.2 to 1.5 us, and settling is judged
against a tail at the slowest node's time constant (the design review, R54 to R70). cml2cmos's PMOS
mirror was then made four times wider and its tail half again larger (R71), which moved the power
at tt from 10.13 to 10.19 mW and left every other figure of the run of eb59e49 as it was. The loop at tt
lost its unity-gain crossing (DC loop gain -0.05 dB against +1.6 dB), so its phase margin and pole
spacing are no longer measured at any corner. The datasheet (doc/datasheet.rst) carries the same table.

| Figure | Limit | Unit | tt | ss | ff | Source | Status | Before (f396863) |
|---|---|---|---|---|---|---|---|---|
| Divide ratio, carrier over div16 | 15.9 to 16.1 |  | 16.00 | 16.00 | 16.00 | extracted core and loop | met | same |
| Start-up to 400 mVpp, vtune_lo | at most 150 | ns | 1.2 | 2.3 | 1.0 | extracted core | met | ss 3.5 |
| Start-up to 400 mVpp, vtune_hi | at most 150 | ns | 1.2 | 2.1 | 1.0 | extracted core | met | ss 2.5 |
| Band coverage margin, best code | at least 0 | MHz | 52.5 | 55.2 | 45.3 | extracted core | met | tt 89.8; ss 44.3; ff 82.3 |
| Swing imbalance, loop closed | at most 10 | % | 1.51 to 1.64 | 1.69 to 1.87 | 0.79 to 0.84 | extracted core and loop | met | tt 2.59 to 2.67; ss 2.81 to 3.02; ff 2.01 to 2.05 |
| Kvco ratio, vtune 0.4 to 1.4 V | at most 4 |  | 1.76 | - | - | extracted core | met | 1.34 |
| Frequency drift, -40 to 85 C, vtune 0.9 V | at most 2 | % | 1.30 | - | - | extracted core | met, 0.70 points of margin | 1.81 |
| Power, oscillating and dividing | at most 11 | mW | 10.19 | - | - | extracted core | met | 9.31 |
| Model against transistors, vtune 0.4, 0.9, 1.4 V | at most 1 | % | 0.999 | 0.49 | 1.65 | model against extracted core and loop | missed at ff (listed) | tt 0.60; ss 0.27; ff 1.04 |
| Phase noise at 1 MHz, Leeson estimate from .noise and Q 10 | at most -115 (stretch) | dBc/Hz | -124.7 | -125.3 | -124.4 | extracted core | met, an estimate of the tank's own noise only (the FM from the varactor bias and body noise is left out, so the macro's is higher) | tt -125.2; ss -125.9; ff -124.8 |
| Loop phase margin, lower of atb open and loaded | at least 60 | deg | no crossing | no crossing | no crossing | extracted core and loop | open, out of reach at ss and ff (three attempts), no crossing at tt | tt 135 |
| Body settled within 5 mV of a final value with no tail left, from enable | at most 1000 | ns | 604 | 476 | 348 | extracted core and loop | met | tt 723; ss 486; ff 313 |
| Body with the tap at the supply | at most 0.40 | V | 0.318 | 0.258 | 0.387 | extracted loop | met | same |
| Body in test mode | at most 10 | mV | 0.000 | 0.000 | 0.000 | extracted loop | met | same |
| Self-test bench, failed checks | 0 |  | 0 | - | - | RTL in Icarus | met | same |
| Self-test reset, unknown outputs | 0 |  | 0 | - | - | RTL in Icarus | met | same |
| Self-test slack, slow and fast library corners, 5% derate | at least 0 | ns | 0.125 and 0.070 | - | - | routed on sky130hd | met | same |
| Self-test routing and design-rule violations | 0 |  | 0 | - | - | routed on sky130hd | met | same |
| Smallest band step, vtune 0.9 V | 1.5 to 4 | % | 2.23 | 2.46 | 2.00 | model | met (project row) | tt 2.15; ss 2.34; ff 1.96 |
| Settled body | 0.12 to 0.30 | V | 0.174 to 0.230 | 0.049 to 0.056 | 0.281 to 0.296 | extracted core and loop | open at ss (project row) | tt 0.206 to 0.261; ss 0.050 to 0.056; ff 0.288 to 0.298 |
| Tap low-pass pole over loop crossing, atb open | at least 4 |  | no crossing | no crossing | no crossing | extracted loop | open (project row) | tt 10.1 |
| Supply current, en low | at most 10 | uA | 4.4 | 3.7 | 6.8 | extracted core and loop | met (project row) | same |
| div16 edges with a dead core | 0 |  | 0 | 0 | 0 | schematic | met (project row) | same |
| Divide ratio with mismatch, tank nodes driven at 0.72 V amplitude a side, 2400 and 2483.5 MHz | 15.9 to 16.1 |  | - | 15.999 to 16.001 | - | carrier path from vco_buf, schematic, 24 samples | met (project row, new) | new row |
| Clamp step, second overshoot over the first | at most 0.2 |  | 0.00 | 0.12 | 0.00 | extracted loop | met (project row) | same |
| Body peak from enable, imbalance / startup, until the body is flat | at most 0.40 | V | 0.176 to 0.232 / not read | 0.051 to 0.057 / 0.060 | 0.283 to 0.300 / 0.294 | extracted core and loop | met; startup not read at tt (listed) | tt 0.207 to 0.262 / 0.248; ss 0.051 to 0.057 / 0.058; ff 0.291 to 0.302 / 0.296 |
| Body peak after leaving test mode, until the body is flat | at most 0.40 | V | 0.193 | 0.053 | 0.292 | extracted core and loop | met (project row) | tt 0.232; ss 0.054; ff 0.295 |
| Clamp current at the loop's rest over the OTA's output current | at most 1 | % | 0.003 | (0.000) | (8.27) | extracted core and loop | met (project row at tt); ss and ff printed only | same at tt |
| Core start-up, vco_core alone, body at 0 V, band 11, vtune_lo | at most 150 | ns | 0.34 | 0.71 | 0.27 | extracted core | met | ss 1.16 |
| Start-up with the coil at Q 5, varactor loss carried, worst of three vtune points | at most 150 | ns | 0.35 | 4.55 | 0.28 | extracted core | met (project row, new) | new row |
| Net negative conductance across the tank, resistive extraction, coil at Q 5, varactor loss at its peak | at least 0.3 | mS | 0.43 | -1.14 | 0.85 | resistive extraction of the core | missed at ss (project row, new, listed) | new row |
| Varactor loss carried against its model, over vtune | at most 10 | % | 1.1 | 3.5 | 3.7 | one varactor, schematic form | met (project row, new) | new row |
| Loss model's form against cap_var_lvt's own resistance | at most 20 | % | 0.15 | 1.65 | 1.60 | kit varactor | met (project row, new) | new row |
| Lowest varactor Q at 2.44 GHz over vtune | at least 4 (stretch) |  | 4.64 | 4.58 | 5.15 | one varactor, loss model | met, an estimate | new row |

Printed beside the rows, from the same run: the swing imbalance in test mode is 1.65 to 1.78,
1.69 to 1.77 and 1.01 to 1.09% at tt, ss and ff. The tap lies +3.3 to +4.6 mV from half of vcore
in test mode and -1.4 to -0.5 mV with the loop closed at tt, -14.4 to -12.9 and -16.1 to -14.7 mV
at ss, and +14.1 to +15.4 and +8.1 to +9.3 mV at ff. The mismatch samples settle within 540 to
745 ns at tt. The DC loop gain with the oscillating core is -0.05, -31.7 and -39.4 dB, and at the
loop's rest at tt the OTA's mirror carries 58.6 uA and the clamp 1.5 nA. Kvco runs from 117 to
206 MHz/V over vtune 0.4 to 1.4 V at tt (177 to 238 MHz/V before) and is 176 MHz/V at 0.9 V. The
temperature drift of 1.30% leaves 0.70 points of the 2% row, against 0.19 points before.

The clamp row is stated at tt alone, because the loop is centred on the typical corner. Its ss and
ff figures, in parentheses, come from the same run's loop bench. At ss the body rests at 0.042 V
and the clamp carries nothing. At ff the loop is out of its window and rests on the clamp's knee:
body 0.296 V, clamp 7.9 uA against the mirror's 87.8 uA.

The drawn blocks sign off in their own configurations: signoff/vco_core.toml (core start-up with
the body at 0 V, band 11, vtune_lo, the start-up margin with the coil at Q 5 and the varactor bench)
and signoff/sdc_loop.toml (body with the tap at the supply, at most 0.40 V and at least 0.20 V),
both with zero DRC errors in KLayout's deck and Magic's rules and an LVS match, and each with its
planted faults caught: a p-well tap of MN left off and the deep n-well's tie to vdd left off, both
caught by LVS of vco_core, and the OTA's inputs swapped in sdc_loop, caught by its reach row.
signoff/vco_core_rc.toml simulates signoff's own extraction of vco_core with wire resistance for
the net conductance row. The two faults of signoff/vco.toml (a bit-1 bank capacitor at half its
size, caught by the band step row, and the self-test's upper limit compared the wrong way, caught by
the self-test bench) are caught in the same run. Outside CI, `make rcstart` finds that the core
starts at ss and tt on its resistive extraction with the coil at Q 10 (see Layout).

The core drew 2.84 mA at tt, 27 C, vtune 0.9 V with its body at 0.2 V before MP and MN were scaled up
by a quarter (doc/osctap.rst, not taken again); the macro now draws 10.19 mW at tt. The correction
loop is centred on the typical corner: at tt, 27 C it brings the tap from about +4 mV to within
about 1.5 mV of half of vcore, with the body near the middle of its window. The oscillating core
moves its tap by only 0.02 to 0.04 V per volt of body (0.023 at tt in the loop bench), so at ss and
ff the tap's own offset lies beyond what the body window can correct and the body rests at a window
end with no loop gain, and at tt the loop's gain is now about 0 dB. The three attempts at the
phase-margin row are recorded in doc/attempts, and the band of temperature and supply over which the
loop held at tt before the scaling is in doc/loopband.rst.

![loop band at tt](doc/img/loopband.png)

The varactor gates settle over microseconds after an enable edge, so the tuning, kvco and tempco
benches start every point from the enabled DC point (doc/failures.rst, Carrier read before the
varactor bias settled). The tuning curves of every band at tt, ss and ff with the bias settled,
the model's curves over them, and the loop gain against frequency at tt are in doc/curves.rst.
Those settled curves left a best coverage margin of 54.4, 45.7 and 61.4 MHz at tt, ss and ff
(`make tuningcurves`, checkout 9d07968), within 4 MHz of the tuning bench of that time. They were
taken with the earlier finger merge and the first drawing of vco_core and have not been taken again.

![tuning curves](doc/img/tuning.png)

### CPU time

Each bench is one single-threaded ngspice run per corner and sample, or one command. The table
gives, for the CI run of 76a6710, the sum over each bench's runs of the wall time from the run's
deck to its last output, on eight cores with eight single-threaded runs at a time.

| Bench | Runs in CI | Sum over its runs (min) |
|---|---|---|
| imbalance | 27 (nominal and 8 samples a corner, 1.5 us closed loop) | 147.5 |
| startup | 3 (1 us, both vtune ends) | 20.8 |
| divpath | 48 (24 samples at ss, two carriers, 90 ns each) | 11.2 |
| testexit | 3 | 10.6 |
| model | 3 (7 ngspice runs each) | 9.7 |
| function | 3 | 7.3 |
| rcmargin | 3, in signoff/vco_core_rc.toml | 5.2 |
| tuning | 3 | 3.9 |
| startmargin | 3, in signoff/vco_core.toml | 3.0 |
| kvco | 1 | 1.8 |
| flow | 1 (OpenROAD on two threads) | 1.3 |
| clampstep, loop, deadcore, noise, tempco, loopdc | 3 each (tempco 1) | 5.2 |
| corestart, varactor | 3 each, in signoff/vco_core.toml | 1.0 |
| loopdc | 3, in signoff/sdc_loop.toml | 1.1 |
| selftest | 1 | under 0.1 |

The whole CI run, with the tests, the layouts, their extraction, DRC, LVS, the four
configurations and their planted faults, took 40.4 minutes of wall time and 244 minutes of CPU time
(user 14549 s and system 86 s, measured with `/usr/bin/time -v`) on eight cores with nothing else
running (7b85ad5, before the last clean-up of the divider benches, took 246). That is far over the
150 CPU-minutes that CI is held to. On two cores it would take over 120 minutes of wall time, beyond
CI's limit. The run on eb59e49 took 205 CPU-minutes while `make rcstart` shared the machine, and a
run on afb9729, which differs only in the divider chain's drive, took 287 CPU-minutes earlier the
same day, so the figure moves by tens of minutes between runs. Against the 116 to 121 minutes of the
runs on f396863 and a0bb12d, the closed-loop imbalance runs grew from 1.2 to 1.5 us, so that the
loop shows no tail at the slowest node's time constant, the runs that carry the varactor loss model
take longer per simulated microsecond, and the divider chain's mismatch row adds 48 runs.
Outside CI, on checkout 7ab096a and with CI on the machine for part of the run, `make rcstart` took 80 minutes of wall time and 117 CPU-minutes for its ss and tt runs, two
at a time, about 40 minutes of it each start-up transient. On earlier
checkouts `make model-record` and `make loopband` took about 20 minutes each, `make osctap` about 7
minutes, `make crossings` 17 minutes of CPU time, `make tuningcurves` 63 minutes, `make loopgain`
14 s, `make skew` about 7 minutes and `make stmacro` 14.7 minutes. Without the merged fingers the
drawn core alone carries several hundred transistor fingers against the schematic's 12 transistors,
and the function bench did not finish in 10 minutes on an earlier drawing.

## Layout

vco_core and sdc_loop are drawn by layout/vco_core.tcl and layout/sdc_loop.tcl, Magic scripts that
place the kit's own device generators and draw every wire by hand, with a few shared drawing
procedures in layout/draw.tcl. `make layout` writes build/gds/*.gds, `make extract` extracts them
through `signoff extract` and merges their fingers, and `make layout-png` draws the pictures below
with layout/snapshot.py (drawing layers only; vco_core drawn on checkout eb59e49, whose layout scripts are
those of the CI runs in Results). No GDS or extraction output is committed.

![vco_core layout](doc/img/vco_core_layout.png)

vco_core is 194 um by 230 um. The tank is mirrored about the vertical axis. The varactor coupling
capacitors sit in the top corners with the varactors and their gate resistors underneath, and the
fixed capacitors and the two bank bits follow below. Their top plates join the xp and xn trunks,
metal 4 with metal 5 above, 10 um wide from the inductor pins on the top edge down to MP and MN and
4 um on to the bank. The centre column holds, from the top, Ctap, the enable header, MP, MN and the
two bank switches with their shunts. The header's drain faces MP's source across a metal 3 plate,
MP's and MN's drains reach their trunks on straps of equal length from the centre, and MN's source
drops into a metal 3 bridge across the cell that also carries the fixed capacitors' bottom plates.
Every via stack on the core's current path is an array of cuts (see the layout record). MN sits in its own
p-well over deep n-well, tapped onto the body pin by its guard ring and enclosed by an n-well ring
tied to vdd. A small off pfet in that ring has the ring as its body, so LVS sees the tie. The vcore decoupling
capacitor, the varactor bias divider and the bank bias resistors fill the bottom band. Every pin is
on the cell's edge: xp, xn and tap on the top, vdd on the left on a metal 5 bus, en_b on the right,
vtune on the left, and vss, vcore, body and the bank controls on the bottom. A p+ ring lies under the
vss ring. Magic puts a net's taps in the class of its source and drain diffusion and gives their whole
area to one device terminal on the net (the ring's 988 um2 to one varactor finger). The finger merge
gives such a terminal the size that its sibling fingers have there, and refuses any other junction
larger than one finger draws. Magic extracts no junction between the p-well and the deep n-well, and the schematic
carries no diode for it (see the design failures, Body current from the p-well diode).

![sdc_loop layout](doc/img/sdc_loop_layout.png)

sdc_loop is 225 um by 130 um. The OTA pair and its mirror are common-centroid arrays with a dummy at
each row end, the mirror in four rows, with the output side's two extra fingers placed symmetrically
in the middle rows. The eight res_high_po units of the tap low-pass and the half-vcore string stand
side by side in the order rt1 rr1 rr3 rt2 rt3 rr4 rr2 rt4, so that both halves of each divider share
one centroid. The clamp pair sits side by side in its own well with dummies, and the body and clamp
reference MIMs with the clamp string fill the right-hand side. A vss ring on metal 1 over p+ runs
round the cell, the pins on metal 3 leave through the top edge and those on metal 4 through the
left edge.

Each varactor lies under its coupling capacitor as ten rows of 48 fingers of w 0.5 um and l 0.5 um,
with n+ tap strips along both sides of every row strapped to the vtune bus, every gate contacted at
both ends and tied to its plate, and 1.2 pF of vtune decoupling beside it (doc/varactor.rst, with
the loss model that the benches carry). The gate heads add about 0.4 pF to each varactor gate, and
extraction adds about 0.3 pF more to each tank node, so the fixed tank MIMs are trimmed for the drawn
core (20.34 and 16.1 um square, with MP and MN at 41 and 10 fingers). `make rcstart` extracts the
core with the wire resistance of the nets that carry the tank's current, runs its start-up at ss and
tt on that netlist with the coil at Q 10 and the varactor loss carried, outside CI, and writes the
record Start-up on the resistive extraction (doc/rcstart.rst) with the core's net conductance at
Q 10 and Q 5 beside it. The core starts on that netlist in 3.55 ns at ss and 0.36 ns at tt, where its
net conductance is -0.95 and -2.93 mS with the coil at Q 10 (+1.52 and -0.90 mS at Q 5, checkout 7ab096a). It did not start at ss before
MP and MN were scaled up together (checkout f396863), where the disabled core's Q at 2.44 GHz was 31
against 111 with capacitance only, with the loss spread over the tank trunks, the varactor gates and
the bank nodes (doc/failures.rst).

CI holds the start-up margin in two rows of vco_core with the coil's Q lowered to 5 and the
varactor loss carried: startup_margin (start-up from enable on the capacitance-only extraction at
both vtune ends and at the vtune of the highest net conductance) and startup_margin_rc (the net
conductance on sign-off's resistive extraction, signoff/vco_core_rc.toml, with the loss held at its
peak). The first is met at every corner. The second is missed at ss and stands in signoff/pending.

## Setting up and running

The project needs ngspice (with XSPICE and its Icarus co-simulation library for `make stmacro`),
Magic, KLayout, Icarus Verilog, Yosys, OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`,
Python 3 with NumPy and pytest, make, the SKY130 kit under `$PDK_ROOT`, and `signoff`, the
project's sign-off tool. Only a run that `signoff` closes with `SIGNOFF PASS` is signed
off; `SIGNOFF OPEN` means that the items in signoff/pending are still open.

On a fresh machine these two commands do all the set-up. The first draws and extracts the core and
the loop and runs the main job, the function bench of the whole macro at the typical corner, and the
second passes the tests:

```
make function
make test
```

`make layout` builds the GDS of the drawn blocks and `make extract` their merged extraction, which
signoff/vco.toml simulates; `make BENCH`, `make test` and `make signoff` build both first. `make signoff` runs
the sign-off of signoff/vco.toml, and CI (`.ci/run`) runs every configuration. `make BENCH
CORNER=ss` runs one bench at one corner. `make selftest` runs the self-test logic's testbench and
reset test in Icarus, and `make flow` takes the logic through the OpenROAD flow on sky130hd. The
sweeps and records kept outside CI, whose results are in doc/, are `make tapsweep`, `make osctap`,
`make loopband`, `make crossings`, `make skew`, `make cv`, `make varactor-record` (the varactor's C and Q over vtune and its picture), `make bankstress`, `make tuningcurves`,
`make loopgain`, `make model-record`, `make rcstart` (the core's start-up on its resistive
extraction), `make selftest-cases` (the self-test cases from the model),
`make selftest-gates` (the reset test on the flow's netlist, after `make flow`),
`make c2coffset CORNER=ss` (the divider chain with a DC offset stepped at cml2cmos's input) and
`make stmacro` (the self-test logic co-simulated on the whole macro). The targets that plot install
matplotlib.

## Layout of the project

| Path | Contents |
|---|---|
| cells/ | one hand-written subcircuit a block, the top level codrift_vco.spice and the lumped inductor ind_ct.spice |
| benches/ | plain ngspice decks, one a bench; macro.inc puts the whole macro on the bench and tank.inc the macro up to cml_div2 (benches/carrier.inc, generated by scripts/carrierpath.py from cells/codrift_vco.spice) for the benches that read only the tank and the loop; divpath.inc, generated by the same script, is the divider chain from the tank nodes to div16 without the core, and divchain.inc puts it on the bench for divpath.sp and c2coffset.sp |
| scripts/vcomeas.py | derived figures of the benches (start-up, coverage margin, Kvco ratio, drift, imbalance, settling, Leeson estimate, slopes, loop crossing) |
| scripts/mergefingers.py | merges the parallel fingers of an extracted netlist |
| scripts/coremargin.py, varactorloss.py | the core's start-up margin with the coil at Q 5 (command benches startmargin in signoff/vco_core.toml and rcmargin in signoff/vco_core_rc.toml, the core on its resistive extraction) and the varactor loss that the core benches set on every varactor finger |
| scripts/tapsweep.py, osctap.py, loopband.py, crossings.py, skew.py, varactor_cv.py, tuningcurves.py, loopgain.py, stmacro.py, rcstart.py, plainrun.py | sweeps run outside sign-off, in plain ngspice or through `signoff sim` |
| model/ | the carrier model (frequency, Kvco, imbalance and a Leeson estimate), its command bench and its record; model/params holds the fitted parameters of each corner |
| rtl/, tb/ | the self-test logic in SystemVerilog and its testbench and reset test |
| flow/, scripts/flow.py | the OpenROAD flow settings, constraints and timing scripts of the self-test logic |
| scripts/selftest.py, selftest_cases.py | the self-test command bench and the generator of its cases (tests/cases) |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | the datasheet, design review, design failures, the layout record, the attempt records, the model and self-test documents, and the records of the tap sweeps, the start-up on the resistive extraction, the loop band, the crossings, the varactor C-V, the tuning curves and the loop gain (CSV records in doc/records) |
| layout/ | layout scripts of the drawn blocks and the picture script |
| tests/ | tests of the measurement module, the start-up margin, the finger merge, the merge's equivalence with the unmerged extraction, the generated tank include and the model; the self-test cases in tests/cases |
| tests/faults/ | planted faults, applied by sign-off to a copy of the project |
