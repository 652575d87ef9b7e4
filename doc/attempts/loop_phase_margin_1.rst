Loop phase margin, attempt 1: the OTA's mirror
==============================================

The first correction loop compared the tap, divided by two, with a quarter of vcore in a
five-transistor OTA (pfet_01v8_lvt pair, 240 um at 2 um, 30 uA a branch) and drove the body from
its NMOS mirror. Three mirrors were tried on that schematic. Each was judged by the loop bench
(loop gain broken at the body, the oscillating core's gain applied to the silent loop gain) and by
the body at rest.

.. list-table::
   :header-rows: 1

   * - mirror
     - tt: phase margin
     - tt: DC loop gain
     - ss and ff
     - body at rest, tt
   * - nfet_01v8, 4 um long
     - no crossing
     - -48 dB
     - no crossing
     - on the clamp (0.36 V)
   * - nfet_01v8_lvt, 120 um at 4 um
     - 118 deg
     - +5 dB
     - no crossing
     - 0.33 V
   * - nfet_01v8_lvt, 480 um at 4 um
     - 133 deg
     - +2.6 dB
     - no crossing (-21 dB at ss, -60 dB at ff)
     - 0.31 V (loop bench), 0.33 V (whole macro)

The last row is from the CI run of checkout 0687fdb. The first two rows are the schematic runs
recorded in the design failures (Loop resting on the clamp, Mirror offset) before that checkout;
their waveforms were not kept.

Why the row is still missed
---------------------------

The mirror sets where the OTA balances, and so where the body rests, but not how far the body can
move the oscillating tap. The oscillating core moves its tap by only 0.023 to 0.042 V per volt of
body, so the whole body window of 0.12 to 0.30 V moves the tap by 4 to 8 mV. The tap's natural
offset from half of vcore spans -15.9 to +17.6 mV between ss and ff at a fixed body. No mirror can
bring a single stage's loop gain above 0 dB with the body at a window end, which is where the loop
rests at ss and ff. The mirror's diode also sat 0.1 to 0.25 V above the body, which added a
systematic offset of several millivolts at the tap (see attempt 3).
