zarin_vref untrimmed reference voltage
.include $ROOT/spice/vref_analog.spice
.include $ROOT/spice/vref_rldo.spice
.include $ROOT/benches/harness.spice
.include $ROOT/benches/started.spice
.include $ROOT/benches/enabled.spice

* rail flat at vdd, or a 10 us ramp from zero when the sample is restarted
.param restart=0
vsrc src 0 pwl(0 {vdd * (1 - restart)} 10u {vdd})

* the operating point comes from source stepping (gmin stepping fails on the
* bandgap's 8x emitter and the first iteration does not converge on this
* chain); where that fails too, the fallback runs the chain long enough to
* start
.control
optran 0 0 1 500n 60u 0
save v(vref) v(xh.xdut.vbg) v(xh.xdut.xbandgap.inp) v(xh.xdut.xbandgap.inn)

* run on from the operating point for 10 us and read the figures where the
* run ends. The point is refused if VREF still moves by a tenth of the 45 mV
* window, or if VBG is outside 1.17 to 1.31 V: source stepping can end with
* the bandgap in its low state (VBG near 0.45 V), where VREF sits on the
* RLDO floor and hardly moves
tran 1u 10u 0 1u
let last = length(v(vref)) - 1
let vref_end = v(vref)[last]
let vbg_end = v(xh.xdut.vbg)[last]
let offset = (v(xh.xdut.xbandgap.inp)[last] - v(xh.xdut.xbandgap.inn)[last]) * 1000
let op_drift = abs(vref_end - v(vref)[0]) * 1000
let good = (op_drift lt 4.5) & (vbg_end gt 1.17) & (vbg_end lt 1.31)
set ramp_start = 0

* a refused point starts again from its rail ramp in the same run, so the
* sample keeps its mismatch, and is read over the last 10 us of the run
if good eq 0
  set ramp_start = 1
  alterparam restart = 1
  reset
  save v(vref) v(xh.xdut.vbg) v(xh.xdut.xbandgap.inp) v(xh.xdut.xbandgap.inn)
  tran 100n 70u 0 100n
  let last = length(v(vref)) - 1
  let vref_end = v(vref)[last]
  let vbg_end = v(xh.xdut.vbg)[last]
  let offset = (v(xh.xdut.xbandgap.inp)[last] - v(xh.xdut.xbandgap.inn)[last]) * 1000
  let vref_60u = vref_end + 1
  meas tran vref_60u find v(vref) at=60u
  let op_drift = abs(vref_end - vref_60u) * 1000
  let good = (op_drift lt 4.5) & (vbg_end gt 1.17) & (vbg_end lt 1.31)
end

echo "ramp_start = $ramp_start"
echo "vbg_v = $&vbg_end"
echo "bg_offset_mv = $&offset"
echo "op_drift_mv = $&op_drift"
if good
  echo "vref_v = $&vref_end"
else
  echo "vref_v = nan"
end
.endc
.end
