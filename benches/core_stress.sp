core stress: peak terminal voltages of the core devices at the largest swing
.include cells/vco_core.spice
.include cells/ind_ct.spice

* one core alone with its drives; bank_on and bank_off set the band
.subckt stress_core vdd enb_src vtune_src body bank_on bank_off xp xn vcore
renb enb_src en_b 50
rtune vtune_src vtune 1k
rb0 bank_on bank0 1k
rb1 bank_on bank1 1k
rb0b bank_off bank0_b 1k
rb1b bank_off bank1_b 1k
xcore vdd 0 en_b vtune bank0 bank1 bank0_b bank1_b xp xn tap vcore body vco_core
xind xp tap xn ind_ct
.ends

vsup vdd 0 {vdd}
venb enb_src 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
vtlo tune_lo 0 {vtune_lo}
vthi tune_hi 0 {vtune_hi}
vb0 body0 0 0
vb4 body4 0 0.4

* bands 00 and 11 at both vtune ends and both body limits, from one enable edge
xb00lo0 vdd enb_src tune_lo body0 0 vdd xp_b00lo0 xn_b00lo0 vcore_b00lo0 stress_core
xb00lo4 vdd enb_src tune_lo body4 0 vdd xp_b00lo4 xn_b00lo4 vcore_b00lo4 stress_core
xb00hi0 vdd enb_src tune_hi body0 0 vdd xp_b00hi0 xn_b00hi0 vcore_b00hi0 stress_core
xb00hi4 vdd enb_src tune_hi body4 0 vdd xp_b00hi4 xn_b00hi4 vcore_b00hi4 stress_core
xb11lo0 vdd enb_src tune_lo body0 vdd 0 xp_b11lo0 xn_b11lo0 vcore_b11lo0 stress_core
xb11lo4 vdd enb_src tune_lo body4 vdd 0 xp_b11lo4 xn_b11lo4 vcore_b11lo4 stress_core
xb11hi0 vdd enb_src tune_hi body0 vdd 0 xp_b11hi0 xn_b11hi0 vcore_b11hi0 stress_core
xb11hi4 vdd enb_src tune_hi body4 vdd 0 xp_b11hi4 xn_b11hi4 vcore_b11hi4 stress_core

.control
set num_threads=1
foreach core b00lo0 b00lo4 b00hi0 b00hi4 b11lo0 b11lo4 b11hi0 b11hi4
  save xp_$core xn_$core vcore_$core x{$core}.bank0 x{$core}.bank1
  save x{$core}.xcore.b0p x{$core}.xcore.b0n x{$core}.xcore.b1p x{$core}.xcore.b1n
end
tran 2p 200n 0 5p

* gate, drain and source of each device, then its peak gate-drain, gate-source and drain-source voltages
foreach core b00lo0 b00lo4 b00hi0 b00hi4 b11lo0 b11lo4 b11hi0 b11hi4
  let g_mp = v(xn_$core)
  let d_mp = v(xp_$core)
  let s_mp = v(vcore_$core)
  let g_mn = v(xp_$core)
  let d_mn = v(xn_$core)
  let s_mn = 0 * d_mn
  let g_ms0 = v(x{$core}.bank0)
  let d_ms0 = v(x{$core}.xcore.b0p)
  let s_ms0 = v(x{$core}.xcore.b0n)
  let g_ms1 = v(x{$core}.bank1)
  let d_ms1 = v(x{$core}.xcore.b1p)
  let s_ms1 = v(x{$core}.xcore.b1n)
  let g_mg0p = g_ms0
  let d_mg0p = d_ms0
  let s_mg0p = s_mn
  let g_mg0n = g_ms0
  let d_mg0n = s_ms0
  let s_mg0n = s_mn
  let g_mg1p = g_ms1
  let d_mg1p = d_ms1
  let s_mg1p = s_mn
  let g_mg1n = g_ms1
  let d_mg1n = s_ms1
  let s_mg1n = s_mn
  foreach device mp mn ms0 ms1 mg0p mg0n mg1p mg1n
    let vgd = abs(g_$device - d_$device)
    let vgs = abs(g_$device - s_$device)
    let vds = abs(d_$device - s_$device)
    meas tran peak_gd max vgd from=100n to=200n
    meas tran peak_gs max vgs from=100n to=200n
    meas tran peak_ds max vds from=100n to=200n
    echo "row $core $device $&peak_gd $&peak_gs $&peak_ds"
  end
end
.endc
.end
