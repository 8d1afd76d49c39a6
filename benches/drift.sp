zarin_vref temperature drift
.include $ROOT/spice/zarin_vref.spice
.include $ROOT/benches/harness.spice
.include $ROOT/benches/started.spice

vsrc src 0 {vdd}
vdig vdig 0 {vdig}
vdrv vdig_drv 0 {vdig}
ven en_in 0 {vdig}
vselbg selbg_in 0 0
vselref selref_in 0 0
xh src vrect vdig vdig_drv en_in selbg_in selref_in tpad vref zarin_harness
badc vref 0 i = {iload} * max(min(v(vref) / 1.4, 1), 0)

.control
save v(vref)
dc temp 0 85 5
let vmax = vecmax(v(vref))
let vmin = vecmin(v(vref))
let vmean = mean(v(vref))
let tc = (vmax - vmin) / (vmean * 85) * 1e6
let good = (abs(vmax / 1.5 - 1) lt 0.03) & (abs(vmin / 1.5 - 1) lt 0.03)
echo "vref_min_v = $&vmin"
echo "vref_max_v = $&vmax"
if good
  echo "tc_ppm = $&tc"
else
  echo "tc_ppm = nan"
end
.endc
.end
