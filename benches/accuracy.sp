zarin_vref untrimmed reference voltage
.include $ROOT/spice/vref_analog.spice
.include $ROOT/spice/vref_rldo.spice
.include $ROOT/benches/harness.spice
.include $ROOT/benches/started.spice
.include $ROOT/benches/enabled.spice

vsrc src 0 {vdd}

* the operating point comes from source stepping (gmin stepping fails on the
* bandgap's 8x emitter and only costs time); where that fails too, the
* fallback runs the chain long enough to start
.control
optran 1 0 1 100n 60u 0
save v(vref) v(xh.xdut.vbg) v(xh.xdut.xbandgap.inp) v(xh.xdut.xbandgap.inn)

* run on from the operating point for 10 us, read the figures where the run
* ends, and refuse the point if VREF still moves by a tenth of the 45 mV window
tran 100n 10u
let last = length(v(vref)) - 1
let vref_end = v(vref)[last]
let vbg_end = v(xh.xdut.vbg)[last]
let offset = (v(xh.xdut.xbandgap.inp)[last] - v(xh.xdut.xbandgap.inn)[last]) * 1000
let op_drift = abs(vref_end - v(vref)[0]) * 1000
echo "vbg_v = $&vbg_end"
echo "bg_offset_mv = $&offset"
echo "op_drift_mv = $&op_drift"
if op_drift lt 4.5
  echo "vref_v = $&vref_end"
else
  echo "vref_v = nan"
end
.endc
.end
