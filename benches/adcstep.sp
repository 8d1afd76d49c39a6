zarin_vref ADC reference load switched on and off
.include $ROOT/spice/vref_analog.spice
.include $ROOT/spice/vref_rldo.spice
.include $ROOT/benches/harness.spice
.include $ROOT/benches/started.spice
.include $ROOT/benches/enabled.spice

vsrc src 0 {vdd}
ineighbour vrect 0 20m

* the SAR's reference load, resistive below 1.4 V, on at 5 us and off at 45 us with 1 ns edges
vadcon adcon 0 pwl(0 0 5u 0 5.001u 1 45u 1 45.001u 0)
badc vref 0 i = 1.5m * v(adcon) * max(min(v(vref) / 1.4, 1), 0)

* gear, because the trapezoidal rule rings on the rail's 1 nH after an edge
.options method=gear

.control
* when plain iteration fails, let the fallback run the chain long enough to start
optran 1 1 1 100n 150u 0
save v(vref)
tran 1n 85u 0 10n

meas tran before avg v(vref) from=3u to=5u
meas tran loaded avg v(vref) from=40u to=45u
meas tran unloaded avg v(vref) from=80u to=85u
meas tran low min v(vref) from=5u to=45u
meas tran high max v(vref) from=45u to=85u
let dip = (before - low) * 1000
let overshoot = (high - loaded) * 1000

* recovery: the last time VREF leaves a 0.73 mV band around its settled value
let band = 0.73m
let on_upper = loaded + band
let on_lower = loaded - band
let off_upper = unloaded + band
let off_lower = unloaded - band
* a monotonic return crosses the band on one side only, so each crossing
* starts at its edge and a measure that finds nothing keeps that value
let on_rise = 5u
let on_fall = 5u
let off_fall = 45u
let off_rise = 45u
meas tran on_rise when v(vref)=on_lower rise=last from=5u to=45u
meas tran on_fall when v(vref)=on_upper fall=last from=5u to=45u
meas tran off_fall when v(vref)=off_upper fall=last from=45u to=85u
meas tran off_rise when v(vref)=off_lower rise=last from=45u to=85u
let on_recovery = (max(on_rise, on_fall) - 5u) * 1e6
let off_recovery = (max(off_rise, off_fall) - 45u) * 1e6
echo "dip_mv = $&dip"
echo "overshoot_mv = $&overshoot"
echo "on_recovery_us = $&on_recovery"
echo "off_recovery_us = $&off_recovery"
.endc
.end
