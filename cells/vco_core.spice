.subckt vco_core vdd vss en_b vtune bank0 bank1 bank0_b bank1_b xp xn tap vcore body
* enable header
xmh vcore en_b vdd vdd sky130_fd_pr__pfet_01v8 w=600 l=0.25 nf=60 ad=87 as=87 pd=620 ps=620    $ about 30 mV drop at 3.1 mA; 0.25 um keeps the off leakage at ff, 85 C under 1 nA
xcvc vcore vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50    $ 5 pF keeps the core's ripple current local
xmdw vss vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ off, in the n-well ring around mn's deep n-well, so lvs sees the ring's tie to vdd; leaks 4 pA at ff, 85 C

* cross-coupled pair
xmp xp xn vcore vcore sky130_fd_pr__pfet_01v8_lvt w=164 l=0.35 nf=41 ad=23.7 as=23.7 pd=171.5 ps=171.5    $ lvt at 0.35 um tracks mn over temperature best in tapsweep; width for start-up at ss, cold, vtune 0.2 V
xmn xn xp vss body sky130_fd_pr__nfet_01v8_lvt w=35.5 l=0.15 nf=10 ad=5.1 as=5.1 pd=40.6 ps=40.6    $ oscillating tap on half of vcore with the body at 0.21 V, tt, 27 C
xctap tap vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* varactors
xcvp xp vgp sky130_fd_pr__cap_mim_m3_1 w=42 l=42    $ 3.6 pF, three and a half times the varactor's largest value
xcvn xn vgn sky130_fd_pr__cap_mim_m3_1 w=42 l=42
xvp vss vgp vss vtune sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 m=480 mult=480 ad=0.074 as=0.074 pd=0.8 ps=0.8    $ accumulation, source and drain grounded so no channel forms
xvn vss vgn vss vtune sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 m=480 mult=480 ad=0.074 as=0.074 pd=0.8 ps=0.8
xrvp vgp vbias vss sky130_fd_pr__res_high_po w=0.35 l=10    $ 10 kohm settles the gates within about 0.2 us of enable and costs the tank about 0.03 mS
xrvn vgn vbias vss sky130_fd_pr__res_high_po w=0.35 l=10
xcdtp vtune vss sky130_fd_pr__cap_mim_m3_1 w=8.6 l=26    $ vtune decoupling beside each varactor, for the carrier that the core puts on vtune
xcdbp vtune vss sky130_fd_pr__cap_mim_m3_1 w=8.6 l=9.8
xcdtn vtune vss sky130_fd_pr__cap_mim_m3_1 w=8.6 l=26
xcdbn vtune vss sky130_fd_pr__cap_mim_m3_1 w=8.6 l=9.8

* varactor gate bias
xrbt vcore vbias vss sky130_fd_pr__res_high_po w=0.35 l=19    $ 0.62 of vcore puts the c-v step mid vtune
xrbb vbias vss vss sky130_fd_pr__res_high_po w=0.35 l=31
xcvb vbias vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* bank, bit 0
xcb0p xp b0p sky130_fd_pr__cap_mim_m3_1 w=7.45 l=7.45    $ 120 fF a side, one 2.8% step
xcb0n xn b0n sky130_fd_pr__cap_mim_m3_1 w=7.45 l=7.45
xms0 b0p bank0 b0n vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=2.9 pd=22 ps=22    $ series switch q near 20
xmg0p b0p bank0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmg0n b0n bank0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrb0p b0p mid0 vss sky130_fd_pr__res_high_po w=0.35 l=20
xrb0n b0n mid0 vss sky130_fd_pr__res_high_po w=0.35 l=20
xrm0t bank0_b mid0 vss sky130_fd_pr__res_high_po w=0.35 l=130    $ off nodes rest near 0.38 vdd, so the coupled swing stays between the rails
xrm0b mid0 vss vss sky130_fd_pr__res_high_po w=0.35 l=80

* bank, bit 1
xcb1p xp b1p sky130_fd_pr__cap_mim_m3_1 w=10.65 l=10.65    $ 240 fF a side
xcb1n xn b1n sky130_fd_pr__cap_mim_m3_1 w=10.65 l=10.65
xms1 b1p bank1 b1n vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=5.8 pd=44 ps=44
xmg1p b1p bank1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmg1n b1n bank1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrb1p b1p mid1 vss sky130_fd_pr__res_high_po w=0.35 l=20
xrb1n b1n mid1 vss sky130_fd_pr__res_high_po w=0.35 l=20
xrm1t bank1_b mid1 vss sky130_fd_pr__res_high_po w=0.35 l=130
xrm1b mid1 vss vss sky130_fd_pr__res_high_po w=0.35 l=80

* fixed tank capacitance
xcfp xp vss sky130_fd_pr__cap_mim_m3_1 w=20.34 l=20.34    $ trimmed with xcfn at one step, so the split between the nodes holds the swing balance
xcfn xn vss sky130_fd_pr__cap_mim_m3_1 w=16.1 l=16.1
.ends
