Loop phase margin, attempt 2: MN at 0.25 um
============================================

MN was lengthened from 0.15 um to 0.25 um to give the body a longer lever on the oscillating tap.
nfet_01v8_lvt at 0.25 um gains more current per volt of body than at 0.15 um, and the hope was that the
correction loop's window (body 0.12 to 0.30 V) would then reach the tap at ss and ff, where the body
of the present core rests at a window end and the loop has no unity-gain crossing (Architecture,
Correction loop, and Design review, R20).

The variant keeps nf = 8 and every other device of vco_core. Its width was re-centred so that the
oscillating tap sits on half of vcore with the body near 0.21 V at tt, 27 C, vtune 0.9 V, and the
junction areas and perimeters were scaled with the width. It differs from the present core in one line:

.. code-block:: spice

   xmn xn xp vss body sky130_fd_pr__nfet_01v8_lvt w=40 l=0.25 nf=8 ad=5.77 as=5.77 pd=45.8 ps=45.8

The variant netlist was written to the build folder only, and cells/vco_core.spice was not changed.
The variant replaces the present core only if it meets more rows. It does not, so it is not kept.

Runs
----

Every run was made on 2026-12-25 on checkout 2ad87e9, in plain ngspice through scripts/plainrun.py
with one thread per run, on the schematic core and loop. No layout of the variant was drawn or
extracted. The present core was run again beside the variant in every case, because the tank's fixed
MIMs were trimmed after the last oscillating tap sweep record was written.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Run
     - Command or method
   * - Width sweep
     - A scratch deck built like benches/osctap.sp, with the present core and six variants
       (36 to 56 um) from one enable edge, tt, 27 C, band 01, vtune 0.9 V, body 0.21 V
   * - Oscillating tap sweep, present core
     - ``python3 scripts/osctap.py --record build/osctap_present.rst --folder build/osctap_present``
   * - Oscillating tap sweep, variant
     - ``python3 scripts/osctap.py --core build/mn025/vco_core.spice --record build/osctap_mn025.rst
       --folder build/osctap_mn025``
   * - Process alone
     - benches/osctap.sp at ss and ff with 1.8 V, 27 C and nominal R and C, through plainrun with
       each core as its vco_core cell
   * - Start-up at ss
     - ``python3 scripts/plainrun.py benches/startup.sp --process ss --res high --cap high --vdd 1.62
       --temp -40 --param vtune_lo=0.2 --param vtune_hi=1.42 --cell CORE`` with sdc_loop, vco_bias,
       vco_buf, cml_div2, cml2cmos, tspc_div8 and vco_ctrl added by further ``--cell`` options, and
       the same for benches/corestart.sp, measured by ``scripts/vcomeas.py startup`` and
       ``corestart``
   * - Function and tuning
     - function at tt and tuning at tt, ss and ff, run the same way with vtune_hi at vdd - 0.2 V and
       measured by scripts/vcomeas.py
   * - Loop
     - benches/loop.sp at tt, ss and ff, with the core, sdc_loop and vco_bias cells
   * - Devices
     - MN of each core alone at tt, Vgs = Vds = 0.9 V, at -40, 27 and 85 C and body 0, 0.2 and 0.4 V

Re-centring
-----------

At tt, 27 C, vtune 0.9 V and body 0.21 V the present core's tap sits at -0.3 mV. The variant crosses
half of vcore at 40.1 um, and 40 um (5 um fingers) was taken. Its body then rests at 0.210 V in the
loop bench at tt, against 0.211 V for the present core.

=============  ===========  ============  =============
MN W / L (um)  offset (mV)  current (mA)  carrier (MHz)
=============  ===========  ============  =============
28.4 / 0.15    -0.3         2.98          2606
36 / 0.25      +12.6        2.90          2590
40 / 0.25      +0.3         3.00          2583
44 / 0.25      -10.4        3.09          2577
48 / 0.25      -19.6        3.17          2570
52 / 0.25      -27.5        3.24          2565
56 / 0.25      -34.6        3.30          2558
=============  ===========  ============  =============

Tap offset and lever
--------------------

