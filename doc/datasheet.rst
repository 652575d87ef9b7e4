codrift-vco datasheet
=====================

codrift-vco is a 2.4 GHz current-reuse LC VCO hard macro on SKY130 for the frequency synthesizer
of a low-power radio. It covers 2.400 to 2.4835 GHz with a 2-bit coarse band and a vtune input at
every sign-off corner, draws 10.19 mW at the typical corner (CI run under Results) and 15.8 mW at
ff (function bench on checkout ffe1442), both with the core and loop extracted, and delivers a CML
carrier, a CMOS carrier divided by 16, an analog test bus and a self-test flag.

Design
------

Core
   One pfet_01v8_lvt (MP, 164 um by 0.35 um) and one nfet_01v8_lvt (MN, 35.5 um by 0.15 um) are
   cross-coupled across a center-tapped inductor of 4 nH and Q 10 at 2.44 GHz (two halves of 1.333 nH
   coupled with k 0.5, each with 3.07 ohm in series). MP's source sits on vcore, the
   output of a PMOS enable header, and MN's source on vss, so both devices carry the same current
   and the core draws it once (2.84 mA at tt, vtune 0.9 V, body 0.2 V, from ``make osctap`` before
   both devices were widened by a quarter; not taken again). MN sits in a deep n-well and its p-well is the body pin.
   The tank is tuned by two pfet_01v8 accumulation varactors of 480 short fingers, coupled to the
   tank through 3.6 pF MIM capacitors with their gates biased at 0.62 of vcore through 10 kohm, and
   by a binary bank of cap_mim_m3_1
   capacitors (120 fF and 240 fF a side) behind NMOS series switches. Code 00 is the highest band
   and each bit adds its weight of bank capacitance. The inductor is a lumped model outside the
   drawn core.

Correction loop
   The center tap rests at half of vcore when MP and MN are equally strong. sdc_loop low-passes the
   tap and compares it with a half-vcore divider of the same res_high_po units, both filtered by
   25 kohm and an 8 um square MIM, in a single-stage OTA (lvt PMOS pair, NMOS mirror load, 60 uA a
   branch). The OTA drives the NMOS body, whose 32 um square MIM sets the dominant pole. A tap above half
   of vcore marks a weak NMOS, so the body rises and MN's threshold falls. An active clamp holds the
   body under 0.4 V, and a switch grounds the body when test is high or en is low. A latched hold
   keeps the body down for the first part of start-up, and transmission gates put the body and the
   tap on atb0 and atb1 while en is high.

Carrier path
   vco_buf, a CML pair with a low-saturation tail and res_high_po loads, takes the tank nodes and
   drives out_p and out_n. It carries a deliberate static input offset so that the dividers stay
   still when the core is dead. cml_div2 (MIM-coupled clock), cml2cmos and three TSPC stages in
   tspc_div8 divide the carrier by 16 onto div16. vco_bias feeds every block from one res_high_po
   reference, switched by en, and vco_ctrl decodes en, test and the band pins. cml2cmos compares the
   two CML halves in an NMOS pair with a PMOS mirror load and squares the result in two inverters.
   The mirror is wide, so its small gate drop leaves the pair's drains more room at 1.62 V and
   -40 C.

Self-test
   A synthesised block on sky130hd counts div16 cycles in a 64-cycle window of ref_clk and raises
   st_flag when the count lies outside st_lo to st_hi (see Self-test below).

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Pin
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V, -40 to 85 C
   * - en
     - input
     - high enables the macro; low turns every current off, grounds the body, holds the dividers
       static and resets the self-test
   * - test
     - input
     - high opens the loop and grounds the body, so that the uncorrected core is seen
   * - band1, band0
     - input
     - coarse band, binary; 00 is the highest band
   * - vtune
     - analog input
     - 0.2 V to vdd - 0.2 V in use; at 0 V or at vdd the varactor oxide exceeds 1.8 V at ff
   * - ref_clk
     - input
     - self-test reference, 16 MHz nominal, held low in use
   * - st_lo[9:0], st_hi[9:0]
     - input
     - self-test count limits, static while the self-test runs
   * - out_p, out_n
     - output
     - CML carrier, specified into 50 fF each
   * - div16
     - output
     - CMOS carrier divided by 16, specified into 50 fF
   * - atb0, atb1
     - analog output
     - test bus, body (atb0) and center tap (atb1), connected while en is high; specified into
       2 pF and 10 Mohm each
   * - st_flag
     - output
     - high from reset and after any self-test window whose count lay outside st_lo to st_hi

