Design failures
===============

Each failure met while building the first schematic and while closing the corners and drawing the
core and the loop, with its cause and the fix that was made.

Core and tank
-------------

Carrier 12% high
   The first core oscillated at 2.735 GHz at vtune 0.9 V, band 01, and tuned only 8.1% at 1.8 V.
   The tank had too little varactor and fixed capacitance. The varactors were widened from 160 um to
   240 um (coupling MIM from 34 um to 42 um square) and the fixed MIM was enlarged. The band 01 range
   became 2.47 to 2.76 GHz on the core alone, 12%.

Oscillating tap far below half of vcore
   With MN at 29 um the averaged tap sat 40 to 50 mV below half of vcore while oscillating, although
   the silent DC point was near centre. Clipping against the supply shifts the average, and the body
   moves the oscillating tap only about 0.035 V/V, against 0.07 to 0.09 V/V at DC. The loop would have
   railed the body at 0 V. MN was narrowed to 19.2 um, then 19.8 um, so that the oscillating tap is
   centred with the body inside its window.

No start-up at ss
   With MN at 19.8 um and MP at 84 um the core did not start at ss, -40 C, 1.62 V with vtune at 0.2 V
   and the body at 0 V. The enable kick decayed within 20 ns, because the varactors at full
   accumulation load the tank most there. MN was widened to 28.8 um and MP to 132 um, which raises the
   core to about 3.1 mA at tt. The fixed MIM was trimmed to hold the band plan.

Bank switch nodes above the supply
   After the core was widened, the off bank nodes biased at half supply swung from 0.13 to 2.13 V at
   ff, 1.98 V, 85 C, because the larger tank swing rides above its bias. The bias divider was moved to
   0.38 of the bank-off drive, which keeps the nodes between -0.08 and 1.95 V.

Varactor bias resistors sized at the wrong sheet resistance
   res_high_po was first taken as 2 kohm/sq, but it is about 0.32 kohm/sq (about 1 kohm per um at
   0.35 um width). The varactor gate resistors came out at 9 kohm and loaded the tank. They were
   lengthened to 40 um.

Correction loop and bias
------------------------

Loop railed by equal divider ratios
   Dividing the tap and vcore by the same ratio regulated the tap to vcore. The reference string is
   now 3:1 of the same unit resistor (vcore/4) against 2:2 on the tap (tap/2).

Clamp current at rest
   A 10 uA clamp pair without a dead zone sank 1.7 uA with the body 73 mV below its knee. The pair was
   moved into weak inversion and a dead-zone sink biased from the OTA mirror was added (mirror 1:20).

Mirror offset
   The five-transistor OTA's mirror at 2 um length sank 3% less on the output side, about 5 mV at the
   tap. The mirror was lengthened to 4 um.

Loop resting on the clamp
   The five-transistor OTA's nfet_01v8 mirror held its diode near 0.6 V while the body rests near
   0.2 to 0.35 V. The drain voltage mismatch gave a systematic offset of about 16 mV at the tap, and
   the body rested on the clamp with no loop gain (-48 dB). The mirror is now a wide nfet_01v8_lvt
   (480 um at 4 um) so that its diode sits near the body, and the pair was widened to 240 um for gm.
   The loop then has a unity-gain crossing at tt, but its DC gain is only about 3 dB, because the
   oscillating core moves its tap by only 0.03 V per volt of body. This stays open.

Body current from the p-well diode
   With the loop closed the tap settled 7 mV below half of vcore at tt, further than in test mode.
   The core's p-well to deep n-well junction was written as the kit's parasitic diode with area=150,
   and in the operating point it fed 0.6 uA into the body while the diode's own reported current was
   1.5 pA. The single-stage OTA had to sink that current through several millivolts of input offset.
   The instance was removed, because Magic's extraction carries the junction's capacitance and its
   real leakage is picoamperes.

OTA balanced at its mirror's diode voltage
   With the tap compared undivided the pair still balanced only with the body near the mirror's
   diode (0.47 to 0.52 V), so at a body of 0.25 V the OTA needed 3 to 6 mV of input offset. The
   output side of the mirror carries two fingers more than the diode side, which moves the balance
   to a body of about 0.19 V at tt.

