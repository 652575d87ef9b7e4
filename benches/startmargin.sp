vco_core start-up from its enable edge with the coil's q lowered, body at 0 V, band 11
.include cells/ind_ct.spice

vsup vdd 0 {vdd}
* the dc value enables the core for the op that sets the varactor loss; the transient starts disabled
venb en_b_src 0 dc 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
renb en_b_src en_b 50

* band 11
vb0 bank0_src 0 {vdd}
rb0 bank0_src bank0 50
vb1 bank1_src 0 {vdd}
rb1 bank1_src bank1 50
vb0b bank0_b_src 0 0
rb0b bank0_b_src bank0_b 50
vb1b bank1_b_src 0 0
rb1b bank1_b_src bank1_b 50

vtune vtune_src 0 {vtune_run}
rtune vtune_src vtune 1k
vbody body_src 0 0
rbody body_src body 100

xdut vdd 0 en_b vtune bank0 bank1 bank0_b bank1_b xp xn tap vcore body vco_core
xind xp tap xn ind_ct

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* tank loss
save v(xp) v(xn) v(en_b)
tran 2p 170n 0 5p
.endc
.end