Modes
-----

.. list-table::
   :header-rows: 1
   :widths: 16 10 10 64

   * - Mode
     - en
     - test
     - Behaviour
   * - normal
     - 1
     - 0
     - the core oscillates and the loop drives the body until the tap rests at half of vcore
   * - test
     - 1
     - 1
     - the loop is open and the body is grounded; atb0 and atb1 show the uncorrected core
   * - off
     - 0
     - x
     - every current is off (under 10 uA), the body is grounded, div16 is static and st_flag is high
   * - self-test
     - 1
     - x
     - ref_clk runs; each 64-cycle window counts div16 and st_flag reports the last count

Results
-------

The figures below come from one run of ``.ci/run`` on a clean clone of commit 76a6710
(2026-12-26), which runs ``signoff run`` on every configuration at tt (1.8 V, 27 C), ss (1.62 V,
-40 C, high R and C) and ff (1.98 V, 85 C, low R and C). vco_core and sdc_loop are simulated as
extracted (capacitance only, parallel fingers merged one finger wide), with the varactors' loss
model carried in every bench that carries the tank, and every other block from its schematic. The
net conductance row runs on signoff's extraction of vco_core with wire resistance. A dash marks a
row that the specification states at the typical corner only. The imbalance and body rows take the
nominal run and 8 fixed-seed mismatch samples at each corner, and the divider row 24 samples at ss.
The body's settling and peaks are read in runs that last until the body is flat within 1 mV over
100 ns with no tail left at a 0.8 us time constant. The specification's rows come first. The README's table gives, beside each figure,
the figure of the earlier run on commit f396863 where it differs.

.. list-table::
   :header-rows: 1
   :widths: 30 12 7 11 11 11 10 8

   * - Figure
     - Limit
     - Unit
     - tt
     - ss
     - ff
     - Source
     - Status
   * - Divide ratio, carrier over div16
     - 15.9 to 16.1
     -
     - 16.00
     - 16.00
     - 16.00
     - extracted core and loop
     - met
   * - Start-up to 400 mVpp, vtune_lo
     - at most 150
     - ns
     - 1.2
     - 2.3
     - 1.0
     - extracted core
     - met
   * - Start-up to 400 mVpp, vtune_hi
     - at most 150
     - ns
     - 1.2
     - 2.1
     - 1.0
     - extracted core
     - met
   * - Band coverage margin, best code
     - at least 0
     - MHz
     - 52.5
     - 55.2
     - 45.3
     - extracted core
     - met
   * - Swing imbalance, loop closed
     - at most 10
     - %
     - 1.51 to 1.64
     - 1.69 to 1.87
     - 0.79 to 0.84
     - extracted core and loop
     - met
   * - Kvco ratio, vtune 0.4 to 1.4 V
     - at most 4
     -
     - 1.76
     - -
     - -
     - extracted core
     - met
   * - Frequency drift, -40 to 85 C, vtune 0.9 V
     - at most 2
     - %
     - 1.30
     - -
     - -
     - extracted core
     - met, 0.70 points of margin
   * - Power, oscillating and dividing
     - at most 11
     - mW
     - 10.19
     - -
     - -
     - extracted core
     - met
   * - Model against transistors, vtune 0.4, 0.9, 1.4 V
     - at most 1
     - %
     - 0.999
     - 0.49
     - 1.65
     - model against extracted core and loop
     - missed at ff (listed)
   * - Phase noise at 1 MHz, Leeson estimate from .noise and Q 10
     - at most -115 (stretch)
     - dBc/Hz
     - -124.7
     - -125.3
     - -124.4
     - extracted core
     - met, an estimate of the tank's own noise only, so the macro's is higher (see Phase noise)
   * - Loop phase margin, lower of atb open and loaded
     - at least 60
     - deg
     - no crossing
     - no crossing
     - no crossing
     - extracted core and loop
     - open, out of reach at ss and ff (three attempts), no crossing at tt
   * - Body settled within 5 mV of a final value with no tail left, from enable
     - at most 1000
     - ns
     - 604
     - 476
     - 348
     - extracted core and loop
     - met
   * - Body with the tap at the supply
     - at most 0.40
     - V
     - 0.318
     - 0.258
     - 0.387
     - extracted loop
     - met
   * - Body in test mode
     - at most 10
     - mV
     - 0.000
     - 0.000
     - 0.000
     - extracted loop
     - met
   * - Self-test bench, failed checks
     - 0
     -
     - 0
     - -
     - -
     - RTL in Icarus
     - met
   * - Self-test reset, unknown outputs
     - 0
     -
     - 0
     - -
     - -
     - RTL in Icarus
     - met
   * - Self-test slack, slow and fast library corners, 5% derate
     - at least 0
     - ns
     - 0.125 and 0.070
     - -
     - -
     - routed on sky130hd
     - met
   * - Self-test routing and design-rule violations
     - 0
     -
     - 0
     - -
     - -
     - routed on sky130hd
     - met
   * - Core start-up, vco_core alone, body at 0 V, band 11, vtune_lo
     - at most 150
     - ns
     - 0.34
     - 0.71
     - 0.27
     - extracted core
     - met

