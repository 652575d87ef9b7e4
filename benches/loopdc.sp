correction loop clamp and test mode
.include cells/vco_core.spice
.include cells/vco_bias.spice
.include cells/ind_ct.spice

* supply, controls and loads
.include benches/loop_fixture.inc
vcen core_en_b_src 0 0
rcen core_en_b_src core_en_b 1k

* loop_on and loop_on_b, swapped between rails by resistor values
rlon_hi vdd loop_on 1k
rlon_lo loop_on 0 1e12
rlonb_hi vdd loop_on_b 1e12
rlonb_lo loop_on_b 0 1k

* tap input, from the core or forced to the supply
rlink tap tap_in 1
vforce force_src 0 dc {vdd/2} pwl(0 {vdd/2} 20n {vdd/2} 22n {vdd})
rforce force_src tap_in 1e12

* core as the body and vcore load
xcore vdd 0 core_en_b vtune bank0 bank1 bank0_b bank1_b xp xn tap vcore body vco_core
xind xp tap xn ind_ct
xloop vdd 0 vcore tap_in body loop_on loop_on_b atb_on atb_on_b ib_loop atb0 atb1 sdc_loop

.control
set num_threads=1
save body tap vcore

* rest, loop closed on the core
op
let body_rest = v(body)
echo "body_rest_v = $&body_rest"

* tap forced to the supply
* a transient from the released state, because the start-up hold is a latch that a fresh operating point
* with the tap at the supply would find set
alter @rlink[resistance] = 1e12
alter @rforce[resistance] = 1k
tran 1n 400n
meas tran body_max_v avg v(body) from=350n to=400n

* test mode
alter @rlon_hi[resistance] = 1e12
alter @rlon_lo[resistance] = 1k
alter @rlonb_hi[resistance] = 1k
alter @rlonb_lo[resistance] = 1e12
op
let body_test = 1000*v(body)
echo "body_test_mv = $&body_test"
.endc
.end
