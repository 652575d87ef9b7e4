.subckt vco_buf vdd vss xp xn outp outn ib
* input coupling
* the pair is ac-coupled because at ss and -40 c it needs about 0.8 v of gate drive, which a tank
* resting at 0.7 v cannot give a dc-coupled pair with any tail
xcp xp gp sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcn xn gn sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* gate bias
xrt vdd gm vss sky130_fd_pr__res_high_po w=0.35 l=320    $ 0.7 vdd keeps the tail out of triode at ss; long for the off current
xrb gm vss vss sky130_fd_pr__res_high_po w=0.35 l=768
xrp gm gp vss sky130_fd_pr__res_high_po w=0.35 l=40
xrn gm gn vss sky130_fd_pr__res_high_po w=0.35 l=40

* tail mirror
xmb ib ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt tail ib vss vss sky130_fd_pr__nfet_01v8 w=96 l=0.5 nf=96 ad=13.92 as=14.21 pd=123.84 ps=126.42    $ 96 to 1

* input pair
xm1 outn gp tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=8 ad=2.9 as=3.625 pd=22.32 ps=27.9
xm2 outp gn tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=8 ad=2.9 as=3.625 pd=22.32 ps=27.9

* loads
xr1 vdd outn vss sky130_fd_pr__res_high_po w=2 l=2
xr2 vdd outp vss sky130_fd_pr__res_high_po w=2 l=2
.ends
