zarin_vref digital load step
.include $ROOT/spice/vref_analog.spice
.include $ROOT/spice/vref_rldo.spice
.include $ROOT/benches/harness.spice
.include $ROOT/benches/started.spice
.include $ROOT/benches/enabled.spice

vsrc src 0 {vdd}
badc vref 0 i = {iload} * max(min(v(vref) / 1.4, 1), 0)

* neighbour steps with 1 ns edges and holds each level for 30 us, well past
* the bias filters and the outer loop. The step waits 15 us, because VREF
* can start from source stepping about 0.1 mV off and takes about 5 us to
* settle
ineighbour vrect 0 pwl(0 0.4m 15u 0.4m 15.001u 20m 45u 20m 45.001u 0.4m)

* gear, because the trapezoidal rule rings on the rail's 1 nH and its
* capacitance after the 1 ns edge (9.5 mV on the rail at ss, a quarter of
* it still there 30 us later) and adds that to the disturbance
.options method=gear

.control
* when plain iteration fails, step the sources and then let the fallback run
* the chain long enough to start; gmin stepping is skipped because it drives
* the filter's res_xhigh_po so far that its voltage coefficient overflows
optran 1 0 1 100n 150u 0
save v(vref) v(vrect)
tran 1n 75u 0 20n
meas tran vref_start avg v(vref) from=13u to=15u
meas tran vref_high max v(vref) from=11u to=75u
meas tran vref_low min v(vref) from=11u to=75u
meas tran rail_low min v(vrect) from=11u to=75u

* the rail's own ringing late in the 20 mA level, where it should be flat
meas tran rail_late_high max v(vrect) from=25u to=44u
meas tran rail_late_low min v(vrect) from=25u to=44u
let rail_ringing = (rail_late_high - rail_late_low) * 1000
echo "rail_ringing_mv = $&rail_ringing"
let pp = (vref_high - vref_low) * 1000
let dip = (vref_start - vref_low) * 1000
* the operating point may come from the fallback's transient, so VREF must
* hold still before the step, within a tenth of the 0.9 mV limit
meas tran vref_early find v(vref) at=11u
meas tran vref_late find v(vref) at=15u
let op_drift = abs(vref_late - vref_early) * 1000
echo "op_drift_mv = $&op_drift"
let good = (abs(vref_start / 1.5 - 1) lt 0.03) & (op_drift lt 0.09)
if good
  echo "vref_pp_mv = $&pp"
  echo "dip_mv = $&dip"
else
  echo "vref_pp_mv = nan"
  echo "dip_mv = nan"
end
.endc
.end