The project's own rows, judged in the same run, guard the loop's window, the band plan, the clamp,
the start-up margin and the varactor's loss.

.. list-table::
   :header-rows: 1
   :widths: 30 12 7 11 11 11 10 8

   * - Figure
     - Limit
     - Unit
     - tt
     - ss
     - ff
     - Source
     - Status
   * - Smallest band step, vtune 0.9 V
     - 1.5 to 4
     - %
     - 2.23
     - 2.46
     - 2.00
     - model
     - met (project row)
   * - Settled body
     - 0.12 to 0.30
     - V
     - 0.174 to 0.230
     - 0.049 to 0.056
     - 0.281 to 0.296
     - extracted core and loop
     - open at ss (project row)
   * - Tap low-pass pole over loop crossing, atb open
     - at least 4
     -
     - no crossing
     - no crossing
     - no crossing
     - extracted loop
     - open (project row)
   * - Supply current, en low
     - at most 10
     - uA
     - 4.4
     - 3.7
     - 6.8
     - extracted core and loop
     - met (project row)
   * - div16 edges with a dead core
     - 0
     -
     - 0
     - 0
     - 0
     - schematic
     - met (project row)
   * - Divide ratio with mismatch, tank nodes driven at 0.72 V amplitude a side, 2400 and 2483.5 MHz
     - 15.9 to 16.1
     -
     - -
     - 15.999 to 16.001
     - -
     - carrier path from vco_buf, schematic, 24 samples
     - met (project row)
   * - Clamp step, second overshoot over the first
     - at most 0.2
     -
     - 0.00
     - 0.12
     - 0.00
     - extracted loop
     - met (project row)
   * - Body peak from enable, imbalance / startup, until the body is flat
     - at most 0.40
     - V
     - 0.176 to 0.232 / not read
     - 0.051 to 0.057 / 0.060
     - 0.283 to 0.300 / 0.294
     - extracted core and loop
     - met; startup not read at tt (listed)
   * - Body peak after leaving test mode, until the body is flat
     - at most 0.40
     - V
     - 0.193
     - 0.053
     - 0.292
     - extracted core and loop
     - met (project row)
   * - Clamp current at the loop's rest over the OTA's output current
     - at most 1
     - %
     - 0.003
     - (0.000)
     - (8.27)
     - extracted core and loop
     - met (project row at tt); ss and ff printed only
   * - Start-up with the coil at Q 5, varactor loss carried, worst of three vtune points
     - at most 150
     - ns
     - 0.35
     - 4.55
     - 0.28
     - extracted core
     - met (project row, new)
   * - Net negative conductance across the tank, resistive extraction, coil at Q 5, varactor loss at its peak
     - at least 0.3
     - mS
     - 0.43
     - -1.14
     - 0.85
     - resistive extraction of the core
     - missed at ss (project row, new, listed)
   * - Varactor loss carried against its model, over vtune
     - at most 10
     - %
     - 1.1
     - 3.5
     - 3.7
     - one varactor, schematic form
     - met (project row, new)
   * - Loss model's form against cap_var_lvt's own resistance
     - at most 20
     - %
     - 0.15
     - 1.65
     - 1.60
     - kit varactor
     - met (project row, new)
   * - Lowest varactor Q at 2.44 GHz over vtune
     - at least 4 (stretch)
     -
     - 4.64
     - 4.58
     - 5.15
     - one varactor, loss model
     - met, an estimate
   * - Loop clamp and reach, tap at the supply (sdc_loop)
     - 0.20 to 0.40
     - V
     - 0.318
     - 0.258
     - 0.387
     - extracted loop
     - met

