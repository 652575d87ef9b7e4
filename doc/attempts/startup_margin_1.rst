Start-up margin, attempt 1: MP and MN scaled together
=====================================================

The core's two devices were scaled up together, MP from 33 to 41 fingers of 4 um and MN from 8 to 10
fingers of 3.55 um, so that their ratio and the tap stay where they were. The fixed MIMs were trimmed
from 23.87 and 20.38 um to 23.29 and 19.69 um square for the added device capacitance, and MP's drain
strap was drawn across the whole drain bar.

The figures are the net conductance across xp and xn at the tank's resonance, with the coil at Q 5,
the varactor loss carried by its stand-in (300 ohm on each finger's body resistors) and body at 0 V
in band 11, at vtune 0.2 V, where it is highest at every corner. A negative value starts, and the
row startup_margin_rc asks for -0.3 mS or less.

.. list-table::
   :header-rows: 1

   * - extraction
     - pair
     - tt (mS)
     - ss (mS)
     - ff (mS)
   * - sign-off's resistive (Magic's nominal wire resistance)
     - 33 and 8 fingers
     - +0.54
     - +1.91
     - not run
   * - sign-off's resistive (Magic's nominal wire resistance)
     - 41 and 10 fingers
     - -0.53
     - +1.07
     - -0.90
   * - capacitance only
     - 33 and 8 fingers
     - -0.96
     - +0.64
     - -1.49
   * - capacitance only, before the MIM trim
     - 41 and 10 fingers
     - -2.10
     - -0.20
     - -2.64

On the capacitance-only extraction the larger pair starts from enable with the coil at Q 5 at every
corner (startmargin: 12.5 ns at ss, vtune 0.2 V, before the MIM trim), where the first pair did not
start at ss. With the MIM trim the tt power is 10.04 mW (9.31 mW before), the test-mode tap offset
at tt is +4.6 mV (+5.5 to +7.1 mV before), the closed loop's swing imbalance at tt is 1.71%, and the
best band coverage margin is 78.8 MHz at tt and 31.5 MHz at ss.

Why the row is still missed
---------------------------

At ss the resistive extraction still takes about 1.3 mS from the core. Shorting one net's resistors
at a time on the larger pair's netlist at ss, the varactor gate nets take 0.45 mS, vss 0.30, xp and
xn 0.21, vtune 0.18, vcore 0.09 and the bank nodes 0.07. The pair has about 4% of gm left below the
+28% ceiling of the plan (0.1 to 0.15 mS at ss by the same weighing), so the rest must come from the
tank's loss.

A 5 nH coil with the fixed MIMs reduced to about 0.78 of their side (weighed on the same netlist,
ss) gives +0.30 mS, and with the varactor gate and vtune wiring taken out as well -0.31 mS. The
coil raises Kvco by about 1.25 unless the varactor is made smaller in proportion, and the varactor
drawing with short fingers fed from both ends is the change that cuts its gate and well wiring. The
row therefore waits for the redrawn varactor and its loss model, with the coil and the varactor
resized together.
