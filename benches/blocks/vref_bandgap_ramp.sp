vref_bandgap start-up from a supply ramp

.param ramp=1u
.param hold=1.5

* supply ramp, or a hold near the ldo floor followed by a rise to 1.5 V
vsup sup 0 pwl(0 0 {ramp} {hold} {ramp+20u} {hold} {ramp+25u} 1.5)
rsup sup sup2 1
lsup sup2 vref 1n

bib ib_bg 0 i = 1u*tanh(max(v(ib_bg), 0)/0.05)

xdut vref 0 ib_bg vbg vref_bandgap
xfilt vbg vfilt 0 vref_filter
xgate 0 vfilt 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

rpad vbg tpad 240k
cpad tpad 0 50p
rtest tpad 0 1g

.tran 10n {ramp+61u} 0 {min(ramp/100, 200n)}
* ramp time for the measurements
vramp tr 0 {ramp}

.save v(vbg) v(vfilt) v(vref) i(vsup) v(tr)

.control
run
let tr = v(tr)[0]
let t_hold = tr + 19u
let t_end = tr + 60u
let t_avg = tr + 55u
let t_step = tr + 20u
meas tran vbg_hold find v(vbg) at=$&t_hold
meas tran vbg_end find v(vbg) at=$&t_end
meas tran vfilt_end find v(vfilt) at=$&t_end
meas tran iavg avg i(vsup) from=$&t_avg to=$&t_end
meas tran t_start when v(vbg)=1.22 rise=1

* overshoot over the final vbg, on the hold and after the step to 1.5 V
let vbg_final = 0
meas tran vbg_final avg v(vbg) from=$&t_avg to=$&t_end
meas tran vbg_hold_peak max v(vbg) from=0 to=$&t_step
meas tran vbg_step_peak max v(vbg) from=$&t_step to=$&t_end
let hold_overshoot_pct = (vbg_hold_peak / vbg_final - 1) * 100
let step_overshoot_pct = (vbg_step_peak / vbg_final - 1) * 100
let isup_end_ua = -iavg*1e6
let started = (vbg_end gt 1.2) * (vbg_end lt 1.28)
let start_us = (t_start - tr)*1e6
echo "isup_end_ua = $&isup_end_ua"
echo "started = $&started"
echo "start_us = $&start_us"
if vbg_final gt 1.0
  echo "vbg_hold_overshoot_pct = $&hold_overshoot_pct"
  echo "vbg_step_overshoot_pct = $&step_overshoot_pct"
else
  echo "vbg_hold_overshoot_pct = nan"
  echo "vbg_step_overshoot_pct = nan"
end
.endc
.end
