codrift-vco frequency at -40 and 85 C, fixed vtune
* both points start from the enabled dc point, because the varactor gate bias takes microseconds to
* settle after an enable edge, and a carrier read before that lies up to 3% high
.param en_at=1
.include benches/tank.inc

vtune vtune_src 0 0.9
ikick xdut.xp xdut.xn pulse(0 200u 0.2n 20p 20p 100p 1)

.control
set num_threads=1
foreach celsius -40 85
  reset
  option temp = $celsius
  let high = @vsup[dc]
  alter ven_dc dc = $&high

  * varactor c-v step on the probe finger
  save v(varloss_p) v(varloss_n) @m.xvarloss_probe.msky130_fd_pr__pfet_01v8[cgg]
  dc vvarloss_well 0.0 1.6 0.01
  let varloss_cv = @m.xvarloss_probe.msky130_fd_pr__pfet_01v8[cgg]
  let varloss_half = (varloss_cv[0] + varloss_cv[length(varloss_cv) - 1]) / 2
  meas dc varloss_well_step when varloss_cv=$&varloss_half
  let varloss_vtr = 1.0 - varloss_well_step - 0.1150
  set varloss_vtr = "$&varloss_vtr"
  destroy all

  * varactor loss at this point's bias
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

  save v(xdut.xp) v(xdut.xn)
  tran 2p 36n 18n 5p
  let vd = v(xdut.xp) - v(xdut.xn)
  meas tran edge_a when vd=0 rise=1 td=20n
  meas tran edge_b when vd=0 rise=33 td=20n
  let f = 32 / (edge_b - edge_a)
  echo "f_temp$celsius = $&f"
  destroy all
end
.endc
.end
