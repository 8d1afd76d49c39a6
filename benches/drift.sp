zarin_vref temperature drift
.include $ROOT/spice/zarin_vref.spice
.include $ROOT/benches/harness.spice
.include $ROOT/benches/started.spice
.include $ROOT/benches/enabled.spice

vsrc src 0 {vdd}
badc vref 0 i = {iload} * max(min(v(vref) / 1.4, 1), 0)

* the default reltol leaves VREF loose by about 1.5 mV, a fifth of the drift budget
.options reltol=1e-6 vntol=1e-9

.control
* when plain iteration fails, let the fallback run the chain long enough to start
optran 1 1 1 100n 150u 0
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
