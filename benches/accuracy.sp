zarin_vref untrimmed reference voltage
.include $ROOT/spice/zarin_vref.spice
.include $ROOT/spice/vref_rldo.spice
.include $ROOT/benches/harness.spice
.include $ROOT/benches/started.spice
.include $ROOT/benches/enabled.spice

vsrc src 0 {vdd}

* the default reltol leaves VREF loose by about 1.5 mV
.options reltol=1e-6 vntol=1e-9

.control
* when plain iteration fails, let the fallback run the chain long enough to start
optran 1 1 1 100n 60u 0
save v(vref) v(xh.xdut.vbg) v(xh.xdut.xbandgap.inp) v(xh.xdut.xbandgap.inn)
op
let vref_op = v(vref)
let vbg_op = v(xh.xdut.vbg)
let offset = (v(xh.xdut.xbandgap.inp) - v(xh.xdut.xbandgap.inn)) * 1000
set vref_op = $&vref_op
echo "vbg_v = $&vbg_op"
echo "bg_offset_mv = $&offset"

* the fallback keeps the state where its transient stopped, so run on from
* that point and refuse it if VREF still moves by a tenth of the 45 mV window;
* the default tolerance is tight enough for that and much faster
option reltol=1e-3 vntol=1e-6
tran 100n 10u
let op_drift = abs(v(vref)[length(v(vref)) - 1] - v(vref)[0]) * 1000
echo "op_drift_mv = $&op_drift"
if op_drift lt 4.5
  echo "vref_v = $vref_op"
else
  echo "vref_v = nan"
end
.endc
.end
