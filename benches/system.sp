zarin_vref whole chain from a rail ramp with ripple
.include $ROOT/spice/zarin_vref.spice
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

* quadrature products for the ripple tone
bvs vs 0 v = v(vref) * sin(2*pi*fripple*time)
bvc vc 0 v = v(vref) * cos(2*pi*fripple*time)
brs rs 0 v = v(vrect) * sin(2*pi*fripple*time)
brc rc 0 v = v(vrect) * cos(2*pi*fripple*time)

.tran 1n 110u 0 3n

.control
save v(vref) v(vrect) v(vs) v(vc) v(rs) v(rc)
run
meas tran vref_40u avg v(vref) from=39.63u to=40.37u
meas tran vref_final avg v(vref) from=100u to=110u
meas tran ref_s integ v(vs) from=102u to=109.3746u
meas tran ref_c integ v(vc) from=102u to=109.3746u
meas tran rail_s integ v(rs) from=102u to=109.3746u
meas tran rail_c integ v(rc) from=102u to=109.3746u
let ref_amp = sqrt(ref_s^2 + ref_c^2)
let rail_amp = sqrt(rail_s^2 + rail_c^2)
let rejection = 20 * log10(rail_amp / ref_amp)
let settle = abs(vref_40u / vref_final - 1) * 100
let good = abs(vref_final / 1.5 - 1) lt 0.03
let rail_pp_mv = rail_amp * 2 / 7.3746u * 2 * 1000
echo "vref_final_v = $&vref_final"
echo "rail_ripple_mv = $&rail_pp_mv"
echo "settle_err_pct = $&settle"
if good
  echo "rejection_db = $&rejection"
else
  echo "rejection_db = nan"
end
.endc
.end
