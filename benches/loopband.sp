codrift-vco loop band: test mode, then the loop closed, at one temperature and supply
.param en_at=2n
.include benches/macro.inc

vtune vtune_src 0 0.9

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let high = @vsup[dc]
alter @vtest[pwl] = [ 0 $&high 200n $&high 200.1n 0 ]
save v(xdut.xp) v(xdut.xn) v(xdut.tap) v(xdut.vcore) v(xdut.body)
tran 5p 1000n 0 10p
wrdata loopband.dat v(xdut.xp) v(xdut.xn) v(xdut.tap) v(xdut.vcore) v(xdut.body)
.endc
.end
