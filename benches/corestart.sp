vco_core start-up from its enable edge, body at 0 V, band 11, vtune low
.include cells/ind_ct.spice
.include benches/varloss.inc

vsup vdd 0 {vdd}
* the dc value enables the core for the op that sets the varactor loss; the transient starts disabled
venb en_b_src 0 dc 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
renb en_b_src en_b 50

* band 11
vb0 bank0_src 0 {vdd}
rb0 bank0_src bank0 50
vb1 bank1_src 0 {vdd}
rb1 bank1_src bank1 50
vb0b bank0_b_src 0 0
rb0b bank0_b_src bank0_b 50
vb1b bank1_b_src 0 0
rb1b bank1_b_src bank1_b 50

vtune vtune_src 0 {vtune_lo}
rtune vtune_src vtune 1k
vbody body_src 0 0
rbody body_src body 100

xdut vdd 0 en_b vtune bank0 bank1 bank0_b bank1_b xp xn tap vcore body vco_core
xind xp tap xn ind_ct
xvarloss_p xdut.vgp vtune varloss_vtr varloss_p varloss
xvarloss_n xdut.vgn vtune varloss_vtr varloss_n varloss

.control
save v(varloss_p) v(varloss_n) @m.xvarloss_probe.msky130_fd_pr__pfet_01v8[cgg]
dc vvarloss_well 0.0 1.6 0.01
let varloss_cv = @m.xvarloss_probe.msky130_fd_pr__pfet_01v8[cgg]
let varloss_half = (varloss_cv[0] + varloss_cv[length(varloss_cv) - 1]) / 2
meas dc varloss_well_step when varloss_cv=$&varloss_half
let varloss_vtr = 1.0 - varloss_well_step - 0.1150
alter vvarloss_vtr dc = $&varloss_vtr
op
let varloss_rbp = v(varloss_p)
let varloss_rbn = v(varloss_n)
let varloss_good = 0
foreach varloss_r rbpb rbpd rbps rbdb rbsb
  alter @m.xdut.xvp.msky130_fd_pr__pfet_01v8[$varloss_r] = $&varloss_rbp
  alter @m.xdut.xvn.msky130_fd_pr__pfet_01v8[$varloss_r] = $&varloss_rbn
  let varloss_good = varloss_good + (abs(@m.xdut.xvp.msky130_fd_pr__pfet_01v8[$varloss_r] / varloss_rbp - 1) lt 1e-4)
  let varloss_good = varloss_good + (abs(@m.xdut.xvn.msky130_fd_pr__pfet_01v8[$varloss_r] / varloss_rbn - 1) lt 1e-4)
end
if varloss_good ne 10
  echo varloss: only $&varloss_good of the 10 body resistors took their value
  quit
end
echo varloss_body_ohm $&varloss_rbp $&varloss_rbn
set wr_singlescale
set wr_vecnames
save v(xp) v(xn) v(en_b)
tran 2p 170n 0 5p
wrdata corestart.dat v(xp) v(xn) v(en_b)
.endc
.end
