* whole macro with its next stages
.include cells/codrift_vco.spice
.include cells/ind_ct.spice
.include benches/pins.inc
.include benches/varloss.inc

xdut vdd 0 en test band1 band0 vtune out_p out_n div16 atb1 atb0 codrift_vco
cdiv div16 0 50f

* varactor loss, set in each deck's .control
xvarloss_p xdut.xcore.vgp vtune varloss_vtr varloss_p varloss swing={0.38 * vdd}
xvarloss_n xdut.xcore.vgn vtune varloss_vtr varloss_n varloss swing={0.38 * vdd}
