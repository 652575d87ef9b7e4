Layout record
=============

vco_core and sdc_loop are drawn by layout/vco_core.tcl and layout/sdc_loop.tcl on the procedures of
layout/draw.tcl. ``stack`` in draw.tcl places a via stack between two metal levels, either one cut a
level or, given a width and a height, an array of cuts at the kit's pitch on every level, with the
metal margin that the outer cuts of an array need. The core's start-up and tank Q on Magic's
resistive extraction are recorded in Start-up on the resistive extraction.

Core current path
-----------------

The core's current enters at the vdd pin on the left edge on a metal 5 bus 3.1 um wide. The bus
crosses the xp trunk where the trunk's metal 5 is broken, and drops through arrays on metal 4 and
metal 3 onto the enable header's source bar. The header's drain bar and mp's source bar face each
other across a metal 3 plate. The same plate drops vcore through an array onto a metal 5 spine, 6 um
wide, which runs down the centre to the vcore decoupling capacitor and on to the vcore pin on the
bottom edge. mp's drain reaches the xp trunk on a metal 4 strap 4 um wide that runs across the whole
drain bar, so the drain current leaves every finger through its own via3 cuts, and mn's drain
reaches the xn trunk on one 3.2 um wide. mn's ten fingers carry the whole core current, so its source and
drain strips each get via1 along their whole length under a metal 2 comb, the sources joined below
the device and the drains above it, and its gates are joined on metal 1 alone.

mn's source drops on metal 3 into the vss bridge, a metal 3 band over metal 2 from y = 130.7 to
137 um that crosses the whole cell to the vss ring on both sides. Two legs join the fixed tank
capacitors' bottom plates to the bridge, so that their current between the halves of the tank
stays on about 100 um of a 6.3 um band. A metal 3 spine 6 um wide carries vss from the bridge to
the bottom of the ring, where the vss pin is, and a metal 3 strap joins the decoupling capacitor's
bottom plate to it.

Tank wiring
-----------

xp and xn run from the coil pins on the top edge on metal 4 with metal 5 above, stitched by via4
along their length. They are 10 um wide down to mp and mn and 4 um wide on to the bank. Their metal
5 is broken for 6.3 um where vdd and en_b cross. The top plates of the coupling, fixed and bank
capacitors join the trunks on metal 4.

Each varactor is ten rows of 48 fingers with n+ tap strips along both sides of every row, strapped on
metal 2 to a collector at each end of the array (doc/varactor.rst). Both collectors land on a vtune
bus that runs under both varactors. Under the coupling capacitors the bus is metal 1 alone, because
metal 2 there would add about 30 fF from each varactor gate to vtune. Between the capacitors it is
metal 1 and metal 2. A vtune decoupling MIM of about 0.6 pF sits beside each varactor, between it and
the cell edge.

Every gate is contacted at both ends. The two gate bars of each row run on metal 1 to a via stack into
the coupling capacitor's bottom plate on each side of the MIM, on metal 3 strips along the plate's
margins, since via2 must keep 0.1 um off the MIM itself.