The method and corners are those of the oscillating tap sweep record. The offset is the mean tap
minus half the mean of vcore, and the lever is its change per volt of body from 0 to 0.4 V. At vtune
0.9 V, with the current at body 0.2 V:

=======  ======  ======  ======  =======  ======  ======  ======  =======
corner   present core                     variant
-------  -------------------------------  -------------------------------
..       0 V     0.4 V   lever   current  0 V     0.4 V   lever   current
         (mV)    (mV)    (V/V)   (mA)     (mV)    (mV)    (V/V)   (mA)
=======  ======  ======  ======  =======  ======  ======  ======  =======
tt       +5.5    -6.9    -0.031  2.98     +8.5    -8.2    -0.042  3.00
ss       -14.1   -30.8   -0.042  2.08     -23.5   -41.4   -0.045  2.17
ff       +18.1   +8.3    -0.024  4.01     +35.6   +19.4   -0.040  3.88
tt cold  -5.2    -17.4   -0.030  3.09     -8.4    -23.9   -0.039  3.16
tt hot   +17.7   +5.2    -0.031  2.91     +25.4   +7.5    -0.045  2.89
sf       -34.6   -46.3   -0.029  2.81     -30.4   -46.7   -0.041  2.82
fs       +40.7   +27.1   -0.034  3.10     +41.9   +24.3   -0.044  3.14
=======  ======  ======  ======  =======  ======  ======  ======  =======

The offset in mV at each body and vtune:

=======  ========  ======  ======  ======  ======  ======  ======  ======  ======
corner   vtune     present core                    variant
-----------------  ------------------------------  ------------------------------
..       ..        0 V     0.2 V   0.4 V   lever   0 V     0.2 V   0.4 V   lever
=======  ========  ======  ======  ======  ======  ======  ======  ======  ======
tt       vtune_lo  +8.5    +0.8    -8.6    -0.043  +11.5   +0.8    -11.1   -0.056
tt       0.9       +5.5    -0.0    -6.9    -0.031  +8.5    +0.7    -8.2    -0.042
tt       vtune_hi  +6.7    +1.9    -4.0    -0.027  +9.3    +2.6    -5.2    -0.036
ss       vtune_lo  +2.8    -16.0   -35.5   -0.096  -23.6   -39.5   -54.6   -0.078
ss       0.9       -14.1   -21.7   -30.8   -0.042  -23.5   -32.0   -41.4   -0.045
ss       vtune_hi  -10.9   -17.1   -24.7   -0.035  -18.8   -26.0   -34.3   -0.039
ff       vtune_lo  +22.3   +16.8   +10.0   -0.031  +44.2   +34.5   +23.5   -0.052
ff       0.9       +18.1   +13.7   +8.3    -0.024  +35.6   +28.1   +19.4   -0.040
ff       vtune_hi  +17.6   +13.9   +9.2    -0.021  +32.7   +26.3   +18.9   -0.034
tt cold  vtune_lo  -7.3    -14.5   -23.5   -0.041  -12.4   -21.6   -32.2   -0.050
tt cold  0.9       -5.2    -10.5   -17.4   -0.030  -8.4    -15.5   -23.9   -0.039
tt cold  vtune_hi  -1.3    -5.9    -11.7   -0.026  -4.0    -10.1   -17.3   -0.033
tt hot   vtune_lo  +26.5   +18.5   +8.9    -0.044  +36.2   +24.3   +11.1   -0.063
tt hot   0.9       +17.7   +12.0   +5.2    -0.031  +25.4   +17.0   +7.5    -0.045
tt hot   vtune_hi  +16.7   +11.8   +5.8    -0.027  +23.6   +16.3   +7.9    -0.039
sf       vtune_lo  -43.8   -50.8   -59.4   -0.039  -38.9   -49.1   -60.4   -0.054
sf       0.9       -34.6   -39.9   -46.3   -0.029  -30.4   -38.1   -46.7   -0.041
sf       vtune_hi  -27.6   -32.3   -38.0   -0.026  -24.0   -30.7   -38.4   -0.036
fs       vtune_lo  +55.7   +46.7   +35.9   -0.050  +55.9   +44.0   +31.0   -0.062
fs       0.9       +40.7   +34.5   +27.1   -0.034  +41.9   +33.7   +24.3   -0.044
fs       vtune_hi  +37.1   +32.0   +25.6   -0.029  +38.4   +31.4   +23.2   -0.038
=======  ========  ======  ======  ======  ======  ======  ======  ======  ======

