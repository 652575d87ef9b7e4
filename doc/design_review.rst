Design review
=============

The plan was reviewed before any circuit existed, once by reviewers who had only the specification,
the plan and the locked limits (R1 to R19), and again by a second reading of the plan (C1 to C5).
After the first schematic it was reviewed a third time (R20 to R26), after the drawn blocks
again (R27 to R45), with probe decks run outside the project, and a fourth time for the drawn
core's tank loss and the checks (R54 to R70). Each row gives the failing case,
its severity (S serious, m minor), what was done and the test or run that covers it. Where a part
is not built yet the row says so and the item stands in signoff/pending. Figures of rows R1 to C5
are from the schematic and the CI run of commit 0687fdb, except those of R2, R3, R4 and C5, which
name today's figures. Figures of rows R20 to R70 are from the CI run named in the README, with
vco_core and sdc_loop extracted, and from the make targets named in the last column.

.. list-table::
   :header-rows: 1
   :widths: 5 4 32 32 27

   * - Id
     - Sev
     - Failing case
     - Fix or reason for none
     - Test or run
   * - R1
     - S
     - pfet_01v8 drifts two to three times faster with temperature than nfet_01v8_lvt, so an
       unmatched core's tap moves 90 to 330 mV over -40 to 85 C and the loop rails.
     - tapsweep came first. MP is a pfet_01v8_lvt at L = 0.35 um. In a first DC sweep of single
       devices it tracked MN over temperature better than L = 0.5 um, while pfet_01v8 and
       pfet_01v8_hvt carried far too little current at 0.9 V of gate drive. The drift still exceeds
       the loop's reach (see C1, C2), which stays open.
     - doc/tapsweep.rst (``make tapsweep``); loop and imbalance benches at ss and ff, listed as
       pending until they pass
   * - R2
     - S
     - The OTA mirror leaves saturation below about 0.12 V of body and the loop gain collapses.
     - OTA with 60 uA per branch (58.6 uA in the mirror's output at the oscillating rest at tt),
       pfet_01v8_lvt pair and wide nfet_01v8_lvt mirror at L = 4 um so that its diode sits near the
       body. The settled body must lie between 0.12 and 0.30 V. Still open (R27): the DC loop gain
       with the oscillating core is +1.6 dB at tt and -20.7 and -36.2 dB at ss and ff (loop bench),
       because the oscillating core moves its tap by only 0.022 to 0.042 V per volt of body.
     - loop bench dc_gain_db; project row body_window on every imbalance run
   * - R3
     - S
     - A passive clamp moves 130 to 170 mV over corners and steals a third of the OTA current at rest.
     - Active clamp: a weak-inversion pair compares the body with 0.193 vdd and steals OTA current
       above it, with a dead-zone sink so that it is silent at rest.
     - body_clamp row (loopdc body_max_v); project row clamp_rest (loop bench, body held at its
       oscillating rest): 0.003% of the OTA's output current at tt
   * - R4
     - S
     - A start-up margin of 2.5 at ss cold needs 3 to 3.7 mA and breaks the 11 mW row.
     - The core draws 2.84 mA at tt, 27 C, vtune 0.9 V with the body at 0.2 V (``make osctap``). The
       header's enable edge kicks the tank, which swings beyond 400 mV within about a nanosecond at tt.
     - startup rows at both vtune ends; power row
   * - R5
     - S
     - vco_buf driving cml_div2 directly leaves its clock pair in triode at tt and starved at ss.
     - The clock is MIM-coupled inside cml_div2 and biased near 0.6 vdd through res_high_po.
     - function row, div_ratio_test in test mode
   * - R6
     - S
     - With a dead core a balanced clock lets cml_div2 free-run and the self-test passes a dead part.
     - The static offset sits in cml_div2 after its coupling MIMs, as clock bias levels 0.073 vdd apart
       (C4). The self-test flags a divider that free-runs near half of the carrier all the same.
     - project row dead_core_static (deadcore bench, divider toggling first); selftest_bench cases
       dead_core_freerun and dead_core_static
   * - R7
     - S
     - A stopped div16 keeps its last count and st_flag stays low.
     - The counter is cleared from the ref_clk domain between windows, asserted asynchronously and
       released through a two-flop synchronizer on div16, and a count of 0 or 1023 always flags.
     - selftest_bench case stop_after_pass (st_flag high within two windows)
   * - R8
     - m
     - The header drop moves the symmetric point to half of vcore.
     - The reference string runs from vcore.
     - swing_imbalance row
   * - R9
     - m
     - vco_buf's tail runs out of headroom at ss with inputs at 0.70 V.
     - The pair is MIM-coupled and biased at 0.7 vdd, so the tank's level no longer sets its headroom.
     - function row at ss (normal and test mode)
   * - R10
     - m
     - The atb gate reads the tap in its dead zone and a 1 Mohm load eats loop gain.
     - lvt transmission gates, bench load 2 pF and 10 Mohm. atb1 carries the tap itself.
     - loop bench with atb loaded and open
   * - R11
     - m
     - Off bank switch drains swing around 0 V and forward-bias every cycle.
     - Off nodes are biased, but at 0.38 vdd (C3), not at vdd.
     - tuning bench; ``make bankstress``
   * - R12
     - m
     - A filter resistor on one side only makes the divider ratios unequal and rails the loop.
     - Both inputs see 25 kohm of the same unit resistor with the same MIM. The tap is taken
       undivided through two pairs of units in parallel and the vcore string divides by 2.
     - loop bench body_rest_v
   * - R13
     - m
     - 3 mV of OTA and divider offset is comparable to the loop's reach.
     - Common-centroid pair and mirror, wide interleaved resistors. The reach is now known to be
       smaller still (C1), and the undivided tap halves the offset's share at the tap.
     - swing_imbalance and body_window rows with 8 mismatch samples
   * - R14
     - m
     - The default step reads 2.44 GHz 1.5% low, and the plan's runs were long.
     - 5 ps maximum step in every frequency bench. Tuning runs one transient per band with vtune
       stepped, kvco one transient. CPU time is recorded in the README.
     - README, CPU time table
   * - R15
     - m
     - The MIM edge term spreads the unit by +14%/-13% and code 00 at ss is thin.
     - The tuning bench prints the margin and range of every code.
     - band_coverage row
   * - R16
     - m
     - A 16-cycle window resolves only ±16 MHz.
     - 64-cycle window, 10-bit saturating counter and 10-bit limit pins (600 to 620 counts in band).
     - selftest_bench cases at the band edges and 1.5 counts either side of each limit
   * - R17
     - m
     - The first window counts during start-up.
     - The first window opens 16 ref_clk cycles after reset release or a change of test.
     - selftest_bench cases reset_sequence and test_sequence
   * - R18
     - m
     - st_flag low at reset reads as a pass.
     - st_flag is high from reset and after a change of test until an in-range window.
     - selftest_reset (no unknown output from reset on) and selftest_bench case reset_sequence
   * - R19
     - m
     - With en low cml2cmos loses bias and TSPC nodes float, drawing crowbar current.
     - cml2cmos output forced high with en low, tspc_div8 held in reset from en with keepers. The bias
       strings were lengthened after the first run drew 29 uA.
     - project row off_current (function bench, en low for the first 20 ns)
   * - C1
     - S
     - Loop reach and phase margin taken from the silent core. Oscillating, the tap moves by tens of
       mV and the body-to-tap gain falls, so the body may rest on a limit with the loop dead.
     - Held. The oscillating body-to-tap gain is -0.023 to -0.042 V/V against -0.06 to -0.08 silent,
       and the oscillating tap sits 23 to 42 mV below the silent one. The loop bench takes its operating
       point and gain from the oscillating core, and every imbalance run must settle its body inside
       0.12 to 0.30 V. The loop has a crossing at tt only, so the row stays open.
     - loop bench (core_gain_osc, tap_shift_osc_mv); project row body_window
   * - C2
     - S
     - sf and fs move the tap by tens of mV, beyond the loop's reach.
     - Held and still open. sf and fs were added to tapsweep: the offset spans -78 to +124 mV there,
       against about ±4 mV of oscillating reach. A second actuator is an architecture change and is not
       made in this phase.
     - doc/tapsweep.rst; pending row for the imbalance crossings at sf and fs
   * - C3
     - S
     - Off bank nodes pulled to vdd peak near 2.6 V at 1.98 V.
     - Held and fixed. Off nodes are biased at 0.38 of the bank-off drive through res_high_po, below
       half supply because the coupled swing rides above its bias. At ff, 1.98 V, 85 C, band 00, the
       switch nodes stay between -0.08 and 1.95 V, with the gates at 0 V.
     - ``make bankstress``
   * - C4
     - S
     - The offset ahead of cml_div2's coupling MIMs decays, and a dead part free-runs.
     - Held and fixed. The offset is two unequal clock bias levels after the MIMs (0.073 vdd), and the
       deadcore bench runs the carrier first so that the divider is toggling when the core dies.
     - project row dead_core_static
   * - C5
     - S
     - The 2 pF atb load stabilises the loop, and the open bus in use has less margin.
     - Held. The loop bench runs with atb loaded and open and reports the lower margin, and prints the
       tap low-pass pole over the crossing with atb open (10.1 at tt).
     - loop_phase_margin and project row loop_pole_spacing
   * - R20
     - S
     - The oscillating tap drifts by about 33 mV between ss and ff at a fixed body, and 0.4 V of body
       moves it by only 10 to 16 mV, so no centring serves all three corners.
     - Held. The loop is centred on tt (MN at 28.4 um, OTA balanced with the body near 0.2 V) and
       loop_phase_margin stays open at ss and ff with three recorded attempts (doc/attempts). The lever
       is -0.024 to -0.042 V/V at vtune 0.9 V over the sign-off corners.
     - ``make osctap`` (doc/osctap.rst); loop bench at every corner; ``make loopband``
   * - R21
     - S
     - A forward-biased PMOS n-well on a second OTA helps only at ss.
     - Dropped in the plan, not built.
     - none
   * - R22
     - S
     - Replica-biased gates spread the tap by 46 mV over the kit-resistor reference.
     - Dropped in the plan, not built.
     - none
   * - R23
     - S
     - The DC-coupled core's peak device voltages at ff, 1.98 V, 85 C come close to the 1.8 V
       devices' limit.
     - Recorded, not mended. MP and MN reach 2.18 V gate to drain, 1.94 V gate to source and 2.09 V
       drain to source, and the bank switches 2.02 V gate to drain. Every one of these exceeds 1.8 V,
       by up to 0.38 V, and at 1.98 V a gate driven from the supply is 0.18 V over by itself. It stays
       open in signoff/pending.
     - ``make crossings`` (doc/crossings.rst)
   * - R24
     - m
     - Replica gate resistors and coupling MIMs give an 18 ns bias time constant.
     - Dropped with R22, not built.
     - none
   * - R25
     - S
     - After enable the body overshot to 0.48 V at tt and 0.56 V at ff, above the 0.4 V the clamp must
       hold.
     - Fixed. Until the OTA's mirror carries a fifth of its current, a latched start-up switch holds
       the body at vss, because until then the output branch charges the body with nothing to sink it.
       The clamp string is switched at the top so that its knee starts low, a MIM keeps the pair from
       kicking the knee, a dead zone of half the clamp tail keeps it silent below the knee, and a short,
       low-ratio sink keeps its own loop damped.
     - project rows body_peak_imbalance, body_peak_startup, body_peak_function, body_peak_test_exit
       and clamp_ringing (clampstep bench)
   * - R26
     - S
     - The closed loop settled the tap further from half of vcore than test mode, and the loop bench's
       resting body disagreed with the whole macro's.
     - Fixed. Two causes were found. The core's p-well to deep n-well diode, written as a kit diode
       with area 150, injected about 0.6 uA into the body in the simulator while its own junction
       current read 1.5 pA; the diode is now left to the extraction. The mirror's diode sat 0.1 to
       0.25 V above the body, which shifted the OTA's balance by several millivolts at the tap; the
       output side of the mirror now carries two fingers more. The loop bench's resting body agrees
       with the whole macro's within 15 mV.
     - imbalance bench (tap_offset_test_mv beside tap_offset_mv); loop bench body_rest_v;
       ``make loopband``
   * - R27
     - S
     - The loop has almost no DC gain. The OTA's NMOS mirror output sits in or near triode at a
       0.2 V body with about 9 V of Early voltage and carries 94% of the body node's conductance.
     - Open. The output stage is reworked as the architecture's section Correction loop describes
       (output devices in saturation over the body window, a DC loop gain row of 10 dB).
     - loop bench dc_gain_db, +1.6, -20.7 and -36.2 dB at tt, ss and ff
   * - R28
     - S
     - The swing imbalance follows the tank nodes' capacitance split, not the tap.
     - Open. The fixed MIM split is retuned at a constant sum on the extracted macro (architecture,
       Correction loop).
     - imbalance bench, imbalance_test_pct beside imbalance_pct
   * - R29
     - S
     - The start-up hold has no power-on state, and with en tied high during a supply ramp the body
       peaks at 0.334 V.
     - Open. A power-on state for the hold and a supply-ramp bench are planned (architecture,
       Correction loop).
     - none yet
   * - R30
     - S
     - Nothing bounds the swing. At ff, 1.98 V, 85 C MP and MN see 2.18 V gate to drain and the
       macro draws 14.95 mW.
     - Open and listed as stress in signoff/pending. The header becomes the pass device of a
       regulator (architecture, Core supply).
     - ``make crossings`` (doc/crossings.rst)
   * - R31
     - S
     - Every via stack was one cut a level, 12 to 15 ohm from each port to the devices, and the drawn
       core did not start at ss once its wire resistance was extracted.
     - Fixed for start-up with the coil at Q 10. Via arrays counted against the kit's current per cut,
       wide straps, short trunks and metal 5 over the tank trunks bring each port to 4.6 to 7.5 ohm.
       With the pair scaled up (R70) and the varactors drawn again (R55, R57) the core starts on its
       resistive extraction at ss and tt (doc/rcstart.rst). The margin with twice the coil's loss is
       open (R54).
     - ``make rcstart`` (doc/rcstart.rst); cut counts in doc/layout.rst
   * - R32
     - S
     - The finger merge wrote one device of the summed width, which the kit's wrappers treat as
       another device, and summed junctions without regard to orientation.
     - Fixed. A merged device keeps one finger's width with the count as m and mult, and each
       junction follows its finger's orientation. Devices that cannot be merged exactly are refused.
     - tests/test_merge_equivalence.py (DC point within 0.5% and a short transient, vco_core and
       sdc_loop); whole-macro rows of the CI run in the README
   * - R33
     - S
     - The model's agreement is taken against a carrier read before the varactor bias settled.
     - Open. The model is compared with the settled carrier (architecture, Verification).
     - model bench
   * - R34
     - S
     - The model's imbalance estimate reads 0% by construction.
     - Open and listed as model in signoff/pending.
     - model bench
   * - R35
     - S
     - The self-checking bench passes several mutants of the limit compares and synchronizer, and
       reads RTL names.
     - Open. Cases at the exact limits and a bench that observes ports only are planned.
     - selftest bench
   * - R36
     - S
     - The macro's netlist does not carry the self-test logic, which was co-simulated once at tt.
     - Open and listed as selftest in signoff/pending.
     - ``make stmacro`` (doc/selftest_macro.rst)
   * - R37
     - S
     - loop_startup read its final value from the last 20 ns of a 600 ns run, and the start-up and
       function benches ended while the hold still grounded the body.
     - Fixed. Settling is read against whole-cycle means over the last 100 ns, which must be flat
       within 1 mV, in a closed-loop run of 1.2 us. The start-up runs last until the body is flat,
       the body after a test-mode exit has a bench of its own, and the function bench's body peak,
       which read the same enable edge as the imbalance bench's nominal run, is left to
       body_peak_imbalance.
     - loop_startup; project rows body_peak_imbalance, body_peak_startup and body_peak_test_exit
       (testexit bench)
   * - R38
     - m
     - With the deep n-well's only tie to vdd deleted, DRC and LVS still passed.
     - Fixed. A small off pfet_01v8 sits in the ring's n-well with its body on vdd, so the ring's tie
       is a device terminal that LVS compares, and a planted layout fault leaves the tie off.
     - lvs of vco_core with the fault dnw_tie_off
   * - R39
     - m
     - Pins sat inside the tank area, vdd entered through a 1.2 um metal-2 bar, and all core current
       returned through one via2 and a 3 um metal-3 spine.
     - Fixed. Pins on the cell's edge, via arrays, a p+ ring under the vss ring in both blocks.
     - doc/layout.rst
   * - R40
     - m
     - The body window's top, the clamp and the power-up peaks reach the +0.3 V of forward body bias
       up to which the kit's nfet_01v8_lvt models are stated to hold.
     - Held in part. The settled body must stay at or below 0.30 V, and the clamp keeps the
       specification's 0.4 V. The power-up peak is open with R29.
     - body_window; body-peak rows
   * - R41
     - m
     - The datasheet lacks the interface data that an integrator needs.
     - Open. Planned with the datasheet's next revision.
     - datasheet
   * - R42
     - m
     - Rows R2, R3, R4 and C5 cited figures that were gone or old.
     - Fixed. Each names today's figure and its run.
     - this table
   * - R43
     - S
     - A body window below ground from a negative rail helps ss and tt cold only, and leaves the loop
       without gain.
     - Dropped, not built.
     - none
   * - R44
     - m
     - A regulated core supply bounds the swing but leaves the tap's ss-to-ff spread as it is.
     - The regulator is kept for R30 alone, with the header fully on at 1.62 V (architecture, Core
       supply). Open with R30.
     - none yet
   * - R45
     - S
     - The benches that read the tap or the body ran at reltol 1e-3 and before the varactor bias had
       settled.
     - Fixed. They run at reltol 1e-4 and start from the enabled DC point with a kick where no enable
       edge is needed, or run until the body is flat. osctap and the loop band were taken again.
     - imbalance, startup, testexit and loop benches; ``make osctap``, ``make loopband``
   * - R54
     - S
     - The core's start-up margin at ss is thin and the drawn wiring takes it. With the coil at Q 5 the
       capacitance-only core started at ss but not at Q 5, and on Magic's resistive extraction its net
       conductance across xp and xn was +0.10 mS.
     - Open in part. MP and MN were scaled up together by a quarter (R70), the varactors drawn again
       (R55) and the fixed MIMs trimmed, and two project rows hold the margin with the coil at Q 5 and
       the varactor loss carried. startup_margin (start-up from enable at both vtune ends and at the
       vtune of the highest loss) is met at every corner, 4.55 ns at ss. startup_margin_rc (net
       conductance on the resistive extraction, at most -0.3 mS) is met at tt (-0.43 mS) and ff
       (-0.85 mS) and missed at ss (+1.14 mS), listed in signoff/pending with
       doc/attempts/startup_margin_1.rst and _2.rst.
     - project rows startup_margin and startup_margin_rc; ``make rcstart``
   * - R55
     - S
     - The varactors' n-well path, 46 to 71 ohm a varactor by hand, is the tank's largest loss, and no
       simulation showed it.
     - Fixed in the drawing. Each varactor is ten rows of 48 fingers of w 0.5 um and l 0.5 um with n+
       tap strips along both sides of every row, strapped to the vtune bus. The loss model of the
       drawing (doc/varactor.rst) gives 2.2 ohm in depletion, 6 ohm at vtune 0.2 V and 23 ohm at the
       c-v step at tt, against 82, 340 and 1540 ohm for the first drawing in the same form. The loss is
       carried by the body resistors (R67), not by an element in the cell.
     - varactor bench (project rows varactor_loss_carried and varactor_kit_check)
   * - R56
     - S
     - The kit's fixed 50 ohm body network per instance makes a schematic of nf 48 and an extraction
       of 48 fingers different devices.
     - Fixed. The schematic writes each varactor as m fingers of nf 1 (w 0.5, m 480), as the merged
       extraction does, and the merge gives each merged device its schematic name.
     - tests/test_merge_equivalence.py; tests/test_mergefingers.py
   * - R57
     - S
     - Each varactor gate was fed from one end through one contact, 8 to 11 ohm a side.
     - Fixed in part. Both ends of every gate are contacted and tied to the plate. A gate of 0.5 um
       holds one contact at each end, so the several contacts that a longer gate would take are not
       drawn; the model puts the gate contacts at 0.15 ohm a varactor.
     - ``make rcstart`` (doc/rcstart.rst)
   * - R58
     - m
     - The vcore decoupling sits about 100 um from the pair.
     - Open. The space within 20 um of the pair is taken by the metal 4 straps and the trunks. The
       0.4 pF that fits is worth 0.03 mS of net conductance at ss and 20 pF would be worth 0.13 mS
       (ac runs on the resistive extraction), so it was not drawn.
     - startup_margin_rc
   * - R59
     - m
     - Magic gives one varactor finger the whole vss p+ area, a false 0.7 pF junction from vss to
       vtune.
     - Fixed. The merge gives a terminal that carries a net's tap area one finger's drawn geometry and
       refuses a junction larger than one finger can draw. It also caught three such junctions in
       sdc_loop.
     - tests/test_mergefingers.py
   * - R60
     - S
     - A wrong-sign loop and a hold that never releases passed loop_startup.
     - Fixed. settle_time refuses a body that never moved 20 mV from its start, and the loop bench
       prints no figure for an operating point with positive loop feedback. On copies, the swapped
       OTA inputs gave "loop feedback is positive at dc" and no loop_startup figure, and a hold tied
       off gave "never moved: 9.76 mV". The DC loop gain row comes with the loop's rework.
     - loop bench; loop_startup
   * - R61
     - m
     - The 1 mV over 100 ns rule passes a slow tail, and two body peaks were read in the runs' last
       samples.
     - Fixed. Flatness is also judged against a time constant of 0.8 us, the varactor bias's largest,
       and a peak in a run's last window is refused unless that window is flat. The varactor bias now
       settles four times faster (10 kohm gate resistors, divider of 19 and 31 um), and the
       closed-loop imbalance run lasts 1.5 us. The body peak after a test-mode exit is read again at every corner;
       the start-up run's is still not read at tt, where its 1 us run ends with a tail of 4.3 mV (listed).
     - loop_startup; body-peak rows
   * - R62
     - m
     - clamp_rest is a tt-only row, and at ff the loop rests on the clamp's knee.
     - Done. The README prints the ss and ff figures beside the row with the reason.
     - loop bench
   * - R63
     - m
     - The merge equivalence test allowed 4.4 mV at the tap, passed a merge that writes mult=1 and had
       no bank-off case; the bank fault patch no longer applied cleanly.
     - Fixed. The tap's offset from half of vcore is compared within 0.1 mV, a bank-off case is added,
       each set's count is checked as m and mult, and the patch applies cleanly.
     - tests/test_merge_equivalence.py; fault bank1_cap_half
   * - R64
     - m
     - MP's drain strap landed on 0.55 um of its bar, and the layout record used an estimated current
       per cut.
     - Fixed. The strap lands across the whole bar, and the record counts cuts against the currents of
       the kit's technology LEF (via3 0.48 mA).
     - doc/layout.rst
   * - R65
     - m
     - The benches drive vtune through 1 kohm with no capacitor, so the core puts carrier on vtune.
     - Fixed on chip. 1.2 pF of MIM from vtune to vss sits beside the varactors, because an off-chip
       loop filter does not hold vtune down at 2.4 GHz.
     - function bench
   * - R66
     - S
     - The varactor bias follows vcore, whose planned 60 mV drift would take the temperature drift
       past its 2% row.
     - Open; it is closed with the regulated core supply (architecture, Core supply). The README
       prints the drift beside its margin.
     - tempco row
   * - R67
     - S
     - Writing the varactor as wider instances to borrow the body network changes its C-V curve.
     - Fixed. The fingers stay m fingers of nf 1 and every bench that carries the tank sets their five
       body resistors with alter to the model's value at its bias. A bench whose alter does not land
       prints no figure, so its rows fail.
     - every bench that carries the tank
   * - R68
     - S
     - A fixed resistance misses the loss's dependence on bias, whose worst point is the c-v step.
     - Fixed. The loss model has the form of the kit's cap_var_lvt equations and meets that device's
       own series resistance within 20% (262 against 244 ohm in depletion, 352 against 347 in
       accumulation, 1622 against 1582 at the peak). startup_margin also starts the core at the vtune
       of the highest loss, and the varactor bench prints Q over vtune beside cap_var_lvt.
     - varactor bench; startup_margin
   * - R69
     - S
     - Doubling the coil's resistance is not twice the tank's loss, and a row on the capacitance-only
       extraction does not see the wiring.
     - Done. startup_margin_rc runs in CI on signoff's resistive extraction of vco_core
       (configuration vco_core_rc), with the varactor loss held at its worst bias. It is missed at ss
       (R54).
     - startup_margin_rc
   * - R70
     - S
     - Scaling MP alone moves the tap beyond the body's reach, and the levers have ceilings.
     - MP and MN were scaled together by a quarter (41 and 10 fingers), within the 28% ceiling; the
       test-mode tap at tt moved from +5.5 to +7.1 mV to +3.7 mV. The larger pair lowers the
       oscillating core's lever, and the loop at tt lost its unity-gain crossing (-0.05 dB, listed
       under loop_phase_margin). A 5 nH coil was weighed by ac runs only (R54) and is not drawn.
     - startup_margin; imbalance bench
   * - R71
     - S
     - At ss, 1.62 V and -40 C, 60 mV at cml2cmos's input or 2 of 24 mismatch samples stopped div16.
     - Fixed. Its PMOS mirror is four times wider and its tail half again larger.
     - divider_mismatch; make c2coffset CORNER=ss
