.subckt codrift_vco vdd vss en test band1 band0 vtune out_p out_n div16 atb1 atb0
* mode and band decoding
xctrl vdd vss en test band1 band0 en_i en_b loop_on loop_on_b bank1 bank0 bank1_b bank0_b vco_ctrl
xbias vdd vss en_i en_b ib_loop ib_buf ib_div ib_c2c vco_bias

* core, tank and correction loop
xcore vdd vss en_b vtune bank0 bank1 bank0_b bank1_b xp xn tap vcore body vco_core
xind xp tap xn ind_ct
xloop vdd vss vcore tap body loop_on loop_on_b en_i en_b ib_loop atb0 atb1 sdc_loop

* carrier path
xbuf vdd vss xp xn out_p out_n ib_buf vco_buf
xdiv2 vdd vss out_p out_n half_p half_n ib_div cml_div2
xc2c vdd vss half_p half_n half_cmos en_i ib_c2c cml2cmos
xdiv8 vdd vss half_cmos en_i div16 tspc_div8

* estimated wire loads
cwxp xp vss 8f
cwxn xn vss 8f
cwtap tap vss 15f
cwvc vcore vss 15f
cwbody body vss 15f
cwop out_p vss 20f
cwon out_n vss 20f
cwhp half_p vss 5f
cwhn half_n vss 5f
cwhc half_cmos vss 5f
cwd16 div16 vss 10f
cwa0 atb0 vss 30f
cwa1 atb1 vss 30f
.ends
