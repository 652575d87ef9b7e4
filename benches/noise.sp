codrift-vco phase noise at 1 mhz offset, leeson estimate from .noise
.param en_at=2n
.include benches/tank.inc

vtune vtune_src 0 0.9

* probe current into the tank
iprobe xdut.xp xdut.xn dc 0 ac 1

.control
set num_threads=1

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

* the saves go, because .noise writes no spectra while a save list is in place
delete all

* small-signal noise of the enabled core at its dc point
let high = @vsup[dc]
alter ven_dc dc = $&high
noise v(xdut.xp, xdut.xn) iprobe lin 1 2.44g 2.44g
setplot noise1
let current_noise = inoise_spectrum
echo "noise_current_a = $&current_noise"

* carrier and amplitude from enable
alter ven_dc dc = 0
save v(xdut.xp) v(xdut.xn)
tran 2p 60n 0 5p
let vd = v(xdut.xp) - v(xdut.xn)
meas tran edge_a when vd=0 rise=1 td=40n
meas tran edge_b when vd=0 rise=41 td=40n
meas tran swing pp vd from=40n to=60n
let f0 = 40 / (edge_b - edge_a)
let amplitude = swing / 2
echo "carrier_hz = $&f0"
echo "amplitude_diff_v = $&amplitude"
.endc
.end