Body overshoot at enable
   After enable the body rose to 0.48 V at tt and 0.56 V at ff. The OTA's mirror charged its 10 pF of
   gate through its own branch for about 150 ns while the output branch charged the body, and the
   clamp's reference string started at vdd. A latched start-up switch now holds the body at vss until
   a replica of the mirror diode carries about a fifth of its current, and the clamp string is
   switched at the top so that its knee rises from 0 V.

Start-up hold set again by a forced tap
   With the tap forced to the supply, the hold's replica saw the mirror go dark and grounded the body,
   and loopdc read a body of 0.02 V. A keeper latches the release until the loop is next turned off.
   At ss the reset pull-up then fought the keeper and stopped at 0.5 V, so the keeper is switched off
   by loop_on. loopdc now forces the tap in a transient from the released state.

Clamp ringing and a soft knee
   The first reworked clamp oscillated between its knee and 0.26 V at ff with a period near 100 ns,
   because the pair's switching kicked the reference through the gate capacitance. A 2 pF MIM holds
   the reference. Its mirror's diode (a 2 um regular-threshold device) then sat at 0.72 V and put the
   reference-side pair device into triode, so the clamp let the body reach 0.45 V. The diode is a
   short lvt device, and the sink is forty times it at 0.15 um, which keeps the second pole fast
   enough that a step into the clamp settles with one overshoot.

Clamp conducting at rest
   With a dead zone of a quarter of its tail the clamp started about 60 mV below its reference and,
   at a body of 0.24 V at tt, its conductance took the loop gain to -28 dB. The dead zone is half of
   the clamp tail, so the clamp is silent below its reference (0.004 nA at 0.25 V at tt), and the
   reference ratio was lowered to 0.149 of vdd to keep the body under 0.4 V at ff.

Two-stage OTA not adopted
   A two-stage OTA tried outside the project reached an OTA gain of about 300, but the silent core's
   body showed about -2.4 uS of small-signal conductance, more than the second stage's output
   conductance, so the silent loop gain went negative. The architecture also names a single stage.

Model bin fault in vco_bias
   nfet_01v8 at w=4, l=1 with two 2 um fingers falls in a bin with negative Dsub and aborts the
   netlist. A single 4 um finger at l=2 is used.

Drawn blocks
------------

Carrier 4.7% low on the drawn core
   Extraction added about 0.3 pF to each tank node, most of it the coupling MIMs' bottom plates and
   the varactor gate wiring, and band 11 at vtune 0.2 V fell from 2237 to 2132 MHz at tt. The fixed
   tank MIMs were trimmed from 26.3 and 23.2 um to 24.3 and 20.9 um square, which restores margins of
   64, 72 and 69 MHz at tt, ss and ff on the drawn core.

Whole-macro benches timed out on the drawn core
   Magic writes every finger as a device, so the drawn core brought 213 transistors where the
   schematic has 20, and the function bench did not finish in 10 minutes. The whole-macro benches
   simulate the extraction with parallel fingers merged into one device each, all capacitance kept
   (scripts/mergefingers.py), and the function bench's test-mode run uses a 10 ps step, which the
   divide ratio does not need finer.

Merged fingers simulated as another device
   The first merge wrote each set of parallel fingers as one device of the summed width with nf set
   to the count, and added up the junction areas and perimeters whatever net each finger's drain was
   on. The kit's wrappers take threshold and series resistance terms from the instance's w, so at
   its enabled DC point the core drew 1.4% more current than its fingers at ss and 0.9% less at ff.
   At tt the DC currents agreed, but a 48-finger varactor written with nf=48 had 0.7% less gate
   capacitance than its fingers (569.1 against 573.1 fF at 1.1 V gate and 0.9 V well), and the core
   started from its enabled DC point ran at 2289.4 MHz in its first 4 ns against 2276.6 MHz for the
   unmerged extraction. The merge now keeps one finger's width with the count as m and as the kit's
   mult, which keeps one mismatch draw at the whole set's sigma, and puts each finger's junctions on
   their own nets. A finger whose shared diffusion Magic gave to a neighbour has neither area nor
   perimeter there, which the models treat apart from a scaled junction, so such fingers are merged
   among themselves. Anything else that an average cannot carry is refused. At tt the function bench
   moved from 2464.4 to 2452.8 MHz and from 9.65 to 9.29 mW, the model bench's settled carrier in
   band 01 at vtune 0.9 V from 2413.4 to 2396.5 MHz, and the imbalance bench's nominal run from 2.82
   to 2.85% imbalance, -0.33 to +0.75 mV tap offset and 0.200 to 0.220 V settled body. The tuning
   bench's coverage margin at tt rose from 54.0 to 90.1 MHz (band 00). The CI run of f396863 then
   took every row again at every corner on the final drawing (README, Results); the model's agreement
   at ff, vtune 1.4 V rose from 0.90 to 1.04%, over the specification's 1%, and is listed in
   signoff/pending.

