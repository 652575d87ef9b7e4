codrift-vco swing imbalance in test mode and corrected, loop settling from enable
.param en_at=2n
.include benches/macro.inc

vtune vtune_src 0 0.9

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* test mode, loop open and body grounded, for the uncorrected imbalance
let high = @vsup[dc]
alter vtest dc = $&high
save v(xdut.xp) v(xdut.xn) v(xdut.tap) v(xdut.vcore)
tran 5p 150n 0 10p
wrdata imbalance_test.dat v(xdut.xp) v(xdut.xn) v(xdut.tap) v(xdut.vcore)

* correction active from enable
alter vtest dc = 0
save v(xdut.xp) v(xdut.xn) v(xdut.body) v(en) v(xdut.tap) v(xdut.vcore)
tran 5p 600n 0 10p
wrdata imbalance.dat v(xdut.xp) v(xdut.xn) v(xdut.body) v(en) v(xdut.tap) v(xdut.vcore)
.endc
.end
