correction loop gain and phase margin at the oscillating rest
.include cells/ind_ct.spice

* supply, controls and loads
.include benches/loop_fixture.inc
vlon loop_on_src 0 {vdd}
rlon loop_on_src loop_on 1k
vlonb loop_on_b_src 0 0
rlonb loop_on_b_src loop_on_b 1k

* closed loop, broken at the body for middlebrook injection
vcen core_en_b_src 0 0
rcen core_en_b_src core_en_b 1k
xcore vdd 0 core_en_b vtune bank0 bank1 bank0_b bank1_b xp xn tap vcore body_core vco_core
xind xp tap xn ind_ct
vshift tap_loop tap dc 0
xloop vdd 0 vcore tap_loop body_loop loop_on loop_on_b atb_on atb_on_b ib_loop atb0 atb1 sdc_loop
vinj body_core body_loop dc 0 ac 1
iinj 0 body_core dc 0 ac 0

* open-loop cores at two bodies
* both start from their enabled dc point with a kick, so that their varactor bias is settled, and the tap
* levels are read at reltol 1e-4, because a coarser tolerance charges the varactor gates with a false current
.option reltol=1e-4
vcen2 core2_en_b_src 0 0
rcen2 core2_en_b_src core2_en_b 50
vblo body_lo 0 0.15
vbhi body_hi 0 0.2
xcore_lo vdd 0 core2_en_b vtune bank0 bank1 bank0_b bank1_b xp_lo xn_lo tap_lo vcore_lo body_lo vco_core
xind_lo xp_lo tap_lo xn_lo ind_ct
ikick_lo xp_lo xn_lo pulse(0 200u 0.2n 20p 20p 100p 1)
xcore_hi vdd 0 core2_en_b vtune bank0 bank1 bank0_b bank1_b xp_hi xn_hi tap_hi vcore_hi body_hi vco_core
xind_hi xp_hi tap_hi xn_hi ind_ct
ikick_hi xp_hi xn_hi pulse(0 200u 0.2n 20p 20p 100p 1)

* clamp and mirror currents at the rest
* the body is held at its rest value and the holding current moves by the clamp's current when the clamp
* sink's gate (cd) is grounded, and by the mirror's when the mirror's gate (dm) is; the start-up hold is
* forced to its released state meanwhile, because it is a latch that a fresh operating point may find set
vhold hold_src 0 0
rhold hold_src body_loop 1e15
voff off_src 0 0
rcdoff off_src xloop.cd 1e15
rdmoff off_src xloop.dm 1e15
rholdoff off_src xloop.hold 1e15

.control
set num_threads=1

* varactor c-v step on the probe finger
save v(varloss_p) v(varloss_n) @m.xvarloss_probe.msky130_fd_pr__pfet_01v8[cgg]
dc vvarloss_well 0.0 1.6 0.01
let varloss_cv = @m.xvarloss_probe.msky130_fd_pr__pfet_01v8[cgg]
let varloss_half = (varloss_cv[0] + varloss_cv[length(varloss_cv) - 1]) / 2
meas dc varloss_well_step when varloss_cv=$&varloss_half
let varloss_vtr = 1.0 - varloss_well_step - 0.1150
set varloss_vtr = "$&varloss_vtr"
destroy all

* varactor loss of the three cores, whose gates sit at one bias
save v(varloss_p) v(varloss_n)
alter vvarloss_vtr dc = $varloss_vtr
op
let varloss_rbp = v(varloss_p)
let varloss_rbn = v(varloss_n)
let varloss_good = 0
foreach varloss_r rbpb rbpd rbps rbdb rbsb
  alter @m.xcore.xvp.msky130_fd_pr__pfet_01v8[$varloss_r] = $&varloss_rbp
  alter @m.xcore.xvn.msky130_fd_pr__pfet_01v8[$varloss_r] = $&varloss_rbn
  alter @m.xcore_lo.xvp.msky130_fd_pr__pfet_01v8[$varloss_r] = $&varloss_rbp
  alter @m.xcore_lo.xvn.msky130_fd_pr__pfet_01v8[$varloss_r] = $&varloss_rbn
  alter @m.xcore_hi.xvp.msky130_fd_pr__pfet_01v8[$varloss_r] = $&varloss_rbp
  alter @m.xcore_hi.xvn.msky130_fd_pr__pfet_01v8[$varloss_r] = $&varloss_rbn
  let varloss_good = varloss_good + (abs(@m.xcore.xvp.msky130_fd_pr__pfet_01v8[$varloss_r] / varloss_rbp - 1) lt 1e-4)
  let varloss_good = varloss_good + (abs(@m.xcore.xvn.msky130_fd_pr__pfet_01v8[$varloss_r] / varloss_rbn - 1) lt 1e-4)
  let varloss_good = varloss_good + (abs(@m.xcore_lo.xvp.msky130_fd_pr__pfet_01v8[$varloss_r] / varloss_rbp - 1) lt 1e-4)
  let varloss_good = varloss_good + (abs(@m.xcore_lo.xvn.msky130_fd_pr__pfet_01v8[$varloss_r] / varloss_rbn - 1) lt 1e-4)
  let varloss_good = varloss_good + (abs(@m.xcore_hi.xvp.msky130_fd_pr__pfet_01v8[$varloss_r] / varloss_rbp - 1) lt 1e-4)
  let varloss_good = varloss_good + (abs(@m.xcore_hi.xvn.msky130_fd_pr__pfet_01v8[$varloss_r] / varloss_rbn - 1) lt 1e-4)
