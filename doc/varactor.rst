Varactor
========

Each tank node carries one accumulation varactor, a pfet_01v8 whose gate is the bottom plate of its
3.6 pF coupling capacitor (vgp or vgn), whose n-well is vtune and whose source and drain are on vss.
It is drawn under its coupling capacitor as ten rows of one kit device each, 48 fingers of w 0.5 um
and l 0.5 um (guard ring off), 480 fingers and 120 um2 of gate in all, the same area and length as the
first drawing. The schematic writes it as ``w=0.5 l=0.5 m=480 mult=480``, so that the schematic and the
merged extraction simulate the same device.

Drawing
-------

The accumulation electrons of a pfet with p+ source and drain reach n+ only beyond the ends of its
fingers. An n+ tap strip therefore runs along both sides of every row, 0.61 um from the fingers' ends,
and the eleven strips are strapped through short metal1 pads to metal2 strips that end on a metal2
collector at each end of the array. Both collectors land on the vtune bus below the varactors, which
joins the two varactors and the vtune pin. Every gate is contacted at both ends, and the two gate bars
of a row run on metal1 to a via stack into the plate on each side of the coupling capacitor, where via2
keeps its distance from the MIM. Source and drain strips are joined over the channel on metal1 and run
out to the vss ring.

A vtune decoupling capacitor (two cap_mim_m3_1 of 8.6 by 26 um and 8.6 by 9.8 um on each side, about
1.2 pF in all) sits between each varactor and the cell edge, because the core puts about 0.2 Vpp of
carrier on vtune and a loop filter off the macro would not hold it down at 2.4 GHz.

The drawing costs fixed capacitance on each gate: Magic extracts 255 fF from vgp to vtune and 141 fF
from vgp to vss, against 41 fF and 67 fF for the first drawing. Most of it is the fringe of the 960 gate
heads and their bars over the n-well.

Loss model
----------

model/varactor.py gives the series resistance R(V, T, corner) of the drawn varactor, V being the gate
to well voltage. It keeps the form of the kit's sky130_fd_pr__cap_var_lvt::

    R = (a + b1 S + 20 c S exp(-|V - vtr| / n2)) (1 + (T - 30) 3e-3)
    S = 0.5 tanh((V - vtr) / n1) + 0.5

with n1 = 0.1 V and n2 = 0.28 V. The constant term a holds the poly across the gate, the gate contacts,
the well contacts and the well path; b1 is the rise in accumulation and c the peak at the c-v step. In
cap_var_lvt the n+ lies along the gate, so the well current crosses half the gate length plus 0.15 um
over twice the gate width. In the pfet it runs along the finger's width instead: half the finger width
plus the 0.61 um gap to the tap, over twice the row's length. The peak term comes from the accumulation
layer under the gate and keeps the kit's 0.15 um in place of the gap. Every value is an estimate.

.. list-table::
   :header-rows: 1

   * - term
     - per varactor
     - source
   * - poly across the gate
     - 1.15 rp1 (0.54 / 0.46) / 12 per finger, fed at both ends
     - cap_var_lvt form; drawn finger
   * - gate contacts
     - rcp1 / 2 per finger, one contact at each end
     - cap_var_lvt form; drawn finger
   * - well contacts
     - rcn / 112.5 per row
     - cap_var_lvt form; drawn tap strip of 38.2 um
   * - well path, a
     - rnw (0.23 + 0.61) / (2 x 37.96) per row
     - cap_var_lvt form; drawn gap and row
   * - accumulation rise, b1
     - 0.6 times the well path
     - cap_var_lvt
   * - peak, c
     - 2 rnw (0.23 + 0.15) / (2 x 38.92) per row
     - cap_var_lvt form; drawn finger
   * - vtr
     - the pfet's c-v step less 0.115 V
     - cap_var_lvt's vtr against its own step
   * - rp1, rcp1, rcn, rnw
     - 48.2, 145.28, 182, 1700 ohm (tt); 53.52, 213.88, 296.1, 2022 (ss); 44, 61.28, 103.6, 1378 (ff)
     - kit corner files res_typical__cap_typical, res_high__cap_high, res_low__cap_low

The c-v step is where C lies halfway between its values at -0.6 V and +1.0 V of gate above well. For
cap_var_lvt it is 0.275 V at tt, 0.115 V above its vtr, and the kit moves both by 0.112 V at ss and ff.
For the pfet the benches find it on a probe finger: 0.35 V at tt, 0.22 V at ss and 0.46 V at ff.

.. list-table::
   :header-rows: 1

   * - corner
     - R in depletion (ohm)
     - R at vtune 0.2 V (ohm)
     - R at the step peak (ohm)
   * - tt, 27 C
     - 2.2
     - 6.4
     - 23.7
   * - ss, -40 C
     - 2.2
     - 5.9
     - 22.5
   * - ff, 85 C
     - 2.0
     - 6.0
     - 22.5

The first drawing, 48 fingers of w 5 um with the ring as its only tap, gives 82, 340 and 1540 ohm in the
same form at tt. Fingers of w 1 um in five rows give 5.5, 19 and 76 ohm. Halving the finger width cut the
peak threefold at the price of twice as many gate heads.

The form is checked on cap_var_lvt's own geometry (w 5 um, l 0.5 um, tt) against an ngspice ac run at
2.44 GHz (tests/test_varactor.py):

.. list-table::
   :header-rows: 1

   * - bias
     - ngspice (ohm)
     - form (ohm)
   * - depletion, -1.0 V
     - 244
     - 262
   * - accumulation, 1.2 V
     - 347
     - 352
   * - peak, 0.25 V
     - 1582
     - 1622

The ac run reads lower in depletion because the kit's 0.15 fF from c0 to the substrate shunts the 4.3 fF
of the device. The varactor bench repeats the check at every corner on 48 such devices.

Carrying the loss
-----------------

The kit's MOS models give every instance fixed body resistors (rbpb, rbpd, rbps, rbdb, rbsb, 50 ohm) that
only m divides, and the kit's model of the pfet sees no well path of its own. A bench carries the loss
by setting those five resistors on both varactors with ``alter`` before its analysis, which leaves the
device and its c-v curve unchanged. At 2.44 GHz the varactor shows 0.37 (depletion) to 0.47
(accumulation) of a body resistor over m in series, so each resistor is set to m R / share(V).

benches/varloss.inc, generated from model/varactor.py, holds the form with the kit's corner parameters,
one subcircuit per varactor that turns the gate and well voltages of the operating point into the
resistor value, and a probe finger whose well is swept to find the pfet's c-v step at the run's corner
and temperature. Its first comment lines give the two netlist lines and the block of .control lines that
a bench copies. The block reads every value back and quits before the analysis when one did not land, so
that such a run prints no figures.

Every bench that carries the tank carries the loss: corestart, startmargin and the varactor bench of
vco_core's configuration, and function, startup, testexit, tuning, kvco, tempco, imbalance, loop,
clampstep, noise and the model's decks of the macro's. Each takes it at the enabled core's operating
point, where the gates sit at their settled bias, and sets it again after every reset and at every
vtune or temperature that it steps to. The loop bench sets one pair of values, taken on its closed-loop
core, on all three of its cores. startmargin and rcstart's decks, written by scripts/coremargin.py for
netlists whose fingers Magic names, set each finger's resistors by name (scripts/varactorloss.py).
startup_margin_rc, on Magic's resistive extraction with its 960 fingers, holds every finger's
resistors at the model's largest value, the one at the c-v step's peak, over its whole vtune sweep,
because setting them at each vtune costs about a minute a point there.

scripts/mergefingers.py gives a merged device its schematic name when one schematic device matches its
model, width, length and nets, so that the same ``@m.xdut.xvp`` path reaches schematic and extraction.

Varactor bench
--------------

The varactor bench (scripts/varactormeas.py running benches/varactor.sp, configuration vco_core) takes
the gate bias from the enabled core's operating point, sets the loss at every vtune step of 50 mV from
0.2 V to vdd - 0.2 V, and reads C and Q at 2.44 GHz beside 48 cap_var_lvt of w 5 um and l 0.5 um.
make varactor-record writes doc/varactor_record.rst and doc/img/varactor.png.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - C at vtune 0.2 V (fF)
     - 953
     - 961
     - 949
   * - C at vtune 0.9 V (fF)
     - 447
     - 467
     - 440
   * - C at vdd - 0.2 V (fF)
     - 246
     - 273
     - 230
   * - Q at vtune 0.2 V
     - 10.6
     - 11.5
     - 11.3
   * - worst Q (vtune)
     - 4.6 (0.70 V)
     - 4.6 (0.75 V)
     - 5.2 (0.70 V)
   * - Q at vdd - 0.2 V
     - 121
     - 108
     - 147
   * - cap_var_lvt worst Q
     - 2.9
     - 3.4
     - 2.9

Rows of configuration vco_core:

.. list-table::
   :header-rows: 1

   * - row
     - bound
     - figure
   * - varactor_loss_carried
     - at most 10%
     - carried series resistance against the model, worst over vtune
   * - varactor_kit_check
     - at most 20%
     - the form against cap_var_lvt at the sweep's ends and peak
   * - varactor_q_worst
     - at least 4, stretch
     - lowest Q over vtune
