codrift-vco tuning range of every coarse band
.include cells/codrift_vco.spice
.include cells/ind_ct.spice

vsup vdd 0 {vdd}
ven en_src 0 pwl(0 0 2n 0 2.1n {vdd})
ren en_src en 50
vtest test_src 0 0
rtest test_src test 50
vb1 band1_src 0 0
rb1 band1_src band1 50
vb0 band0_src 0 0
rb0 band0_src band0 50
vtune vtune_src 0 pwl(0 {vtune_lo} 45n {vtune_lo} 46n {vtune_hi})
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
let high = @vsup[dc]
foreach code 00 01 10 11
  if $code = 00
    alter vb1 dc = 0
    alter vb0 dc = 0
  end
  if $code = 01
    alter vb1 dc = 0
    alter vb0 dc = $&high
  end
  if $code = 10
    alter vb1 dc = $&high
    alter vb0 dc = 0
  end
  if $code = 11
    alter vb1 dc = $&high
    alter vb0 dc = $&high
  end
  save v(xdut.xp) v(xdut.xn)
  tran 2p 80n 0 5p
  let vd = v(xdut.xp) - v(xdut.xn)
  meas tran lo_a when vd=0 rise=1 td=25n
  meas tran lo_b when vd=0 rise=41 td=25n
  meas tran hi_a when vd=0 rise=1 td=60n
  meas tran hi_b when vd=0 rise=41 td=60n
  let f_lo = 40 / (lo_b - lo_a)
  let f_hi = 40 / (hi_b - hi_a)
  echo "f_band_lo$code = $&f_lo"
  echo "f_band_hi$code = $&f_hi"
  destroy all
end
.endc
.end