end
if varloss_good ne 30
  echo varloss: only $&varloss_good of the 30 body resistors took their value
  quit
end
echo varloss_body_ohm $&varloss_rbp $&varloss_rbn
delete all

save body_loop body_core tap vcore vinj#branch vhold#branch xp_lo xn_lo tap_lo vcore_lo tap_hi vcore_hi xloop.tapf

* silent taps
op
set tap_lo_dc = $&v(tap_lo)
set tap_hi_dc = $&v(tap_hi)

* oscillating taps, whole cycles after the swing has settled
tran 10p 120n 0 10p
let vd = v(xp_lo) - v(xn_lo)
let t_start = 0
let t_stop = 0
meas tran t_start when vd=0 rise=1 td=40n
meas tran t_stop when vd=0 rise=141 td=40n
if t_stop <= t_start
  echo "open-loop cores did not oscillate"
  quit
end
meas tran tap_lo_osc avg v(tap_lo) from=t_start to=t_stop
meas tran tap_hi_osc avg v(tap_hi) from=t_start to=t_stop
meas tran vcore_lo_osc avg v(vcore_lo) from=t_start to=t_stop
meas tran vcore_hi_osc avg v(vcore_hi) from=t_start to=t_stop
let body_lo = @vblo[dc]
let body_hi = @vbhi[dc]
let step = body_hi - body_lo
let core_gain_osc = (tap_hi_osc - vcore_hi_osc/2 - tap_lo_osc + vcore_lo_osc/2)/step
let shift_lo = tap_lo_osc - $tap_lo_dc
let shift_hi = tap_hi_osc - $tap_hi_dc
set body_lo = $&body_lo
set step = $&step
set shift_lo = $&shift_lo
set shift_hi = $&shift_hi
set gain_osc = $&core_gain_osc

* silent dc point moved to the oscillating rest
* reset first, because the tran leaves the closed-loop core swinging and an op started from there latches it
* the shift is interpolated at the rest found with the mean shift, then applied once more
reset
let shift = ($shift_lo + $shift_hi)/2
alter vshift dc = $&shift
op
let shift = $shift_lo + ($shift_hi - $shift_lo)*(v(body_loop) - $body_lo)/$step
set shift = $&shift
alter vshift dc = $shift
op
let body_rest = v(body_loop)
let tap_shift_osc_mv = 1000*$shift
set tap_shift_print = $&tap_shift_osc_mv
set body_rest_print = $&body_rest

* clamp at the rest, against the ota's output current
let rest = v(body_loop)
alter vhold dc = $&rest
alter @rhold[resistance] = 1
alter @rholdoff[resistance] = 1
op
let held = i(vhold)
set held = $&held
alter @rcdoff[resistance] = 1
op
let clamp = abs(i(vhold) - $held)
set clamp = $&clamp
alter @rcdoff[resistance] = 1e15
alter @rdmoff[resistance] = 1
op
let mirror = abs(i(vhold) - $held)
alter @rdmoff[resistance] = 1e15
alter @rholdoff[resistance] = 1e15
alter @rhold[resistance] = 1e15
let clamp_ua = 1e6*$clamp
let mirror_ua = 1e6*mirror
let clamp_rest_pct = 100*$clamp/($clamp + mirror)
set clamp_ua_print = $&clamp_ua
set mirror_ua_print = $&mirror_ua
set clamp_pct_print = $&clamp_rest_pct

