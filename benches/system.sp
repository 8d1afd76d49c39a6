zarin_vref whole chain from a rail ramp with ripple
.include $ROOT/spice/vref_analog.spice
.include $ROOT/spice/vref_rldo.spice
.include $ROOT/benches/harness.spice

.param fripple=13.56meg tramp=10u

* rectifier output, 100 mV peak-to-peak of ripple growing with the ramp
brect src 0 v = min(time/tramp, 1) * ({vdd} + 50m * sin(2*pi*fripple*time))
vdig vdig 0 {vdig}
vdrv vdig_drv 0 {vdig}
ven en_in 0 {vdig}
vselbg selbg_in 0 0
vselref selref_in 0 0
xh src vrect vdig vdig_drv en_in selbg_in selref_in tpad vref zarin_harness

* neighbour at 20 mA and the ADC load, both scaled while their supply is low
bneighbour vrect 0 i = 20m * max(min(v(vrect) / 1.5, 1), 0)
badc vref 0 i = {iload} * max(min(v(vref) / 1.4, 1), 0)

* trapezoidal steps, unlike the load-step benches: no edge here excites the
* rail's 1 nH, and at 5 ns gear damps the ripple tone. At ss, 1.9 V, 0 C,
* 1.5 mA the rejection read 46.45 dB here and 46.75 dB with gear, against
* 46.35 dB for both at 1.25 ns
.tran 1n 80u 0 5n

.control
save v(vref) v(vrect) v(xh.xdut.vbg) v(xh.xdut.vfilt) v(xh.xdut.xbias.yo)
run

* start-up: bias core, VREF at its floor, the floor's level while the
* bandgap and filter come up, and the bandgap's overshoot
meas tran bias_on when v(xh.xdut.xbias.yo)=0.5 rise=1
meas tran floor_on when v(vref)=1.25 rise=1
meas tran filter_on when v(xh.xdut.vfilt)=1.1 rise=1
let floor_delay_us = (floor_on - bias_on) * 1e6
let floor_from = floor_on + 0.5u
meas tran floor_v min v(vref) from=$&floor_from to=$&filter_on
meas tran vbg_peak max v(xh.xdut.vbg) from=0 to=70u
meas tran vbg_final avg v(xh.xdut.vbg) from=70u to=80u
let vbg_overshoot_pct = (vbg_peak / vbg_final - 1) * 100
echo "floor_delay_us = $&floor_delay_us"
echo "vbg_overshoot_pct = $&vbg_overshoot_pct"

* settling and the ripple tone over 100 periods; the integrals come from a
* 1 ns grid so that only the figures are printed. The window is not a whole
* number of periods, so each mean is taken out before the products, or the
* 1.5 V of VREF leaks into them
meas tran vref_40u avg v(vref) from=39.63u to=40.37u
meas tran vref_final avg v(vref) from=70u to=80u
let settle = abs(vref_40u / vref_final - 1) * 100
set settle = $&settle
set vref_final = $&vref_final
linearize v(vref) v(vrect)
let first = 72000
let last = 79374
let t = time[first,last]
let w = 2 * pi * 13.56e6
let ref = v(vref)[first,last] - mean(v(vref)[first,last])
let rail = v(vrect)[first,last] - mean(v(vrect)[first,last])
let sine = sin(w * t)
let cosine = cos(w * t)
let ref_amp = sqrt(mean(ref * sine)^2 + mean(ref * cosine)^2)
let rail_amp = sqrt(mean(rail * sine)^2 + mean(rail * cosine)^2)
let rejection = 20 * log10(rail_amp / ref_amp)
let good = abs($vref_final / 1.5 - 1) lt 0.03
let rail_pp_mv = rail_amp * 4 * 1000
echo "rail_ripple_mv = $&rail_pp_mv"
echo "settle_err_pct = $settle"
if good
  echo "rejection_db = $&rejection"
else
  echo "rejection_db = nan"
end
.endc
.end