Core without start-up on its wire resistance
   Every via stack of the first drawing was one cut a level, and Magic's resistive extraction put 12
   to 15 ohm between each of xp, xn, vss and vcore and its devices. The core's own Q at 2.44 GHz on
   that extraction is 15 against 125 with capacitance only, and in the run behind row R31 of the
   design review the core did not start at ss, although the capacitance-only extraction that
   sign-off simulates started it within 2 ns. Every stack on the core's current path became an array
   of cuts (Layout record, Current-carrying stacks).

Core still without start-up at ss on its wire resistance
   With the via arrays and the loss fixes below, ``make rcstart`` on checkout f396863 starts the
   core at tt in 0.64 ns but not at ss, where the enable kick decays with a time constant of about
   10 ns. The disabled core's Q at 2.44 GHz is 31 at ss against 112 with capacitance only, and the
   wiring carries 82% of that loss. Shorting each net's resistors in turn in the tank deck shows no
   single cause: the xn and xp trunks take 18 and 17% of the loss, the two varactor gate nets 14 and
   11%, the four bank and fixed-capacitor nodes 21% together, vtune 8%, vss 7% and vcore 4%. MN's
   eight gate fingers, each contacted at one end, put 130 ohm between xp and its gates, but a start-up
   run at ss with that path bypassed decayed only a little more slowly (about 12 ns). The ss
   extraction also carries 1465 fF across the tank against 1099 fF in the capacitance-only netlist
   that sign-off simulates at every corner, which lowers the tank's parallel resistance further. The
   nominal-style resistive netlist, run with the ss devices at 1.62 V and -40 C, starts in 16.4 ns,
   so the core fails at ss only with the high wire resistance and capacitance of the ss extraction
   style, and its start-up margin there is small. Not mended yet; the item stands in
   signoff/pending.

Tank losses in the varactor wells and gates and in the vss return
   With the arrays in place most of the tank's loss lay elsewhere. Magic put 135 ohm between the two
   varactors' wells, because each guard ring was contacted on one short side only and the rest of
   the ring is local interconnect. Each varactor's gates reached their plate through one via2 at the
   end of a 0.33 um bar, and 3.4 ohm of vss ring lay between the fixed capacitors' bottom plates. The
   guard rings are now contacted along both long sides and joined by a vtune bus (8 ohm between the
   wells), the gates run on a 2.3 um bar into their plate at both ends, a metal 3 bridge ties the
   fixed capacitors' bottom plates to mn's source across the cell, and the trunks are 10 um wide with
   metal 5 above. The core's Q on the resistive extraction rose from 15 to about 40.

vtune bus under the coupling capacitors
   A metal 2 vtune bus under the coupling MIMs added 44 fF from each varactor gate to vtune, which
   raised each tank node by about 30 fF. Under the MIMs the bus is metal 1 alone (23 fF).

Via1 bars longer than 3.2 um
   Magic's rules, run on the GDS that Magic reads back, flagged every via1 run longer than about
   3.3 um on a 0.26 um source or drain strip for metal 1 overlap at its ends. Source and drain bars
   are at most 3.2 um tall.

Diode tie read as a 0.76 mA leak
   The deep n-well's tie was first made visible with a sky130_fd_pr__diode_pd2nw_05v5 in the n-well
   ring. Magic writes its area and perimeter scaled by 1e12 and 1e6 (area=2.025e+11 for 0.2 um2),
   and the kit's model reads that as 0.76 mA of reverse current at ff, 85 C in the extracted netlist
   that sign-off simulates. An off pfet with the ring as its body replaced it (4 pA).

Resistive netlist too large to simulate
   Continuous contacts along the new p+ ring and a full via2 array under the vss bridge gave Magic's
   resistive extraction 45,857 resistors, 34,000 of them on vss. The ring's contacts are now 2 um
   groups every 10 um and the bridge's via2 in 12 columns, which halves the netlist.

Tank loss and start-up margin
-----------------------------

No start-up at ss with the coil at Q 5
   With the coil's series resistance doubled the capacitance-only core did not start at ss, 1.62 V,
   -40 C, vtune 0.2 V, band 11, and on Magic's resistive extraction its net conductance across xp and
   xn was +1.91 mS with the coil at Q 5. MP and MN were scaled up together by a quarter (41 and 10
   fingers), which kept the tap's balance and brought the resistive figure to +1.07 mS with a
   stand-in varactor loss (doc/attempts/startup_margin_1.rst). With the loss model of the redrawn
   varactor carried instead, the capacitance-only core again did not start at ss from vtune 0.2 V
   with the coil at Q 5 until the fixed MIMs were trimmed for the new drawing, which raised the ss
   carrier from 2.04 to 2.16 GHz. startup_margin is now met (4.55 ns at ss), but the resistive
   extraction still reads +1.14 mS at ss against the -0.3 mS of startup_margin_rc
   (doc/attempts/startup_margin_2.rst). Not mended; that row stands in signoff/pending.

Bands low after the varactors were drawn again
   The redrawn varactor's 960 gate heads and their bars add 255 fF from each gate to vtune and 141 fF
   to vss, against 41 and 67 fF before. That fixed capacitance behind the coupling MIMs narrowed every
   band from about 11% to 8 to 9% and moved the bands 65 to 135 MHz down, so band 00 reached only
   2431 MHz at tt. The fixed MIMs were trimmed at one step from 23.29 and 19.69 um to 20.34 and
   16.1 um square, keeping their difference, which restores coverage margins of 51, 61 and 49 MHz at
   tt, ss and ff.

Kvco bent by the loss at the bias point
   Set at each vtune from the DC gate-to-well voltage, the loss model's peak at the c-v step lowered
   the varactors' effective capacitance over a narrow span of vtune, and Kvco at tt fell to 59 MHz/V
   between 0.8 and 0.9 V against 241 MHz/V a step below, a ratio of 4.11. The gates of an oscillating
   core swing by about 0.38 of the supply, so the benches where the core oscillates now take the
   loss averaged over that swing (benches/varloss.inc), and only the start-up benches, whose gates do
   not swing yet, take it at the bias point. The ratio is 1.76.

Loop not settled after the varactors were drawn again
   At vtune 0.9 V the redrawn varactor's gates sit at its c-v step, where the carrier follows their
   bias most. Their bias settles with a time constant of 0.6 to 0.8 us, and at tt the body still had
   a tail of 7.3 mV to go at the end of the 1.2 us closed-loop run, so loop_startup gave no figure.
   The gate resistors were shortened from 40 to 10 kohm and the bias divider from 76 and 124 um to 19
   and 31 um, which settles the gates four times faster, and the closed-loop run lasts 1.5 us. The
   body then settles in 569 ns at tt.

Resistive margin too slow with the loss set at every vtune
   Setting the varactor loss at each vtune on the resistive extraction's 960 fingers took about a
   minute a point, and the startup_margin_rc bench did not finish in 10 minutes. It now holds every
   finger at the loss model's largest value, the c-v step's peak, over the whole sweep, which is the
   worst bias for every point, and steps vtune by 0.2 V and the frequency by 40 MHz (1.4 minutes a
   corner; a 10 MHz grid read the same conductance within 0.001 mS).