* loop gain, atb loaded
ac dec 20 100 1g
set voltage_run = $curplot
let tv = -v(body_loop)/v(body_core)
let gain = (v(tap) - v(vcore)/2)/v(body_core)
let core_gain_dc = real(gain[0])
set gain_dc = $&core_gain_dc
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 20 100 1g
let ti = i(vinj)/(1 - i(vinj))
let t_loaded = ({$voltage_run}.tv*ti - 1)/({$voltage_run}.tv + ti + 2)
set loaded_run = $curplot

* loop gain, atb open
alter @ra0[resistance] = 1e15
alter @ra1[resistance] = 1e15
alter @ca0[capacitance] = 1e-18
alter @ca1[capacitance] = 1e-18
alter @vinj[acmag] = 1
alter @iinj[acmag] = 0
ac dec 20 100 1g
set voltage_run = $curplot
let tv = -v(body_loop)/v(body_core)
let lpf = abs(v(xloop.tapf)/v(tap))
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 20 100 1g
let ti = i(vinj)/(1 - i(vinj))
let t_open = ({$voltage_run}.tv*ti - 1)/({$voltage_run}.tv + ti + 2)

* crossings with the oscillating core gain
* first-order correction only: the silent loop gain is scaled by the ratio of oscillating to silent core gain,
* which holds while the carrier envelope settles much faster than the loop
let ratio = $gain_osc/$gain_dc
if ratio <= 0
  echo "core gain changes sign when oscillating"
  quit
end
let f = real(frequency)
let n = length(f)
let mag_open = db(t_open) + 20*log10(ratio)
let mag_loaded = db({$loaded_run}.t_loaded) + 20*log10(ratio)
let ph_open = 180/pi*cph(t_open)
let ph_loaded = 180/pi*cph({$loaded_run}.t_loaded)

* curves for the loop gain record
set wr_singlescale
set wr_vecnames
wrdata loopgain.dat mag_loaded ph_loaded mag_open ph_open

* no figure of an operating point with positive loop feedback, because it is not where the loop rests
let dc_gain_db = mag_loaded[0]
let sign_loaded = real({$loaded_run}.t_loaded[0])
let sign_open = real(t_open[0])
if sign_loaded <= 0 | sign_open <= 0
  echo "loop feedback is positive at dc: loop gain $&sign_loaded loaded, $&sign_open open"
  quit
end
echo "core_gain_osc = $gain_osc"
echo "tap_shift_osc_mv = $tap_shift_print"
echo "body_rest_v = $body_rest_print"
echo "clamp_rest_ua = $clamp_ua_print"
echo "mirror_rest_ua = $mirror_ua_print"
echo "clamp_rest_pct = $clamp_pct_print"
echo "core_gain_dc = $gain_dc"
echo "dc_gain_db = $&dc_gain_db"
let pm = vector(2)*0
let fu = vector(2)*0
let found = vector(2)*0
let j = 0
while j < 2
  if j = 0
    let mg = mag_loaded
    let ph = ph_loaded
  else
    let mg = mag_open
    let ph = ph_open
  end
  let k = 1
  while k < n
    if mg[k-1] >= 0 & mg[k] < 0
      let x = mg[k-1]/(mg[k-1] - mg[k])
      let fu[j] = exp(log(f[k-1]) + x*(log(f[k]) - log(f[k-1])))
      let pm[j] = 180 + ph[k-1] + x*(ph[k] - ph[k-1])
      let found[j] = 1
      break
    end
    let k = k + 1
  end
  let j = j + 1
end

if found[0] & found[1]
  let pm_loaded = pm[0]
  let pm_open = pm[1]
  let pm_low = min(pm_loaded, pm_open)
  let ugf = fu[1]/1e3
  let ugf_loaded = fu[0]/1e3
  echo "phase_margin_loaded_deg = $&pm_loaded"
  echo "phase_margin_open_deg = $&pm_open"
  echo "phase_margin_deg = $&pm_low"
  echo "ugf_khz = $&ugf"
  echo "ugf_loaded_khz = $&ugf_loaded"

  * low-pass pole of the tap divider with atb open, against the crossing
  let lpf_mag = {$voltage_run}.lpf
  let k = 1
  let lpf_pole = 0
  while k < n
    if lpf_mag[k] < lpf_mag[0]/sqrt(2)
      let lpf_pole = f[k]/1e3
      break
    end
    let k = k + 1
  end
  if lpf_pole > 0
    let spacing = lpf_pole/ugf
    echo "lpf_pole_khz = $&lpf_pole"
    echo "pole_spacing = $&spacing"
  end
end
.endc
.end
