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
save v(body) v(tap_in) v(tap)
tran 0.1n 450n 0 0.1n
wrdata clampstep.dat v(body) v(tap_in) v(tap)
.endc
.end
