codrift-vco kvco across vtune 0.4 to 1.4 V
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
vtune vtune_src 0 pwl(0 0.4 50n 0.4 51n 0.5 70n 0.5 71n 0.6 90n 0.6 91n 0.7 110n 0.7 111n 0.8 130n 0.8 131n 0.9
+ 150n 0.9 151n 1.0 170n 1.0 171n 1.1 190n 1.1 191n 1.2 210n 1.2 211n 1.3 230n 1.3 231n 1.4)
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
save v(xdut.xp) v(xdut.xn)
tran 2p 250n 0 5p
let vd = v(xdut.xp) - v(xdut.xn)
let step = 0
while step < 11
  let from = 36n + step * 20n
  let millivolt = 400 + step * 100
  meas tran edge_a when vd=0 rise=1 td=$&from
  meas tran edge_b when vd=0 rise=31 td=$&from
  let f = 30 / (edge_b - edge_a)
  echo "f_mv$&millivolt = $&f"
  let step = step + 1
end
.endc
.end
