Start-up margin, attempt 2: varactors drawn for their loss, loss model carried
===============================================================================

The varactors were drawn again as ten rows of 48 fingers of w 0.5 um and l 0.5 um, with n+ tap
strips along both sides of every row and every gate fed from its plate at both ends (doc/varactor.rst).
The stand-in loss of attempt 1 (300 ohm on each finger's body resistors, about 0.3 ohm a varactor in
series once spread over 480 fingers) was replaced by the loss model of the drawing, which gives about
6 ohm a varactor at vtune 0.2 V and 23 ohm at the c-v step's peak. The gate bias resistors were
shortened to 10 kohm and the fixed MIMs trimmed at one step to 20.34 and 16.1 um square for the
drawing's gate fringe capacitance (about 0.4 pF on each gate).

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - startup_margin, coil at Q 5, capacitance-only extraction (ns)
     - 0.35
     - 4.55
     - 0.28
   * - startup_margin_rc, net conductance, loss held at its peak (mS)
     - -0.43
     - +1.14
     - -0.85

On the resistive extraction at ss, with the attempt 1 stand-in, the new drawing read +0.60 mS against
+1.07 mS for the first drawing, so the gate and well wiring of the new drawing is worth about 0.5 mS.
The loss model then adds about as much back. Before the fixed MIMs were trimmed the capacitance-only
core at ss did not start from enable at vtune 0.2 V with the coil at Q 5, and the resistive extraction
read +1.48 mS. The trim raised the ss carrier from 2.04 to 2.16 GHz, where the coil's parallel
resistance is higher, and with the faster gate bias startup_margin is met at every corner (4.55 ns at
ss, vtune 0.2 V, 0.74 Vpp over the last 10 ns of the run, against -0.19 mS of net conductance on the
capacitance-only extraction at the c-v step). The figures above are of the final state
(``signoff sim signoff/vco_core.toml startmargin`` and ``signoff sim signoff/vco_core_rc.toml
rcmargin``, each at tt, ss and ff).

Why startup_margin_rc is still missed
-------------------------------------

At ss the pair has about 4% of gm left below the plan's ceiling, and the varactor's own loss, which no
simulation carried before, is now the largest single loss of the tank at low vtune. The remaining
levers are the coil (up to about 5 nH, with the varactor, the bank and the fixed MIMs scaled down
together so that Kvco does not rise), a varactor whose taps sit closer to the channel than the 0.61 um
that the gate contacts take today, and the decoupling at MP's source, which has no room within 20 um
of the pair in this floorplan.
