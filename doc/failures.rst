Design failures
===============

Each failure met while building the first schematic, with its cause and the fix that was made.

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

Two-stage OTA not adopted
   A two-stage OTA tried outside the project reached an OTA gain of about 300, but the silent core's
   body showed about -2.4 uS of small-signal conductance, more than the second stage's output
   conductance, so the silent loop gain went negative. The architecture also names a single stage.

Model bin fault in vco_bias
   nfet_01v8 at w=4, l=1 with two 2 um fingers falls in a bin with negative Dsub and aborts the
   netlist. A single 4 um finger at l=2 is used.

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

Off current
   The bias strings of vco_buf and cml_div2 ran from vdd and drew 29 uA with en low. They were made
   eight and six times longer (4.5 uA in all at tt). At ff and 85 C the macro still drew 15.3 uA, of
   which 8.3 uA leaked through the core's enable header (pfet_01v8, 400 um at 0.15 um). The header is
   now 600 um at 0.25 um, which leaks under 1 nA there for the same drop.

Benches and measures
--------------------

Temperature ignored after reset
   The tempco bench read the same frequency at -40 and 85 C because ``reset`` restored the deck's own
   temperature. The temperature is now set with ``option temp`` and the transient runs without a reset.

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

Simulator settings
   Sign-off runs ngspice with ``ngbehavior=hsa``, under which multi-finger devices carry about 15% less
   current than in plain ngspice. The plain sweeps (tapsweep, C-V, bank stress) now use the same
   settings.