The carrier at vtune 0.9 V in band 01 is 2438.2, 2415.7 and 2467.3 MHz at tt, ss and ff (the model
bench's transistor runs), and Kvco runs from 117 to 206 MHz/V over vtune 0.4 to 1.4 V at tt. The tap
lies +3.3 to +4.6 mV from half of vcore in test mode and -1.4 to -0.5 mV with the loop closed at tt,
and the DC loop gain with the oscillating core is -0.05, -31.7 and -39.4 dB at tt, ss and ff. On
Magic's resistive extraction, with the coil at Q 10 and the varactor loss carried, the core starts
at ss and tt (``make rcstart``, doc/rcstart.rst). The rows still open stand in signoff/pending with
their best figures, and the attempts at the loop rows and at the start-up margin are recorded in
doc/attempts.

Varactor
--------

Each tank node carries a pfet_01v8 accumulation varactor of 480 fingers of w 0.5 um and l 0.5 um,
coupled through a 3.6 pF MIM and biased at 0.62 of vcore through 10 kohm. Its C and Q at 2.44 GHz
over vtune at tt, with the loss model carried, are drawn below beside the kit's cap_var_lvt of the
same gate area (``make varactor-record``, doc/varactor_record.rst). The lowest Q is 4.6 at tt, near
the c-v step, against 2.9 for cap_var_lvt.

.. image:: img/varactor.png

Self-test
---------

The self-test is rtl/selftest.sv, synthesisable SystemVerilog placed beside the analog blocks and
taken through the stock OpenROAD flow on sky130hd. It counts div16 cycles in a window of 64
ref_clk cycles, 4 us at 16 MHz, so the count is the carrier in MHz divided by 4 (600 at
2400 MHz, 620.9 at 2483.5 MHz) within one count. A 10-bit counter clocked by div16 holds at 1023.
st_flag is high from reset and after any window whose count lies outside st_lo to st_hi, and a
count of 0 or 1023 always flags. The first window opens 16 ref_clk cycles after reset release or a
change of test, and the sequence then repeats every 80 cycles (5 us). The counter is cleared from
the ref_clk domain between windows, so a div16 that stops leaves a count of 0 and flags in the
next window. Limits of 598 and 623 pass the whole band with 1.5 counts to spare. The design, the
sequence and the synchronizers are described in the document Self-test logic.

The testbench drives div16 at the carriers that the model gives for the band edges, inside the
band and just outside it, for a dead core whose divider free-runs near half the carrier, and for a
div16 that stops after a good window, and runs the reset and test-mode sequences. The logic was
also co-simulated in Icarus on the whole macro at tt, band 01, vtune 0.9 V (``make stmacro``,
checkout 96a2e88, the document Self-test on the whole macro): st_flag stays high until the first
result and falls after the first window, with div16 at 150.35 MHz (carrier 2405.7 MHz).

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Event
     - ref_clk edge
     - Note
   * - reset release or change of test
     - 0
     - st_flag high, window closed, counter cleared
   * - window opens
     - 16
     - the carrier and the loop have had 1 us to settle
   * - window closes
     - 80
     - 64 cycles
   * - st_flag updated
     - 85
     - count read while static

Divider margin
--------------

The divider chain is run on its own at ss, where cml_div2's swing is smallest. The tank nodes are
driven at 0.72 V amplitude a side, about the smallest swing that the extracted core makes at ss, at
both band edges, with the top level's wire loads and 50 fF on out_p, out_n and div16. Every one of
24 mismatch samples divides by 16 in the CI run above. With a DC offset stepped in series with
cml2cmos's inn input, the nominal path divides from -140 to +140 mV and stops at 180 mV of either
sign (``make c2coffset CORNER=ss``, checkout bdf72fa). At sf, 1.62 V and -40 C with high resistance
and capacitance, a corner that no row names, the nominal part divides, but div16 still stops in
some mismatch samples.

Carrier model
-------------

The Python package model/ predicts the carrier, Kvco, the swing imbalance and a phase-noise
estimate from block simulations at the corner's own models, supply and temperature. The coil's
series resistance and inductance come from an AC run of ind_ct. The core and everything that
loads the tank are driven across xp and xn by a sinusoid of amplitude A, with the tap left to
settle, and the fundamental of their current gives the conductance G(A) and the capacitance
C(A) in every band at each vtune point. The core settles where G(A) cancels the coil's loss, and
the carrier follows from

.. code-block:: text

   w^2 = 1 / (L C(A)) - (R / L)^2

The command bench model fits these parameters at its corner and compares the model with the whole
macro on transistors, each run from the enabled DC point, at vtune 0.4, 0.9 and 1.4 V in band 01.
The swing imbalance estimate takes the tap where MP's and MN's currents balance and limits each
side's swing by its own headroom. At the amplitudes of this core neither side reaches its
headroom, so the estimate reads 0% against the 2.4 to 2.9% that the imbalance bench measures, and
it is not used for any figure here. The equations and the method are in the document Carrier
model.

Start-up and settling
---------------------

The core starts from the enable edge alone and reaches 400 mVpp differential within a few
nanoseconds at every corner. The correction loop holds the body down for the first part of
start-up and settles within 5 mV of its final value in 310 to 800 ns (the CI run above, nominal
runs and mismatch samples). The varactor gates are
biased through about 130 kohm into some 10 pF, so their bias settles over microseconds after the
enable edge, and the carrier starts up to 3% above its settled value (tt, band 01, vtune 0.9 V:
2476 MHz 10 ns after the edge, 2432 MHz at 590 ns, 2413 MHz from the enabled DC point and
2402 MHz after 1.5 us with the gates at their oscillating rest). A synthesizer must therefore
allow a few microseconds after enable before it locks. The tuning, Kvco and temperature figures
are taken from the enabled DC point, where the gates sit at the divider's value, which puts the
carrier within about 0.5% of its settled value.

Curves
------

The tuning curves of every band at tt, ss and ff are drawn below, the transistors' (solid) with
the varactor bias settled, from ``make tuningcurves`` on checkout 9d07968, and the model's
(dashed) from ``make model-record``. The best code is 00 at tt and ss and 10 at ff. The
model reads 0.5 to 1% above the settled transistors. The records and their method are in the
documents Tuning curves and loop gain and Carrier model.

.. image:: img/tuning.png

.. image:: img/kvco.png

The correction loop's gain and phase at tt, band 01, vtune 0.9 V (``make loopgain``, checkout
9d07968) cross unity at 183 kHz with 146 degrees of margin with atb loaded, and at 279 kHz with
142 degrees with atb open, on the earlier finger merge and drawing. The loop bench of the CI run
above gives 139 and 135 degrees at 205 and 315 kHz. At ss and ff the loop has no unity-gain
crossing (see Correction loop band below).

