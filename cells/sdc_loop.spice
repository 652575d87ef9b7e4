.subckt sdc_loop vdd vss vcore tap body loop_on loop_on_b atb_on atb_on_b ib atb0 atb1
* bias
xmb ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=11.5 ps=23
xmoff ib loop_on vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ holds the mirrors off while the loop is open
xmt cs ib vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=1 nf=12 ad=8.7 as=8.7 pd=66 ps=66

* dividers
xrt1 tap tapa vss sky130_fd_pr__res_high_po w=1.41 l=110    $ wide for ratio matching
xrt2 tapa tapd vss sky130_fd_pr__res_high_po w=1.41 l=110
xrt3 tapd tapb vss sky130_fd_pr__res_high_po w=1.41 l=110
xrt4 tapb vss vss sky130_fd_pr__res_high_po w=1.41 l=110
xct tapd vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xrr1 vcore refa vss sky130_fd_pr__res_high_po w=1.41 l=110
xrr2 refa refb vss sky130_fd_pr__res_high_po w=1.41 l=110
xrr3 refb refd vss sky130_fd_pr__res_high_po w=1.41 l=110
xrr4 refd vss vss sky130_fd_pr__res_high_po w=1.41 l=110
xcr refd vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* ota
xm1 dm tapd cs cs sky130_fd_pr__pfet_01v8_lvt w=240 l=2 nf=24 ad=35 as=35 pd=260 ps=260    $ weak inversion for gm
xm2 body refd cs cs sky130_fd_pr__pfet_01v8_lvt w=240 l=2 nf=24 ad=35 as=35 pd=260 ps=260
xmn1 dm dm vss vss sky130_fd_pr__nfet_01v8_lvt w=480 l=4 nf=48 ad=70 as=70 pd=500 ps=500    $ lvt and wide so the diode sits near the body, which sets the systematic offset
xmn2 body dm vss vss sky130_fd_pr__nfet_01v8_lvt w=480 l=4 nf=48 ad=70 as=70 pd=500 ps=500
xcb body vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32    $ dominant pole, carrier ripple

* clamp
xrc1 vdd cref vss sky130_fd_pr__res_high_po w=0.35 l=400
xrc2 cref cfoot vss sky130_fd_pr__res_high_po w=0.35 l=94    $ 0.19 of vdd
xmcf cfoot loop_on vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmct cc ib vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=11.5 ps=23
xmc1 vss body cc cc sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=4 ad=5.8 as=5.8 pd=44 ps=44    $ weak inversion for a sharp knee
xmc2 cd cref cc cc sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=4 ad=5.8 as=5.8 pd=44 ps=44
xmcz cd dm vss vss sky130_fd_pr__nfet_01v8_lvt w=80 l=4 nf=8 ad=11.6 as=11.6 pd=88 ps=88    $ dead zone, keeps the clamp silent at rest
xmcd cd cd vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcs body cd vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=8 ad=5.8 as=5.8 pd=44 ps=44    $ twenty times, outruns the whole ota tail

* test mode
xmsw body loop_on_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* test bus
xan0 body atb_on atb0 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xap0 body atb_on_b atb0 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xan1 tap atb_on atb1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xap1 tap atb_on_b atb1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends
