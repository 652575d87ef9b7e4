bank switch terminal voltages with every bit off
.include cells/vco_core.spice
.include cells/ind_ct.spice

vsup vdd 0 {vdd}
venb enb_src 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
renb enb_src en_b 50
vtune vtune_src 0 0.9
rtune vtune_src vtune 1k
vb0 bank0 0 0
vb1 bank1 0 0
vb0b bank0_b 0 {vdd}
vb1b bank1_b 0 {vdd}
vbody body_src 0 0.2
rbody body_src body 10k

xcore vdd 0 en_b vtune bank0 bank1 bank0_b bank1_b xp xn tap vcore body vco_core
xind xp tap xn ind_ct

.control
set num_threads=1
save xp xn xcore.b0p xcore.b0n xcore.b1p xcore.b1n
tran 2p 60n 0 5p
foreach node xcore.b0p xcore.b0n xcore.b1p xcore.b1n
  meas tran peak max v($node) from=40n to=60n
  meas tran trough min v($node) from=40n to=60n
  echo "row $node $&trough $&peak"
end
.endc
.end
