.subckt cml_div2 vdd vss clkp clkn qp qn ib
* clock coupling
xccp clkp cp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xccn clkn cn sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* clock bias
* the offset must sit after the coupling capacitors, because any offset ahead of them is blocked.
* without a carrier a balanced clock lets the divider free-run near 1 ghz at tt
xrpt vdd cp vss sky130_fd_pr__res_high_po w=0.35 l=480    $ long strings keep the off current near 3 uA
xrpb cp vss vss sky130_fd_pr__res_high_po w=0.35 l=720
xrnt vdd cn vss sky130_fd_pr__res_high_po w=0.35 l=480
xrnb cn vss vss sky130_fd_pr__res_high_po w=0.35 l=990    $ 0.073 vdd above cp holds the master latched when the carrier is gone

* tail mirrors
xmb ib ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtm tailm ib vss vss sky130_fd_pr__nfet_01v8 w=48 l=0.5 nf=48 ad=6.96 as=7.25 pd=61.92 ps=64.5
xmts tails ib vss vss sky130_fd_pr__nfet_01v8 w=48 l=0.5 nf=48 ad=6.96 as=7.25 pd=61.92 ps=64.5

* master latch
xmcm1 trackm cp tailm vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xmcm2 holdm cn tailm vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xmdm1 mn qn trackm vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xmdm2 mp qp trackm vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xmlm1 mn mp holdm vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmlm2 mp mn holdm vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xrm1 vdd mn vss sky130_fd_pr__res_high_po w=1 l=1.9
xrm2 vdd mp vss sky130_fd_pr__res_high_po w=1 l=1.9

* slave latch
xmcs1 tracks cn tails vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xmcs2 holds cp tails vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xmds1 qn mp tracks vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xmds2 qp mn tracks vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xmls1 qn qp holds vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmls2 qp qn holds vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xrs1 vdd qn vss sky130_fd_pr__res_high_po w=1 l=1.9
xrs2 vdd qp vss sky130_fd_pr__res_high_po w=1 l=1.9
.ends