Loss probe on a port
   The first start-up margin deck put the loss probe's well on xdut.vtune, which is no node of the
   merged netlist because vtune is a port there. The node floated and the operating point failed.
   The probes now name a port of the core by the deck's own net.

Carrier path
------------

Buffer starved at ss
   A DC-coupled lvt pair cannot run from a tank resting at 0.70 V at ss and -40 C, because it needs
   about 0.8 V of gate drive. The tail went into triode and the buffer drew 0.26 mA. The pair is now
   MIM-coupled and biased at 0.7 vdd through res_high_po.

Buffer bias divider inverted
   The first gate-bias divider had its two resistors swapped (gates at 0.35 vdd, tail at 40 mV).

Divider resting balanced
   With 4 um latch pairs cml_div2 sat at a balanced state under a full clock. The data pairs are now
   6 um, the latch pairs 8 um, the clock pairs 16 um, with 1 kohm loads.

Divider free-running with a dead core
   A 14 mV clock offset, and even 66 mV at tt, did not stop cml_div2 from free-running near 1 GHz with
   no carrier, because the clock pair in weak inversion splits only 30/70. The two clock bias dividers
   after the coupling MIMs now differ by 0.073 vdd (131 mV at 1.8 V).

Floating TSPC nodes
   With the carrier stopped one node per TSPC stage floats. At ff and 85 C a node drifted to mid-rail
   within 100 ns and stage 3 rang near 3 GHz (48 div16 edges). Weak keepers were added. A full keeper
   on the first node then held it at 0.73 V at ss and stopped the divider, so its NMOS is clocked.

Crowbar in cml2cmos with en low
   Pulling the amplifier node low with en low opened a 184 uA path at ff. The node is pulled up
   instead, so the output rests high while tspc_div8 is held in reset.

Converter starved at ss
   At ss, 1.62 V and -40 C the 2 um PMOS mirror of cml2cmos needed about 1.1 V of gate drive, which
   left the input pair in triode and its amp node short of the inverter's threshold in two of 24
   mismatch samples. The mirror is now 8 um and the tail 18 to 1.

Off current
   The bias strings of vco_buf and cml_div2 ran from vdd and drew 29 uA with en low. They were made
   eight and six times longer (4.5 uA in all at tt). At ff and 85 C the macro still drew 15.3 uA, of
   which 8.3 uA leaked through the core's enable header (pfet_01v8, 400 um at 0.15 um). The header is
   now 600 um at 0.25 um, which leaks under 1 nA there for the same drop.

Self-test logic
---------------

Counter too slow at the slow corner
   The flow's adder map built the 10-bit counter as a ripple chain, which missed setup on div16 at
   200 MHz by 0.18 ns at the slow library corner. The map is switched off in flow/config.mk, and
   the counter then meets setup with 1.2 ns to spare.

Hold buffers for a pessimistic uncertainty
   With 0.25 ns of hold uncertainty the flow inserted 23 hold buffers. Hold uncertainty is now
   0.05 ns (setup keeps 0.25 ns), the flow inserts one, and the worst hold slack is 0.07 ns at the
   fast corner.

Flag never set in the co-simulation
   On the whole macro, st_flag stayed unknown because the logic simulator sees an input only once it
   changes, so en held low from time zero never reset the flops, and the logic without a timescale
   counted in seconds. The co-simulation bench drives every static input from the other level for
   its first 0.1 ns, pulses the logic's copy of en once before the enable edge, and compiles a
   picosecond timescale ahead of the RTL.

Two edges for every transition in the co-simulation
   The input bridges passed an unknown between their two thresholds, and 0 to x to 1 is two rising
   edges, so the logic ran its window at twice the rate and counted div16 twice. The bridges now
   have one threshold at half the supply.

Benches and measures
--------------------

Consecutive transients from the last state
   In the model's own decks a second ``tran`` in one deck started from the end of the first, not
   from a new operating point. Every run of the
   model's decks and of the tuning, kvco and tempco benches now starts with a ``reset``, and every
   ``alter`` follows it.

Temperature ignored after reset
   The tempco bench read the same frequency at -40 and 85 C because ``reset`` restored the deck's own
   temperature. The temperature is now set with ``option temp`` after the reset.

