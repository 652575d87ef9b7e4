Loop phase margin, attempt 3: the loop centred on tt
====================================================

The loop was rebuilt around the typical corner. The changes, all in the schematic and then in the
drawn blocks:

- The tap is compared undivided. Both OTA inputs see 25 kohm of the same res_high_po unit and an
  8 um MIM, the tap through two pairs of units in parallel and the reference from a four-unit
  string across vcore, so the poles match and no current is drawn from the tap.
- The OTA runs 60 uA a branch (pfet_01v8_lvt pair, 192 um at 4 um). Its nfet_01v8_lvt mirror
  sits at 0.47 to 0.52 V while the body rests near 0.2 V, and the output side carries two fingers
  more (200 um against 192 um), so that the pair balances with the body near 0.2 V at tt instead of
  at the mirror's diode voltage (the systematic offset of attempt 1).
- MN was narrowed from 28.8 um to 28.4 um, which puts the oscillating tap on half of vcore with the
  body at 0.21 V at tt, 27 C, vtune 0.9 V (doc/osctap.rst).
- A start-up hold grounds the body until the mirror carries a fifth of its current, and the clamp
  was rebuilt so that it is silent below its knee (these mend the body peaks, see the design
  review, R25).

Results
-------

Whole-macro figures are from the imbalance bench (nominal run and 8 mismatch samples a corner) and
loop figures from the loop bench, both in the CI run of checkout 3ef2172, with vco_core and sdc_loop
extracted (capacitance only, parallel fingers merged).

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - phase margin, atb open / loaded (deg)
     - 142 / 146
     - no crossing
     - no crossing
   * - DC loop gain, oscillating core (dB)
     - +1.1
     - -27
     - -37
   * - unity-gain frequency, atb open (kHz)
     - 279
     - none
     - none
   * - low-pass pole over crossing, atb open
     - 11.3
     - none
     - none
   * - body at rest, loop bench (V)
     - 0.212
     - 0.041
     - 0.296
   * - body at rest, whole macro, 9 runs (V)
     - 0.164 to 0.234
     - 0.046 to 0.054
     - 0.287 to 0.300
   * - tap offset, test mode (mV)
     - +4.9 to +6.8
     - -15.1 to -12.7
     - +17.8 to +19.6
   * - tap offset, loop closed (mV)
     - -0.7 to +0.4
     - -17.4 to -15.1
     - +11.3 to +12.9
   * - swing imbalance, test mode (%)
     - 2.87 to 2.93
     - 2.72 to 2.76
     - 2.53 to 2.59
   * - swing imbalance, loop closed (%)
     - 2.80 to 2.84
     - 2.77 to 2.87
     - 2.38 to 2.42

At tt the loop brings the tap from about +6 mV to within 1 mV of half of vcore, with the body near
the middle of its window. The loop bench's resting body agrees with the whole macro's nominal run
(0.200, 0.050 and 0.292 V) to within 12 mV at every corner.

At 1.62 V and -40 C (ss) the undivided tap sits at the edge of the pair's common-mode range: the
tail has 51 mV across it against a saturation voltage of 113 mV and delivers 41 uA instead of the
70 uA that its mirror asks for. The loop still settles (491 ns from enable), and at ss its body
rests below the window anyway.

Why the row is still missed
---------------------------

At ss the tap lies 12 to 15 mV below half of vcore with the body at 0 V, and the body can only
lower it further, so the OTA drives the body to its bottom (about 0.05 V, where its mirror leaves
saturation) and the loop gain falls to -27 dB. At ff the tap lies 18 to 20 mV above half of vcore,
the lever is -0.025 V/V, and the whole window of 0.18 V of body buys about 5 mV, so the body rests
on the clamp (0.29 to 0.30 V) with -37 dB of loop gain. A single stage cannot give a unity-gain
crossing with the body held at a window end, so loop_phase_margin is met at tt only.

The band of temperature and supply at tt is in doc/loopband.rst. At 1.8 V the body stays inside
its window from 0 to 85 C, and over 1.62 to 1.98 V at 27 C. The loop brings the tap nearer to half
of vcore than test mode at every point of that band but one: at 0 C the tap sits only 0.7 mV above
half of vcore in test mode, while the OTA, whose balance point lies near 0.19 V and whose loop gain
is about 1, holds the body at 0.14 V and leaves the tap 3.7 mV below. That point stays a listed
miss. Moving the balance point lower (a mirror ratio of 204 to 192 um) was tried and dropped,
because the mirror's output conductance grows as its drain falls, and the DC loop gain at tt went
from +1.1 dB to -2.3 dB, which left no crossing at tt either.
