deadcore: divider chain held static once the carrier stops
.include cells/ind_ct.spice

vsup vdd 0 {vdd}
ven en_src 0 pwl(0 0 1n 0 1.1n {vdd})
ren en_src en 50
venb en_b_src 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
renb en_b_src en_b 50

* bias
xbias vdd 0 en en_b ib_loop ib_buf ib_div ib_c2c vco_bias
rloop vdd ib_loop 10k    $ stands in for sdc_loop

* dead tank
vtap tap_src 0 {vdd/2}
rtap tap_src tap 200
xind xp tap xn ind_ct
ctp xp 0 2.1p    $ resonates the 4 nh coil near 2.44 ghz
ctn xn 0 2.1p

* carrier for 80 ns, then gone
venv env 0 pwl(0 0 1n 0 2n 1 80n 1 83n 0)
bcar xn xp i = 1m * v(env) * sin(2 * pi * 2.44e9 * time)    $ about 0.3 v a side across the 610 ohm tank

* chain
xbuf vdd 0 xp xn outp outn ib_buf vco_buf
xdiv vdd 0 outp outn qp qn ib_div cml_div2
xc2c vdd 0 qp qn ck en ib_c2c cml2cmos
xtspc vdd 0 ck en div16 tspc_div8
cop outp 0 50f
con outn 0 50f
cdv div16 0 50f

.control
set num_threads=1
save v(div16) v(vdd)
tran 5p 300n 0 10p
let th = mean(v(vdd)) / 2
let high = v(div16) gt th
let n = length(high)
let step = high[1,n-1] - high[0,n-2]
let t = time[1,n-1]
let rises = step gt 0.5
let live = rises * (t gt 40n) * (t lt 80n)
let dead = rises * (t gt 100n)
let div16_edges_live = mean(live) * (n - 1)
let div16_edges = mean(dead) * (n - 1)
echo "div16_edges_live = $&div16_edges_live"
echo "div16_edges = $&div16_edges"
.endc
.end