Swings, current and carrier
---------------------------

Single-ended swings in Vpp, core current in mA and carrier in MHz, band 01, body 0.2 V. The last
column is the variant's carrier shift in MHz.

=======  ========  =====  =====  ====  ====  =====  =====  ====  ====  =====
corner   vtune     present core              variant
-----------------  ------------------------  ------------------------  -----
..       ..        xp     xn     mA    MHz   xp     xn     mA    MHz   shift
=======  ========  =====  =====  ====  ====  =====  =====  ====  ====  =====
tt       vtune_lo  1.320  1.365  3.41  2444  1.323  1.366  3.42  2425  -19
tt       0.9       1.612  1.659  2.98  2605  1.612  1.659  3.00  2583  -22
tt       vtune_hi  1.741  1.792  2.67  2728  1.737  1.790  2.70  2702  -26
ss       vtune_lo  0.878  0.907  1.97  2371  1.002  1.036  2.26  2356  -15
ss       0.9       1.335  1.371  2.08  2537  1.363  1.397  2.17  2521  -16
ss       vtune_hi  1.462  1.501  1.91  2648  1.475  1.513  2.00  2624  -24
ff       vtune_lo  1.557  1.602  4.67  2519  1.528  1.574  4.50  2497  -22
ff       0.9       1.841  1.888  4.01  2675  1.819  1.873  3.88  2651  -24
ff       vtune_hi  1.990  2.044  3.54  2816  1.972  2.035  3.43  2789  -27
tt cold  vtune_lo  1.398  1.444  3.52  2439  1.424  1.460  3.61  2420  -19
tt cold  0.9       1.658  1.700  3.09  2589  1.673  1.709  3.16  2566  -23
tt cold  vtune_hi  1.799  1.841  2.71  2725  1.808  1.848  2.79  2697  -28
tt hot   vtune_lo  1.253  1.297  3.36  2451  1.237  1.281  3.32  2432  -19
tt hot   0.9       1.573  1.621  2.91  2619  1.562  1.613  2.89  2599  -20
tt hot   vtune_hi  1.688  1.742  2.66  2727  1.674  1.732  2.66  2702  -25
sf       vtune_lo  1.278  1.310  3.19  2456  1.274  1.307  3.18  2436  -20
sf       0.9       1.579  1.614  2.81  2619  1.575  1.612  2.82  2597  -22
sf       vtune_hi  1.717  1.757  2.52  2750  1.712  1.755  2.53  2723  -27
fs       vtune_lo  1.319  1.373  3.57  2432  1.329  1.380  3.60  2413  -19
fs       0.9       1.622  1.678  3.10  2595  1.622  1.677  3.14  2571  -24
fs       vtune_hi  1.740  1.801  2.80  2708  1.739  1.801  2.84  2683  -25
=======  ========  =====  =====  ====  ====  =====  =====  ====  ====  =====

Rows touched
------------

========================  ==========  =====================  =====================
row                       corner      present core           variant
========================  ==========  =====================  =====================
core_startup              ss          0.88 ns                0.88 ns
startup_vtune_low         ss          4.04 ns                3.21 ns
startup_vtune_high        ss          1.91 ns                1.91 ns
power                     tt          9.60 mW                9.60 mW
band_coverage             tt, ss, ff  66.2, 72.3, -18.7 MHz  57.6, 51.5, +2.7 MHz
loop_phase_margin         tt, ss, ff  146 deg, none, none    113 deg, none, none
loop_pole_spacing         tt          10.9                   4.8
========================  ==========  =====================  =====================

Start-up was run at ss, -40 C, 1.62 V with vtune at 0.2 V. The core bench holds the body at 0 V, and
in the whole macro the body stays under 3 mV for the whole run. Both cores meet the start-up rows
from the enable kick. The variant starts with more margin, because at ss its MN is the stronger of
the pair (its tap sits 23.6 mV below half of vcore at vtune_lo and body 0 V, against 2.8 mV above
for the present core). Its differential swing 150 ns after enable is 1.76 Vpp in the core bench and
1.91 Vpp in the whole macro, against 1.30 and 1.51 Vpp for the present core.

