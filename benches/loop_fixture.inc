* supply, controls, bias and test-bus loads of the loop benches; band 01, vtune 0.9 V
.include benches/varloss.inc
vsup vdd 0 {vdd}
ven en_src 0 {vdd}
ren en_src en 1k
venb en_b_src 0 0
renb en_b_src en_b 1k
vatb atb_on_src 0 {vdd}
ratb atb_on_src atb_on 1k
vatbb atb_on_b_src 0 0
ratbb atb_on_b_src atb_on_b 1k
vb0 bank0_src 0 {vdd}
rb0 bank0_src bank0 1k
vb1 bank1_src 0 0
rb1 bank1_src bank1 1k
vb0b bank0_b_src 0 0
rb0b bank0_b_src bank0_b 1k
vb1b bank1_b_src 0 {vdd}
rb1b bank1_b_src bank1_b 1k
vtune vtune_src 0 0.9
rtune vtune_src vtune 1k

xbias vdd 0 en en_b ib_loop ib_buf ib_div ib_c2c vco_bias
ca0 atb0 0 2p
ra0 atb0 0 10meg
ca1 atb1 0 2p
ra1 atb1 0 10meg
xdbuf ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xddiv ib_div ib_div 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdc2c ib_c2c ib_c2c 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* xcore's varactor loss, set in .control by the loop and clampstep benches; loopdc reads dc levels only
xvarloss_p xcore.vgp vtune varloss_vtr varloss_p varloss swing={0.38 * vdd}
xvarloss_n xcore.vgn vtune varloss_vtr varloss_n varloss swing={0.38 * vdd}
