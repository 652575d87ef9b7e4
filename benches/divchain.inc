* the divider chain from the tank nodes to div16, driven at the deck's fcar and swing
.include benches/divpath.inc

vsup vdd 0 {vdd}
ven en_src 0 pwl(0 0 5n 0 5.1n {vdd})
ren en_src en 50
rtest test 0 50
rb1 band1 0 50
rb0 band0 0 50

* tank nodes, swing as amplitude a side
* the buffer is ac-coupled, so the tank's common level matters little
vxp xp 0 dc {vdd/2} sin({vdd/2} {swing} {fcar})
vxn xn 0 dc {vdd/2} sin({vdd/2} {-swing} {fcar})

xdut vdd 0 en test band1 band0 xp xn out_p out_n div16 codrift_vco_divpath
cop out_p 0 50f
con out_n 0 50f
cdv div16 0 50f