.. image:: img/loopgain.png

Correction loop band
--------------------

The loop holds the tap at half of vcore over the typical corner and a band of temperature and
supply around it. The body's lever on the oscillating tap is only 0.022 to 0.042 V per volt
(``make osctap``), so the tap's own drift between process and temperature corners exceeds what the
body window can correct, and at ss and ff the body rests at one end of its window with no loop
gain. The figure below is from ``make loopband`` (the macro up to cml_div2 at tt, band 01, vtune
0.9 V, extracted core and loop, reltol 1e-4, from the enabled DC point, checkout 6bcce1e). From
-20 to 85 C at 1.8 V and over the whole supply range at 27 C the body rests inside its window
(0.12 to 0.30 V). From 27 C upward and at every supply the closed loop leaves the tap nearer to
half of vcore than test mode does. At -20 and 0 C it does not (-4.0 mV closed against -0.7 mV in
test mode, and -2.2 against +2.1 mV), and at -40 C the body rests at 0.111 V, under its window. At
27 C and 1.62 V the body still moved by more than 1 mV over the last 100 ns of the 1.1 us run.

.. image:: img/loopband.png

At the skewed corners (``make skew``, the document Imbalance at the skewed corners) the swing
imbalance stays at or under 3.41%, and the body rests at 0.020 V (sf, -40 C, 1.62 V) and 0.331 V
(fs, 85 C, 1.98 V).

