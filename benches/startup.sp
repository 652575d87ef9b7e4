codrift-vco start-up from enable at both ends of vtune
.param en_at=2n
.include benches/macro.inc

vtune vtune_src 0 {vtune_lo}
vhigh tune_high 0 {vtune_hi}
rhigh tune_high 0 1meg

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xdut.xp) v(xdut.xn) v(en) v(xdut.body)
tran 2p 170n 0 5p
wrdata startup_low.dat v(xdut.xp) v(xdut.xn) v(en) v(xdut.body)

let high = @vhigh[dc]
alter vtune dc = $&high
save v(xdut.xp) v(xdut.xn) v(en) v(xdut.body)
tran 2p 170n 0 5p
wrdata startup_high.dat v(xdut.xp) v(xdut.xn) v(en) v(xdut.body)
.endc
.end
