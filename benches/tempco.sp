codrift-vco frequency at -40 and 85 C, fixed vtune
.param en_at=2n
.include benches/macro.inc

vtune vtune_src 0 0.9

.control
set num_threads=1
foreach celsius -40 85
  option temp = $celsius
  save v(xdut.xp) v(xdut.xn)
  tran 2p 70n 0 5p
  let vd = v(xdut.xp) - v(xdut.xn)
  meas tran edge_a when vd=0 rise=1 td=45n
  meas tran edge_b when vd=0 rise=51 td=45n
  let f = 50 / (edge_b - edge_a)
  echo "f_temp$celsius = $&f"
  destroy all
end
.endc
.end
