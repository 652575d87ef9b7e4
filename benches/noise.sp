codrift-vco phase noise at 1 mhz offset, leeson estimate from .noise
.include cells/codrift_vco.spice
.include cells/ind_ct.spice

vsup vdd 0 {vdd}
ven_dc en_mid 0 0
ven en_src en_mid pwl(0 0 2n 0 2.1n {vdd})
ren en_src en 50
vtest test_src 0 0
rtest test_src test 50
vb1 band1_src 0 0
rb1 band1_src band1 50
vb0 band0_src 0 {vdd}
rb0 band0_src band0 50
vtune vtune_src 0 0.9
rtune vtune_src vtune 1k

xdut vdd 0 en test band1 band0 vtune out_p out_n div16 atb1 atb0 codrift_vco

* probe current into the tank
iprobe xdut.xp xdut.xn dc 0 ac 1

* next stages
cop out_p 0 50f
con out_n 0 50f
cdiv div16 0 50f
catb0 atb0 0 2p
ratb0 atb0 0 10meg
catb1 atb1 0 2p
ratb1 atb1 0 10meg

.control
set num_threads=1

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