Start-up read from the enable kick
   The header's turn-on kicks the tank by more than 400 mV differential within a nanosecond. The
   start-up measure now takes the cycle from which the swing stays above 400 mV.

Repeated time points
   ngspice writes some breakpoints twice, which the waveform reader first rejected as time not
   increasing. Repeated points are now dropped and only time running backwards is an error.

Alter undone by reset
   ``reset`` after ``alter`` restored the original source values. The tuning bench read the same range
   for all four bands, the start-up bench ran both runs at vtune_lo, and the function bench's test-mode
   run stayed in normal mode. The resets were removed.

AC loop gain on a different operating point
   An operating point computed after the oscillating transient latched the closed-loop core (body
   0.128 V instead of 0.356 V). The loop bench resets the circuit before its operating point.

Varactor bias drift in the loop bench
   The varactor gate bias settles for about 200 ns and moves the oscillating tap by about 1 mV, a 10%
   error on a body step taken in one core. The loop bench runs two open-loop cores, one at each body,
   from one enable edge and averages both over the same window.

Carrier read before the varactor bias settled
   The varactor gates are biased from a divider of vcore through about 130 kohm into some 10 pF, so
   after an enable edge their bias takes microseconds to settle. The tuning, kvco and tempco benches
   read their carrier 25 to 80 ns after the edge and found it up to 2.6% above the settled value (tt,
   band 01, vtune 0.9 V: 2476 MHz 10 ns after the edge, 2432 MHz at 590 ns, 2413 MHz from the enabled
   DC point). The kvco bench's vtune steps disturbed the same gates. The three benches now start every
   point from the enabled DC point with a 20 fC kick across the tank, one run each, and read 32
   cycles from 20 ns. The coverage margins moved from 65.6, 76.0 and 46.4 MHz to 54.0, 49.7 and
   63.8 MHz at tt, ss and ff (best codes 00, 00 and 10, from ``signoff sim``), still met.

Simulator settings
   Sign-off runs ngspice with ``ngbehavior=hsa``, under which multi-finger devices carry about 15% less
   current than in plain ngspice. The plain sweeps (tapsweep, C-V, bank stress) now use the same
   settings.

Loop settling read from a short run
   The imbalance bench read the body's final value from the last 20 ns of a 600 ns run and accepted
   up to 10 mV of movement there, so loop_startup could not fail for a loop that was still moving.
   In a 2 us run of the whole macro at tt and reltol 1e-4 the body peaks near 800 ns, 2.6 mV above
   its final value, and settles at 577 ns, against 539 ns from the short run.
   The final value is now the mean of whole carrier cycles over the last 100 ns, which must be flat
   within 1 mV. In the first CI run with a 1 us closed-loop run the eighth mismatch sample at tt
   still moved 1.22 mV over its last 100 ns (a tail of about 120 ns) and gave no figure. The
   closed-loop run now lasts 1.2 us, which holds the row's 1000 ns and the 100 ns flat window, so a
   loop slower than the row is read as a miss; that sample settles at 792 ns.

Body peaks read while the hold grounded the body
   The start-up bench ended at 170 ns and the function bench at 200 ns, while the start-up hold still
   held the body near 0 V (9 and 11 mV at tt), so their body-peak rows could not fail. The start-up
   runs now last until the body is flat, the body's peak after a test-mode exit has a bench of its
   own that does the same, and the function bench's body peak, which read the same enable edge as the
   imbalance bench's nominal run, is left to the imbalance bench.

Tap and body read at the default tolerance
   At reltol 1e-3 a false DC current charges the varactor gates through their high-impedance bias,
   and the tap reading at ss moved by 14 mV within 1 us. The imbalance, start-up, test-exit, loop,
   osctap and loop band decks now run at reltol 1e-4, and those that need no enable edge start from
   the enabled DC point, where the varactor bias is settled, with a kick across the tank.

Clamp current at rest no longer printed
   The loopdc bench once printed the clamp's current at rest and lost it in a later rework. The loop
   bench now holds the body at its oscillating rest and reads the clamp's and the mirror's currents
   from the change in the holding current when each one's gate is grounded.

