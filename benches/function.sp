codrift-vco whole macro, divide ratio and power
.include cells/codrift_vco.spice
.include cells/ind_ct.spice

vsup vdd 0 {vdd}
ven en_src 0 pwl(0 0 20n 0 20.1n {vdd})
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
set wr_singlescale
set wr_vecnames
save v(xdut.xp) v(xdut.xn) v(div16) vsup#branch
tran 2p 200n 0 5p
meas tran i_off avg vsup#branch from=10n to=19n
let off_ua = -i_off * 1e6
echo "off_current_ua = $&off_ua"
wrdata function_normal.dat v(xdut.xp) v(xdut.xn) v(div16) vsup#branch

let vhigh = @vsup[dc]
alter vtest dc = $&vhigh
save v(xdut.xp) v(xdut.xn) v(div16)
tran 2p 200n 0 5p
wrdata function_test.dat v(xdut.xp) v(xdut.xn) v(div16)

.endc
.end
