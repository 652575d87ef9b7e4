* the macro up to cml_div2 with its next stages, for the benches that read the tank and the loop alone
.include benches/carrier.inc
.include cells/ind_ct.spice
.include benches/pins.inc
.include benches/varloss.inc

xdut vdd 0 en test band1 band0 vtune out_p out_n atb1 atb0 codrift_vco_carrier

* varactor loss, set in each deck's .control
xvarloss_p xdut.xcore.vgp vtune varloss_vtr varloss_p varloss swing={0.38 * vdd}
xvarloss_n xdut.xcore.vgn vtune varloss_vtr varloss_n varloss swing={0.38 * vdd}