Phase noise
-----------

The phase noise is an estimate, not a periodic noise analysis, because ngspice has none and its
devices are silent in transient. The noise bench takes the noise current density across the tank
from ``.noise`` at the enabled DC point and applies Leeson's formula with the coil's Q of 10, the
carrier and the swing. The estimate at 1 MHz offset is -125.2, -125.9 and -124.8 dBc/Hz at tt, ss
and ff (CI run of f396863), against the specification's stretch goal of -115 dBc/Hz. It is the
tank's own noise only. It leaves out the frequency modulation that the low-frequency noise of the
varactor gates' bias network and of the body puts on the carrier through Kvco, so the macro's
phase noise is higher. The model repeats the same estimate from its own parameters and gives
-125.4, -126.1 and -124.8 dBc/Hz.

Layout
------

vco_core and sdc_loop are drawn by Magic scripts from the kit's device generators
(layout/vco_core.tcl, layout/sdc_loop.tcl), with zero DRC errors and an LVS match in their own
sign-off configurations. vco_core is 194 um by 230 um, mirrored about the tank's axis, with MN in its
own p-well over deep n-well tapped onto the body pin. sdc_loop covers 29,339 um2, with the OTA pair
and mirror common-centroid with dummies and the two dividers interleaved. The inductor stays a
lumped model outside the drawn core, and the extraction that sign-off simulates is capacitance
only. On Magic's resistive extraction the core starts at tt but not at ss (doc/rcstart.rst), which
stands open. The self-test logic
is placed and routed by the stock flow on a 73.5 um square (206 cells). The pictures are drawn by
``make layout-png`` (drawing layers only, checkout a0bb12d).

.. image:: img/vco_core_layout.png

.. image:: img/sdc_loop_layout.png

Not run
-------

- Mismatch beyond 8 fixed-seed samples a corner (24 for the divider chain at ss), and mismatch in
  any record outside CI.
- The imbalance at sf and fs with mismatch, and a second actuator for the skewed corners.
- The crossings of process, supply and temperature on the drawn blocks (schematic only), and the
  clamp step at the crossings.
- A periodic noise analysis (ngspice has none); the phase noise is an estimate.
- The carrier's response to vtune against modulation frequency, which the varactor gates' time
  constant shapes and a synthesizer's loop design needs.
- Antenna and density rules on the drawn blocks, a layout of the macro's top level, and the flow's
  GDS through the kit's DRC decks or LVS.
- The self-checking testbench on the flow's netlist, any timing-annotated simulation of the logic,
  and the typical library corner of the logic.
- The overstress of the DC-coupled core, recorded and not mended. MP and MN exceed the 1.8 V
  devices' limit gate to drain at tt as well as at ff. The stress bench runs at ff only, where at
  1.98 V and 85 C it reads 2.18 V gate to drain on MP and MN and 2.02 V on the bank switches.
