drawn varactor at 2.44 ghz with its loss carried, beside the kit's cap_var_lvt of the same gate area
.include benches/varloss.inc

* the enabled core, whose operating point gives the varactor gates their bias
vsup vdd 0 {vdd}
ven en_b 0 0
vb0 bank0 0 {vdd}
vb1 bank1 0 {vdd}
vb0b bank0_b 0 0
vb1b bank1_b 0 0
vcoretune coretune 0 0.9
vbody body 0 0
xdut vdd 0 en_b coretune bank0 bank1 bank0_b bank1_b xp xn tap vcore body vco_core
lchp xp tap 1
lchn xn tap 1

* one varactor as the schematic writes it
vgate gate 0 dc 0 ac 1
vwell vtune 0 dc 0.2
xvp 0 gate 0 vtune sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 m=480 mult=480 ad=0.074 as=0.074 pd=0.8 ps=0.8
xvarloss_p gate vtune varloss_vtr varloss_p varloss

* 48 kit varactors of w 5 l 0.5, 120 um2 of gate like the drawn one
vkgate kgate 0 dc 0 ac 1
vkwell kwell 0 dc 0.2
xkit kgate kwell 0 sky130_fd_pr__cap_var_lvt w=5 l=0.5 vm=48

.control
save v(varloss_p) v(xdut.vgp) @m.xvarloss_probe.msky130_fd_pr__pfet_01v8[cgg] i(vgate) i(vkgate)
dc vvarloss_well 0.0 1.6 0.01
let varloss_cv = @m.xvarloss_probe.msky130_fd_pr__pfet_01v8[cgg]
let varloss_half = (varloss_cv[0] + varloss_cv[length(varloss_cv) - 1]) / 2
meas dc varloss_well_step when varloss_cv=$&varloss_half
let varloss_vtr = 1.0 - varloss_well_step - 0.1150
alter vvarloss_vtr dc = $&varloss_vtr
echo varstep $&varloss_vtr
op
let vg = v(xdut.vgp)
echo vargate $&vg
alter vgate dc = $&vg
alter vkgate dc = $&vg

* the loss is set again at every vtune, because it follows the gate-to-well voltage; shell variables
* carry the sweep, because each analysis starts a plot of its own
let top = @vsup[dc] - 0.2 + 0.026
set top = "$&top"
set vt = 0.2
while $vt le $top
  alter vwell dc = $vt
  alter vkwell dc = $vt
  op
  let rb = v(varloss_p)
  set rb = "$&rb"
  let good = 0
  foreach name rbpb rbpd rbps rbdb rbsb
    alter @m.xvp.msky130_fd_pr__pfet_01v8[$name] = $rb
    let good = good + (abs(@m.xvp.msky130_fd_pr__pfet_01v8[$name] / $rb - 1) lt 1e-4)
  end
  if good ne 5
    echo varactor: only $&good of the 5 body resistors took their value
    quit
  end
  ac lin 1 2.44g 2.44g
  let zp = -1 / i(vgate)
  let zk = -1 / i(vkgate)
  let cp = -1 / (2 * pi * 2.44e9 * imag(zp))
  let rp = real(zp)
  let ck = -1 / (2 * pi * 2.44e9 * imag(zk))
  let rk = real(zk)
  echo varpoint $vt $&cp $&rp $&ck $&rk $rb
  let next = $vt + 0.05
  set vt = "$&next"
end
.endc
.end