The fixed MIMs are 20.34 and 16.1 um square, each placed so that its inner and bottom edges, where
its straps and legs land, stay where they were. They were 23.87 and 20.38 um in the first drawing,
and 23.29 and 19.69 um after MP and MN were scaled up together from 33 and 8 fingers to 41 and 10,
which lowered the carrier by about 1.3% at vtune_lo. The redrawn varactors' gate heads then lowered
every band by 65 to 135 MHz, and the second trim takes about 260 fF off both capacitors alike, so that
the split between the nodes holds (the closed loop's swing imbalance at tt is 1.51 to 1.64%).

The varactor gate bias resistors are snakes of four segments, each placed so that its end contacts
stay on the wires below whatever its length: 10 um for each gate, 19 and 31 um for the divider.

Pins
----

Every pin reaches the cell's edge.

.. list-table::
   :header-rows: 1

   * - pin
     - edge
     - layer
   * - xp, xn
     - top, 10 um wide
     - metal 5 over metal 4
   * - tap
     - top
     - metal 4
   * - vdd
     - left, 3.1 um wide
     - metal 5
   * - vtune
     - left
     - metal 4
   * - en_b
     - right
     - metal 5
   * - vcore
     - bottom, 6 um wide
     - metal 5
   * - vss
     - bottom, on the ring
     - metal 3
   * - body, bank0, bank1, bank0_b, bank1_b
     - bottom
     - metal 4

Current per cut
---------------

The current per cut is the kit's own, from its technology LEF
($PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef, DCCURRENTDENSITY of
each cut layer), an average current at a junction temperature of 90 C. The kit gives a cut no RMS
figure, so the stacks of the tank's AC paths are held to the same average. The resistance per cut is
the ``contact`` value of the kit's Magic technology file, in its nominal style and in its
high-resistance style (hrhc).

.. list-table::
   :header-rows: 1

   * - cut
     - between
     - size (um)
     - pitch (um)
     - current per cut, kit (mA)
     - resistance per cut, nominal / high (ohm)
   * - mcon
     - local interconnect and metal 1
     - 0.17
     - 0.36
     - 0.36
     - 9.3 / 23
   * - via1
     - metal 1 and 2
     - 0.15
     - 0.32
     - 0.29
     - 4.5 / 15
   * - via2
     - metal 2 and 3
     - 0.2
     - 0.4
     - 0.48
     - 3.41 / 8
   * - via3
     - metal 3 and 4
     - 0.2
     - 0.4
     - 0.48
     - 3.41 / 8
   * - via4
     - metal 4 and 5
     - 0.8
     - 1.6
     - 2.49
     - 0.38 / 0.89

Current-carrying stacks
-----------------------

The cut counts are those of the GDS that ``make layout`` writes. The currents come from the corestart
bench on vco_core's schematic, oscillating at tt (1.8 V, 27 C) and ff (1.98 V, 85 C), over the last
20 ns of a 100 ns run: the mean for the stacks in the core's DC path and the RMS for the tank's AC
paths (the coil's current for the trunks, the gate current for the gate links). The resistance is
that of the cuts alone, in Magic's nominal values, in series over the levels and in parallel within
one.

.. list-table::
   :header-rows: 1

   * - place
     - cuts per level
     - current at tt (mA)
     - current at ff (mA)
     - resistance of the cuts (ohm)
   * - vdd bus onto the header's source bar (vdd)
     - via1 310, via2 567, via3 486, via4 40
     - 3.34
     - 4.57
     - 0.037
   * - header's drain bar onto the vcore plate
     - via1 300, via2 567
     - 3.34
     - 4.57
     - 0.021
   * - vcore plate onto the metal 5 spine
     - via3 165, via4 12
     - 1.55 RMS
     - 1.78 RMS
     - 0.052
   * - vcore spine onto the decoupling capacitor
     - via4 75
     - 1.55 RMS
     - 1.78 RMS
     - 0.005
   * - mp's source bar (vcore)
     - via1 51, via2 106
     - 3.34
     - 4.56
     - 0.120
   * - mp's drain bar (xp)
     - via1 51, via2 106, via3 104
     - 3.34
     - 4.56
     - 0.153
   * - mp's gates (xn), pads and link
     - via1 66, via2 33, via3 33
     - 2.05 RMS
     - 2.86 RMS
     - 0.275
   * - mn's drain comb (xn)
     - via1 40, via2 30, via3 27
     - 3.34
     - 4.56
     - 0.352
   * - mn's source comb (vss)
     - via1 50, via2 30
     - 3.34
     - 4.56
     - 0.204
   * - mn's gates (xp), link
     - via1 26, via2 11, via3 11
     - 0.29 RMS
     - 0.37 RMS
     - 0.793
   * - xp trunk, metal 4 to metal 5
     - via4 346
     - 16.5 RMS
     - 19.1 RMS
     - 0.001
   * - xn trunk, metal 4 to metal 5
     - via4 346
     - 15.7 RMS
     - 18.2 RMS
     - 0.001
   * - vss bridge, metal 2 to metal 3
     - via2 891
     - 3.34, and 7.9 RMS
     - 4.56, and 8.6 RMS
     - 0.004
   * - varactor gates onto their plate, each side
     - via2 20
     - 4.44 RMS
     - 5.18 RMS
     - 0.17
   * - bank node, each of four
     - via2 8
     - 1.62 RMS
     - 1.75 RMS
     - 0.43
   * - vtune bus, metal 1 to metal 2
     - via1 352
     - 4.44 RMS
     - 5.18 RMS
     - 0.013

At ff every stack has more cuts on each level than its current needs at the kit's current per cut,
so no stack has too few: the stacks of the core's DC path 2.5 times at least (the via1 of mn's drain
comb), the bank nodes 2.2 times and the varactor gates 1.85 times.

The straps are sized on the estimated metal limits published by the open PDK's maintainers, 0.65
mA/um for metal 1 and 2, 1.5 mA/um for metal 3 and 4 and 2.3 mA/um for metal 5, which lie under the
technology LEF's averages (2.8, 6.8 and 10.17 mA/um at 90 C). At those estimates the vdd bus (metal
5, 3.1 um) carries 7.1 mA, mp's drain strap (metal 4, 4 um) 6.0 mA, mn's drain strap (metal 4, 3.2
um) 4.8 mA, the vss bridge (metal 3, 6.3 um) 9.5 mA, the vcore spine (metal 5, 6 um) 13.8 mA and each
trunk (metal 4 and 5, 10 um) 38 mA. The vtune bus is metal 1 alone, 7.4 um, under the coupling
capacitors, which is 4.8 mA at the estimate against the varactors' 5.2 mA RMS at ff at its inner
ends. That current is AC.

