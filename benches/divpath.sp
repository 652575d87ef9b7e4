codrift-vco carrier path from the tank nodes to div16, driven at a set swing and frequency
.param fcar=2.4835e9
.param swing=0.72
.include benches/divchain.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xp) v(xn) v(div16) v(xdut.half_cmos) v(xdut.xc2c.amp)
tran 7p 90n 0 7p
wrdata divpath.dat v(xp) v(xn) v(div16) v(xdut.half_cmos) v(xdut.xc2c.amp)
.endc
.end
