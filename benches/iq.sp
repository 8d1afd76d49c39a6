zarin_vref quiescent current
.include $ROOT/spice/zarin_vref.spice
.include $ROOT/spice/vref_rldo.spice
.include $ROOT/benches/harness.spice
.include $ROOT/benches/started.spice
.include $ROOT/benches/enabled.spice

vsrc src 0 {vdd}

.control
* when plain iteration fails, let the fallback run the chain long enough to start
optran 1 1 1 100n 150u 0
save v(vref) i(vsrc) i(vdig)
tran 10n 30u 0 100n
meas tran rail_current avg i(vsrc) from=20u to=30u
meas tran logic_current avg i(vdig) from=20u to=30u
meas tran vref_mean avg v(vref) from=20u to=30u
let iq = -(rail_current + logic_current) * 1e6
let rail_ua = -rail_current * 1e6
let good = abs(vref_mean / 1.5 - 1) lt 0.03
echo "rail_ua = $&rail_ua"
if good
  echo "iq_ua = $&iq"
else
  echo "iq_ua = nan"
end
.endc
.end
