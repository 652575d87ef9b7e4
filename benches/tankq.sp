vco_core tank admittance at the carrier with the core disabled, beside the coil alone
.include cells/ind_ct.spice
.include benches/varloss.inc

vsup vdd 0 {vdd}
ven en_b 0 {vdd}

* band 11, vtune low, body at 0 V
vb0 bank0 0 {vdd}
vb1 bank1 0 {vdd}
vb0b bank0_b 0 0
vb1b bank1_b 0 0
vtune vtune 0 {vtune_lo}
vbody body 0 0

* the tank nodes rest at 0 V as they do with the header off; the 1 H chokes only set that level
xdut vdd 0 en_b vtune bank0 bank1 bank0_b bank1_b xp xn tap vcore body vco_core
lchp xp 0 1
lchn xn 0 1
lcht tap 0 1
itank xn xp dc 0 ac 1
xvarloss_p xdut.vgp vtune varloss_vtr varloss_p varloss
xvarloss_n xdut.vgn vtune varloss_vtr varloss_n varloss

* the coil alone, across its ends
xcoil cp ct cn ind_ct
lchcp cp 0 1
lchcn cn 0 1
icoil cn cp dc 0 ac 1

.control
save v(varloss_p) v(varloss_n) @m.xvarloss_probe.msky130_fd_pr__pfet_01v8[cgg]
dc vvarloss_well 0.0 1.6 0.01
let varloss_cv = @m.xvarloss_probe.msky130_fd_pr__pfet_01v8[cgg]
let varloss_half = (varloss_cv[0] + varloss_cv[length(varloss_cv) - 1]) / 2
meas dc varloss_well_step when varloss_cv=$&varloss_half
let varloss_vtr = 1.0 - varloss_well_step - 0.1150
alter vvarloss_vtr dc = $&varloss_vtr
op
let varloss_rbp = v(varloss_p)
let varloss_rbn = v(varloss_n)
let varloss_good = 0
foreach varloss_r rbpb rbpd rbps rbdb rbsb
  alter @m.xdut.xvp.msky130_fd_pr__pfet_01v8[$varloss_r] = $&varloss_rbp
  alter @m.xdut.xvn.msky130_fd_pr__pfet_01v8[$varloss_r] = $&varloss_rbn
  let varloss_good = varloss_good + (abs(@m.xdut.xvp.msky130_fd_pr__pfet_01v8[$varloss_r] / varloss_rbp - 1) lt 1e-4)
  let varloss_good = varloss_good + (abs(@m.xdut.xvn.msky130_fd_pr__pfet_01v8[$varloss_r] / varloss_rbn - 1) lt 1e-4)
end
if varloss_good ne 10
  echo varloss: only $&varloss_good of the 10 body resistors took their value
  quit
end
echo varloss_body_ohm $&varloss_rbp $&varloss_rbn
save v(xp) v(xn) v(cp) v(cn)
ac lin 1 2.44g 2.44g
let ytank = 1/(v(xp)-v(xn))
let zcoil = v(cp)-v(cn)
let qcore = imag(ytank)/real(ytank)
let qcoil = imag(zcoil)/real(zcoil)
let cdiff = imag(ytank)/(2*pi*2.44e9)
print qcore qcoil cdiff
.endc
.end
