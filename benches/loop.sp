correction loop gain and phase margin
.include cells/ind_ct.spice

* supply and controls
vsup vdd 0 {vdd}
ven en_src 0 {vdd}
ren en_src en 1k
venb en_b_src 0 0
renb en_b_src en_b 1k
vlon loop_on_src 0 {vdd}
rlon loop_on_src loop_on 1k
vlonb loop_on_b_src 0 0
rlonb loop_on_b_src loop_on_b 1k
vatb atb_on_src 0 {vdd}
ratb atb_on_src atb_on 1k
vatbb atb_on_b_src 0 0
ratbb atb_on_b_src atb_on_b 1k
vcen core_en_b_src 0 0
rcen core_en_b_src core_en_b 1k
vb0 bank0_src 0 {vdd}
rb0 bank0_src bank0 1k
vb1 bank1_src 0 0
rb1 bank1_src bank1 1k
vb0b bank0_b_src 0 0
rb0b bank0_b_src bank0_b 1k
vb1b bank1_b_src 0 {vdd}
rb1b bank1_b_src bank1_b 1k
vtune vtune_src 0 0.9
rtune vtune_src vtune 1k

* closed loop, broken at the body for middlebrook injection
xcore vdd 0 core_en_b vtune bank0 bank1 bank0_b bank1_b xp xn tap vcore body_core vco_core
xind xp tap xn ind_ct
xloop vdd 0 vcore tap body_loop loop_on loop_on_b atb_on atb_on_b ib_loop atb0 atb1 sdc_loop
xbias vdd 0 en en_b ib_loop ib_buf ib_div ib_c2c vco_bias
vinj body_core body_loop dc 0 ac 1
iinj 0 body_core dc 0 ac 0

* atb and bias loads
ca0 atb0 0 2p
ra0 atb0 0 10meg
ca1 atb1 0 2p
ra1 atb1 0 10meg
xdbuf ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xddiv ib_div ib_div 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdc2c ib_c2c ib_c2c 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* oscillating core, loop open, body from a source
ven2 en2_src 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
ren2 en2_src core2_en_b 50
vbrest body2_rest 0 0.25
vbstep body2 body2_rest pwl(0 0 150n 0 151n -0.05)
xcore2 vdd 0 core2_en_b vtune bank0 bank1 bank0_b bank1_b xp2 xn2 tap2 vcore2 body2 vco_core
xind2 xp2 tap2 xn2 ind_ct

.control
set num_threads=1
save body_loop body_core tap vcore vinj#branch xp2 xn2 tap2 vcore2

* resting point
op
let body_rest = v(body_loop)
echo "body_rest_v = $&body_rest"
set rest = $&body_rest

* atb loaded
ac dec 20 100 1g
let tv = -v(body_loop)/v(body_core)
let kc = (v(tap)-v(vcore)/2)/v(body_core)
let core_gain_dc = real(kc[0])
echo "core_gain_dc = $&core_gain_dc"
set gain_dc = $&core_gain_dc
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 20 100 1g
let ti = i(vinj)/(1-i(vinj))
let t_loaded = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let dc_gain = db(t_loaded[0])
echo "dc_gain_db = $&dc_gain"

* atb open
alter @ra0[resistance] = 1e15
alter @ra1[resistance] = 1e15
alter @ca0[capacitance] = 1e-18
alter @ca1[capacitance] = 1e-18
alter @vinj[acmag] = 1
alter @iinj[acmag] = 0
ac dec 20 100 1g
let tv = -v(body_loop)/v(body_core)
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 20 100 1g
let ti = i(vinj)/(1-i(vinj))
let t_open = (ac3.tv*ti - 1)/(ac3.tv + ti + 2)

* core gain while oscillating
alter @vbrest[dc] = $rest
tran 2p 235n 0 5p
let vd = v(xp2)-v(xn2)
meas tran ta when vd=0 rise=1 td=90n
meas tran tb when vd=0 rise=120 td=90n
meas tran tc when vd=0 rise=1 td=180n
meas tran te when vd=0 rise=120 td=180n
meas tran tap_a avg v(tap2) from=ta to=tb
meas tran vc_a avg v(vcore2) from=ta to=tb
meas tran tap_b avg v(tap2) from=tc to=te
meas tran vc_b avg v(vcore2) from=tc to=te
let drift_a = tap_a - vc_a/2
let drift_b = tap_b - vc_b/2
let core_gain_osc = (drift_b - drift_a)/(-0.05)
let tap_drift = drift_a*1000
echo "core_gain_osc = $&core_gain_osc"
echo "tap_drift_osc_mv = $&tap_drift"
set gain_osc = $&core_gain_osc

setplot ac4

* unity-gain crossings
let f = real(frequency)
let n = length(f)
let m1 = db(t_open)
let p1 = 180/pi*cph(t_open)
let m2 = db(ac2.t_loaded)
let p2 = 180/pi*cph(ac2.t_loaded)
let ratio = $gain_osc/$gain_dc
let shift = 0
if ratio > 0
  let shift = 20*log10(ratio)
end
let pm = vector(4)*0
let fu = vector(4)*0
let found = vector(4)*0
let j = 0
while j < 4
  if j = 0
    let mg = m1
    let ph = p1
  end
  if j = 1
    let mg = m2
    let ph = p2
  end
  if j = 2
    let mg = m1 + shift
    let ph = p1
  end
  if j = 3
    let mg = m2 + shift
    let ph = p2
  end
  let k = 1
  while k < n
    if mg[k-1] >= 0 & mg[k] < 0
      let x = mg[k-1]/(mg[k-1]-mg[k])
      let fu[j] = exp(log(f[k-1]) + x*(log(f[k])-log(f[k-1])))
      let pm[j] = 180 + ph[k-1] + x*(ph[k]-ph[k-1])
      let found[j] = 1
      break
    end
    let k = k + 1
  end
  let j = j + 1
end

let pm_open = pm[0]
let pm_loaded = pm[1]
let pm_osc = pm[2]
if pm[3] < pm_osc
  let pm_osc = pm[3]
end
let ugf = fu[0]/1e3
let ugf_loaded = fu[1]/1e3
if found[0] & found[1]
  echo "phase_margin_open_deg = $&pm_open"
  echo "phase_margin_loaded_deg = $&pm_loaded"
  echo "ugf_khz = $&ugf"
  echo "ugf_loaded_khz = $&ugf_loaded"
end
if found[2] & found[3] & ratio > 0
  echo "phase_margin_osc_deg = $&pm_osc"
end
if found[0] & found[1] & found[2] & found[3] & ratio > 0
  let pm_all = pm_osc
  if pm_open < pm_all
    let pm_all = pm_open
  end
  if pm_loaded < pm_all
    let pm_all = pm_loaded
  end
  echo "phase_margin_deg = $&pm_all"
end
.endc
.end
