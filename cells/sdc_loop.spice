.subckt sdc_loop vdd vss vcore tap body loop_on loop_on_b atb_on atb_on_b ib atb0 atb1
* bias
xmb ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=11.5 ps=23
xmoff ib loop_on vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ holds the mirrors off while the loop is open
xmt cs ib vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=1 nf=24 ad=17.4 as=17.4 pd=132 ps=132    $ 60 uA a branch sets the loop's settling against the body capacitance

* tap low-pass and half-vcore reference
* both inputs see 25 kohm of the same unit, so their poles match and no current flows from the tap
xrt1 tap tapm vss sky130_fd_pr__res_high_po w=1.41 l=110
xrt2 tapm tapf vss sky130_fd_pr__res_high_po w=1.41 l=110
xrt3 tap tapn vss sky130_fd_pr__res_high_po w=1.41 l=110
xrt4 tapn tapf vss sky130_fd_pr__res_high_po w=1.41 l=110
xct tapf vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xrr1 vcore refa vss sky130_fd_pr__res_high_po w=1.41 l=110
xrr2 refa reff vss sky130_fd_pr__res_high_po w=1.41 l=110
xrr3 reff refb vss sky130_fd_pr__res_high_po w=1.41 l=110
xrr4 refb vss vss sky130_fd_pr__res_high_po w=1.41 l=110
xcr reff vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* ota
xm1 dm tapf cs cs sky130_fd_pr__pfet_01v8_lvt w=192 l=4 nf=16 ad=28 as=28 pd=200 ps=200    $ tap compared undivided; common mode holds to 1.62 V, -40 C
xm2 body reff cs cs sky130_fd_pr__pfet_01v8_lvt w=192 l=4 nf=16 ad=28 as=28 pd=200 ps=200
xmn1 dm dm vss vss sky130_fd_pr__nfet_01v8_lvt w=192 l=4 nf=48 ad=28 as=28 pd=208 ps=208
xmn2 body dm vss vss sky130_fd_pr__nfet_01v8_lvt w=200 l=4 nf=50 ad=29 as=29 pd=216 ps=216    $ two fingers more: balances the pair with the body near 0.2 V while the diode sits near 0.5 V
xcb body vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32    $ dominant pole, carrier ripple

* clamp
* the string is switched at the top, so the knee starts low at enable; its mim keeps the pair's switching
* from kicking the knee up through the gate capacitance
xmcf ctop loop_on_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrc1 ctop cref vss sky130_fd_pr__res_high_po w=0.35 l=400
xrc2 cref vss vss sky130_fd_pr__res_high_po w=0.35 l=84    $ 0.174 of vdd; the clamp starts about 60 mV below and takes the whole ota tail about 45 mV above
xccr cref vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xmct cc ib vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=2.9 as=2.9 pd=22 ps=22
xmc1 vss body cc cc sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=8 ad=5.8 as=5.8 pd=44 ps=44
xmc2 cd cref cc cc sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=8 ad=5.8 as=5.8 pd=44 ps=44
xmdp dzb ib vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=2.9 as=2.9 pd=22 ps=22
xmdn dzb dzb vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmcz cd dzb vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ a quarter of the clamp tail as dead zone keeps it silent at rest
xmcd cd cd vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.25 ad=1.45 as=1.45 pd=10.58 ps=10.58    $ wide lvt keeps cd low enough for the pair to stay saturated
xmcs body cd vss vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.25 nf=20 ad=14.5 as=14.5 pd=110 ps=110    $ twenty times outruns the whole ota tail; short, so cd stays fast and the clamp settles without ringing

* start-up hold
* the body is held at vss until the mirror carries about a fifth of its current, because until then the pair's
* output branch charges the body with nothing to sink it and overruns the clamp; a keeper latches the release
* until the loop is next turned off, so a tap forced high cannot ground the body again
xmhq hold loop_on vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmhp hold ib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ about 0.5 uA from the bias mirror
xmhs hold dm vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=4 nf=4 ad=2.3 as=2.3 pd=18 ps=18    $ a 1/12 replica of the mirror diode
xmhk hold released hk vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmhl hk loop_on vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ keeper off while the loop is off, so the reset never fights it
xmhip released hold vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmhin released hold vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmhd body hold vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* test mode
xmsw body loop_on_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* test bus
xan0 body atb_on atb0 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xap0 body atb_on_b atb0 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xan1 tap atb_on atb1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xap1 tap atb_on_b atb1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends
