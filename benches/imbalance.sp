codrift-vco swing imbalance in test mode and corrected, loop settling from enable
* tank and loop levels are read at reltol 1e-4, because a coarser tolerance charges the varactor gates
* with a false current and moves the tap by millivolts within a microsecond
.param en_at=2n
.option reltol=1e-4
.include benches/tank.inc

vtune vtune_src 0 0.9
ikick xdut.xp xdut.xn pulse(0 200u 0.2n 20p 20p 100p 1)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* varactor c-v step on the probe finger
save v(varloss_p) v(varloss_n) @m.xvarloss_probe.msky130_fd_pr__pfet_01v8[cgg]
dc vvarloss_well 0.0 1.6 0.01
let varloss_cv = @m.xvarloss_probe.msky130_fd_pr__pfet_01v8[cgg]
let varloss_half = (varloss_cv[0] + varloss_cv[length(varloss_cv) - 1]) / 2
meas dc varloss_well_step when varloss_cv=$&varloss_half
let varloss_vtr = 1.0 - varloss_well_step - 0.1150
set varloss_vtr = "$&varloss_vtr"
destroy all

* test mode, loop open and body grounded, for the uncorrected imbalance
* from the enabled dc point with a kick, so that the varactor bias is settled
let high = @vsup[dc]
alter vtest dc = $&high
alter ven_dc dc = $&high

* varactor loss at the test-mode bias
save v(varloss_p) v(varloss_n)
alter vvarloss_vtr dc = $varloss_vtr
op
let varloss_rbp = v(varloss_p)
let varloss_rbn = v(varloss_n)
let varloss_good = 0
foreach varloss_r rbpb rbpd rbps rbdb rbsb
  alter @m.xdut.xcore.xvp.msky130_fd_pr__pfet_01v8[$varloss_r] = $&varloss_rbp
  alter @m.xdut.xcore.xvn.msky130_fd_pr__pfet_01v8[$varloss_r] = $&varloss_rbn
  let varloss_good = varloss_good + (abs(@m.xdut.xcore.xvp.msky130_fd_pr__pfet_01v8[$varloss_r] / varloss_rbp - 1) lt 1e-4)
  let varloss_good = varloss_good + (abs(@m.xdut.xcore.xvn.msky130_fd_pr__pfet_01v8[$varloss_r] / varloss_rbn - 1) lt 1e-4)
end
if varloss_good ne 10
  echo varloss: only $&varloss_good of the 10 body resistors took their value
  quit
end
echo varloss_body_ohm $&varloss_rbp $&varloss_rbn
delete all

save v(xdut.xp) v(xdut.xn) v(xdut.tap) v(xdut.vcore)
tran 5p 60n 0 10p
wrdata imbalance_test.dat v(xdut.xp) v(xdut.xn) v(xdut.tap) v(xdut.vcore)
destroy all

* correction active from enable; 1500 ns holds the row's 1000 ns and a final window in which a tail at the
* slowest node's time constant shows, so that a loop slower than the row is read as missing it
alter vtest dc = 0
alter ven_dc dc = 0
alter @ikick[pulse] = [ 0 0 0.2n 20p 20p 100p 1 ]

* varactor loss at the enabled core's bias with the loop closed
* the op enables the core through ven_dc and then puts back the deck's value, so that a run from the
* enable edge still starts disabled
let varloss_en = @ven_dc[dc]
set varloss_en = "$&varloss_en"
let varloss_high = @vsup[dc]
alter ven_dc dc = $&varloss_high
save v(varloss_p) v(varloss_n)
alter vvarloss_vtr dc = $varloss_vtr
op
alter ven_dc dc = $varloss_en
let varloss_rbp = v(varloss_p)
let varloss_rbn = v(varloss_n)
let varloss_good = 0
foreach varloss_r rbpb rbpd rbps rbdb rbsb
  alter @m.xdut.xcore.xvp.msky130_fd_pr__pfet_01v8[$varloss_r] = $&varloss_rbp
  alter @m.xdut.xcore.xvn.msky130_fd_pr__pfet_01v8[$varloss_r] = $&varloss_rbn
  let varloss_good = varloss_good + (abs(@m.xdut.xcore.xvp.msky130_fd_pr__pfet_01v8[$varloss_r] / varloss_rbp - 1) lt 1e-4)
  let varloss_good = varloss_good + (abs(@m.xdut.xcore.xvn.msky130_fd_pr__pfet_01v8[$varloss_r] / varloss_rbn - 1) lt 1e-4)
end
if varloss_good ne 10
  echo varloss: only $&varloss_good of the 10 body resistors took their value
  quit
end
echo varloss_body_ohm $&varloss_rbp $&varloss_rbn
delete all

save v(xdut.xp) v(xdut.xn) v(xdut.body) v(en) v(xdut.tap) v(xdut.vcore)
tran 5p 1500n 0 10p
wrdata imbalance.dat v(xdut.xp) v(xdut.xn) v(xdut.body) v(en) v(xdut.tap) v(xdut.vcore)
.endc
.end
