codrift-vco carrier path with a dc offset stepped in series with cml2cmos's inn input
.param fcar=2.4835e9
.param swing=0.72
.include benches/divpath.inc

vsup vdd 0 {vdd}
ven en_src 0 pwl(0 0 5n 0 5.1n {vdd})
ren en_src en 50
rtest test 0 50
rb1 band1 0 50
rb0 band0 0 50

* tank nodes, swing as amplitude a side
vxp xp 0 dc {vdd/2} sin({vdd/2} {swing} {fcar})
vxn xn 0 dc {vdd/2} sin({vdd/2} {-swing} {fcar})

xdut vdd 0 en test band1 band0 xp xn out_p out_n div16 codrift_vco_divpath
cop out_p 0 50f
con out_n 0 50f
cdv div16 0 50f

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
