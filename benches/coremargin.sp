vco_core enabled at its dc point with the coil's q lowered: admittance across xp and xn around the carrier
.include cells/ind_ct.spice

vsup vdd 0 {vdd}
ven en_b 0 0

* band 11, body at 0 V
vb0 bank0 0 {vdd}
vb1 bank1 0 {vdd}
vb0b bank0_b 0 0
vb1b bank1_b 0 0
vtune vtune_src 0 {vtune_run}
rtune vtune_src vtune 1k
vbody body 0 0

xdut vdd 0 en_b vtune bank0 bank1 bank0_b bank1_b xp xn tap vcore body vco_core
xind xp tap xn ind_ct
itank xn xp dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* tank loss
.endc
.end