Inside the kit's devices the current runs through the generator's own diffusion contacts and local
interconnect, and the gates through polysilicon, which this count leaves out. Of the resistance that
Magic extracts from each port to its devices, about 3.0 ohm is mp's own diffusion contacts and 4.6
ohm mn's, and 1.0 to 1.3 ohm is wiring.

Deep n-well tie
---------------

mn sits in its own p-well over deep n-well, ringed by n-well that is tied to vdd on metal 3 up to the
vdd bus. A small off pfet sits in that ring (xmdw, w 0.42 um, l 1 um, gate and source on the ring,
drain on vss), so that the ring is a device's body. A ring that loses its tie to vdd becomes a net
of its own, and LVS fails. The planted fault dnw_tie_off leaves the tie out and is caught by LVS.
The pfet leaks 4 pA at ff, 85 C.

Substrate ring
--------------

A p+ ring 1 um wide lies under the whole vss ring of vco_core, contacted up to metal 3 in 2 um
groups every 10 um, with no via2 under the centre tap capacitor. Magic counts the ring's diffusion
into the source area of the first varactor, which is on vss (as = 988 um2, ps = 2855 um, about 0.7
pF of false junction from vss to vtune). The finger merge gives that terminal the size that its
sibling fingers have there, so the merged netlist that the benches simulate carries one finger's
drawn junction on every finger, and it refuses any other junction larger than one finger draws.

sdc_loop
--------

sdc_loop is ringed by a vss ring of metal 1 over p+ at its edge, tied to its vss spine at the top and
bottom and to the capacitors' vss strap on the right. The pins on metal 3 (loop_on, loop_on_b,
atb0, atb1, tap, body, vss, vcore) leave through the top edge, those on metal 4 (vdd, ib, atb_on_b,
atb_on) through the left edge. The loop's branch currents are at most about 120 uA, so its stacks
keep one cut a level.
