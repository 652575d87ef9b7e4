correction loop clamp step: the tap steps 100 mV above its rest and drives the body into the clamp
.include cells/vco_core.spice
.include cells/vco_bias.spice
.include cells/ind_ct.spice

* supply, controls and loads
.include benches/loop_fixture.inc
vlon loop_on_src 0 {vdd}
rlon loop_on_src loop_on 1k
vlonb loop_on_b_src 0 0
rlonb loop_on_b_src loop_on_b 1k
vcen core_en_b_src 0 0
rcen core_en_b_src core_en_b 1k

* core as the tap source, body and vcore load; the step rides on its tap
xcore vdd 0 core_en_b vtune bank0 bank1 bank0_b bank1_b xp xn tap vcore body vco_core
xind xp tap xn ind_ct
vstep tap_in tap dc 0 pwl(0 0 150n 0 152n 0.1)
xloop vdd 0 vcore tap_in body loop_on loop_on_b atb_on atb_on_b ib_loop atb0 atb1 sdc_loop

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

* varactor loss at the core's bias
save v(varloss_p) v(varloss_n)
alter vvarloss_vtr dc = $varloss_vtr
op
let varloss_rbp = v(varloss_p)
let varloss_rbn = v(varloss_n)
let varloss_good = 0
foreach varloss_r rbpb rbpd rbps rbdb rbsb
  alter @m.xcore.xvp.msky130_fd_pr__pfet_01v8[$varloss_r] = $&varloss_rbp
  alter @m.xcore.xvn.msky130_fd_pr__pfet_01v8[$varloss_r] = $&varloss_rbn
  let varloss_good = varloss_good + (abs(@m.xcore.xvp.msky130_fd_pr__pfet_01v8[$varloss_r] / varloss_rbp - 1) lt 1e-4)
  let varloss_good = varloss_good + (abs(@m.xcore.xvn.msky130_fd_pr__pfet_01v8[$varloss_r] / varloss_rbn - 1) lt 1e-4)
end
if varloss_good ne 10
  echo varloss: only $&varloss_good of the 10 body resistors took their value
  quit
end
echo varloss_body_ohm $&varloss_rbp $&varloss_rbn
delete all

save v(body) v(tap_in) v(tap)
tran 0.1n 450n 0 0.1n
wrdata clampstep.dat v(body) v(tap_in) v(tap)
.endc
.end
