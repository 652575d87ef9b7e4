codrift-vco start-up from enable at both ends of vtune
.include cells/codrift_vco.spice
.include cells/ind_ct.spice

vsup vdd 0 {vdd}
ven en_src 0 pwl(0 0 2n 0 2.1n {vdd})
ren en_src en 50
vtest test_src 0 0
rtest test_src test 50
vb1 band1_src 0 0
rb1 band1_src band1 50
vb0 band0_src 0 {vdd}
rb0 band0_src band0 50
vtune vtune_src 0 {vtune_lo}
rtune vtune_src vtune 1k
vhigh tune_high 0 {vtune_hi}
rhigh tune_high 0 1meg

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
save v(xdut.xp) v(xdut.xn) v(en)
tran 2p 170n 0 5p
wrdata startup_low.dat v(xdut.xp) v(xdut.xn) v(en)

let high = @vhigh[dc]
alter vtune dc = $&high
save v(xdut.xp) v(xdut.xn) v(en)
tran 2p 170n 0 5p
wrdata startup_high.dat v(xdut.xp) v(xdut.xn) v(en)
.endc
.end
