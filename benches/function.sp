codrift-vco whole macro, divide ratio and power
.param en_at=20n
.include benches/macro.inc

vtune vtune_src 0 0.9

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xdut.xp) v(xdut.xn) v(div16) vsup#branch v(xdut.body)
tran 2p 200n 0 5p
meas tran i_off avg vsup#branch from=10n to=19n
let off_ua = -i_off * 1e6
echo "off_current_ua = $&off_ua"
wrdata function_normal.dat v(xdut.xp) v(xdut.xn) v(div16) vsup#branch v(xdut.body)

* test mode, then left at 200 ns with the carrier running
* the divide ratio needs no 5 ps step, and the loop's start after the exit needs 400 ns
let vhigh = @vsup[dc]
alter @vtest[pwl] = [ 0 $&vhigh 200n $&vhigh 200.1n 0 ]
save v(xdut.xp) v(xdut.xn) v(div16) v(xdut.body) v(test)
tran 5p 600n 0 10p
wrdata function_test.dat v(xdut.xp) v(xdut.xn) v(div16) v(xdut.body) v(test)

.endc
.end
