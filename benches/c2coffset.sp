codrift-vco carrier path with a dc offset stepped in series with cml2cmos's inn input
.param fcar=2.4835e9
.param swing=0.72
.include benches/divchain.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach offset_mv -300 -260 -220 -180 -140 -100 -60 -40 -20 0 20 40 60 100 140 180 220 260 300
  let offset = $offset_mv / 1000
  alter v.xdut.voffset dc = $&offset
  save v(xp) v(xn) v(div16) v(xdut.xc2c.amp)
  tran 7p 90n 0 7p
  wrdata c2coffset_mv$offset_mv v(xp) v(xn) v(div16) v(xdut.xc2c.amp)
  destroy all
end
.endc
.end
