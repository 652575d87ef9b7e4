codrift-vco body after test mode is left with the carrier running
* test mode from the enabled dc point with a kick, so that the varactor bias is settled, then the loop
* is closed at 30 ns and runs until the body is flat; levels are read at reltol 1e-4
.param en_at=1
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

* varactor loss at the enabled core's bias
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

let high = @vsup[dc]
alter ven_dc dc = $&high
alter @vtest[pwl] = [ 0 $&high 30n $&high 30.1n 0 ]
save v(xdut.xp) v(xdut.xn) v(xdut.body) v(test)
tran 5p 1000n 0 10p
wrdata testexit.dat v(xdut.xp) v(xdut.xn) v(xdut.body) v(test)
.endc
.end
