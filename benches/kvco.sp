codrift-vco kvco across vtune 0.4 to 1.4 V
.param en_at=2n
.include benches/macro.inc

vtune vtune_src 0 pwl(0 0.4 50n 0.4 51n 0.5 70n 0.5 71n 0.6 90n 0.6 91n 0.7 110n 0.7 111n 0.8 130n 0.8 131n 0.9
+ 150n 0.9 151n 1.0 170n 1.0 171n 1.1 190n 1.1 191n 1.2 210n 1.2 211n 1.3 230n 1.3 231n 1.4)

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
