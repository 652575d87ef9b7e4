codrift-vco tuning range of every coarse band
.param en_at=2n
.include benches/macro.inc

vtune vtune_src 0 pwl(0 {vtune_lo} 45n {vtune_lo} 46n {vtune_hi})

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