The variant's carrier is 15 to 28 MHz (0.6 to 1.0%) lower at every corner, from the added gate and
junction capacitance of the longer and wider MN. That is less than half of a 2.8% bank step, and a
trim of the fixed MIMs would return the band plan. On the schematic the lower carrier turns the
band_coverage margin at ff from -18.7 MHz to +2.7 MHz and takes 20.8 MHz from it at ss. That is not a
row won, because the fixed MIMs were trimmed for the drawn present core, so the schematic carrier
sits high, and the row is judged on the extracted core, which the variant does not have.

The core draws 3.00 mA at tt against 2.98 mA, and the macro's power is unchanged at 9.60 mW. The
variant's larger lever raises the loop's unity-gain frequency at tt from 291 kHz to 656 kHz, so the
low-pass pole (3.16 MHz) is only 4.8 times above it against a limit of 4.

Why the row is still missed
---------------------------

The lever grows by 7% at ss, 35% at tt and 67% at ff, but the tap's drift between ss and ff at a fixed
body grows faster. At vtune 0.9 V and a body of 0.21 V, where both cores rest at tt, the tap moves by
35.6 mV from ss to ff in the present core and by 60.1 mV in the variant. The whole window of 0.18 V of
body moves the tap by 7.6 and 4.3 mV in the present core at ss and ff, and by 8.1 and 7.2 mV in the
variant (0.18 V times the lever). The drift is still five to eight times the reach in the present
core and seven to eight times in the variant.

================================================  ============  =======
vtune 0.9 V                                       present core  variant
================================================  ============  =======
drift, ss to ff, body 0.21 V (mV)                 35.6          60.1
drift, ss to ff, 1.8 V, 27 C, nominal R, C (mV)   9.4           22.6
drift, tt, -40 to 85 C, body 0.21 V (mV)          22.5          32.4
window times lever at ss (mV)                     7.6           8.1
window times lever at ff (mV)                     4.3           7.2
offset at ss, body 0.12 V (mV)                    -18.7         -28.6
offset at ff, body 0.30 V (mV)                    +11.0         +23.8
body that centres the tap at ss (V)               -0.34         -0.52
body that centres the tap at ff (V)               +0.75         +0.89
================================================  ============  =======

The last two rows extrapolate the lever linearly beyond the swept bodies. At the other vtune values
the drift is 33.4 and 31.1 mV for the present core and 74.2 and 52.3 mV for the variant.

About 10 mV of the added drift is temperature. The device runs show why. At Vgs = Vds = 0.9 V and
body 0 V, MN at 0.15 um gains 4.6% of current from -40 to 85 C (2489 to 2605 uA), while MN at 0.25 um
loses 5.5% (2466 to 2330 uA), so the variant's MN falls further behind MP as it warms. Most of the
rest, 13 mV, comes with the process corners at a fixed supply and temperature, where the variant's tap
spread from ss to ff is 22.6 mV against 9.4 mV. The skewed corners are not worse, and sf to fs spans
71.8 mV in the variant against 74.4 mV at body 0.2 V. In the same device runs the current gained from
0 to 0.4 V of body at 27 C rises from 27% to 39% with the longer channel, about 1.5 times. That is less
than the 1.7 times expected, and in line with the lever growth above.

The loop bench agrees. At ss the body rests at 0.034 V with a DC loop gain of -30.7 dB (present
core 0.042 V and -27.4 dB), and at ff at 0.301 V with -35.6 dB (present core 0.296 V and -37.5 dB).
Neither core has a unity-gain crossing there, so loop_phase_margin stays missed at ss and ff for the
variant as for the present core.

Verdict
-------

On every row judged here the variant meets what the present core meets: the start-up rows at ss,
power, loop_pole_spacing, and loop_phase_margin at tt alone. band_coverage was not judged, for the
reason given above. It is worse on the loop's own problem, since the drift it must cover
nearly doubles while its reach grows by 7% at ss, and it brings loop_pole_spacing at tt close to
its limit. The variant is therefore not kept, and cells/vco_core.spice stays at L = 0.15 um.
