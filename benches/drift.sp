zarin_vref temperature drift
.include $ROOT/spice/vref_analog.spice
.include $ROOT/spice/vref_rldo.spice
.include $ROOT/benches/harness.spice
.include $ROOT/benches/started.spice
.include $ROOT/benches/enabled.spice

* rail flat at vdd, or a 10 us ramp from zero when a point is restarted
.param restart=0
vsrc src 0 pwl(0 {vdd * (1 - restart)} 10u {vdd})
badc vref 0 i = {iload} * max(min(v(vref) / 1.4, 1), 0)

* the operating point comes from source stepping (gmin stepping fails on the
* bandgap's 8x emitter and only costs time); where that fails too, the
* fallback runs the chain long enough to start
.control
optran 1 0 1 500n 60u 0
save v(vref) v(xh.xdut.vbg)

* a fresh operating point at each temperature, because a dc sweep carried
* the previous point's solution along and landed VREF a few mV off. Each
* point is run on for 10 us and read where the run ends. A point is refused
* if VREF still moves by a tenth of the 7.6 mV that the drift limit allows
* over 0 to 85 C, or if VBG is outside 1.17 to 1.31 V (the bandgap's low
* state after source stepping sits near 0.45 V, with VREF on the RLDO floor)
set vmin = 10
set vmax = 0
set worst_drift = 0
set ramp_starts = 0
set refused = 0
foreach celsius 0 5 10 15 20 25 30 35 40 45 50 55 60 65 70 75 80 85
  option temp = $celsius
  tran 1u 10u 0 1u
  let last = length(v(vref)) - 1
  let vnow = v(vref)[last]
  let vbg_now = v(xh.xdut.vbg)[last]
  let moved = abs(vnow - v(vref)[0]) * 1000
  let good = (moved lt 0.76) & (vbg_now gt 1.17) & (vbg_now lt 1.31)

  * a refused point starts again from its rail ramp at the same temperature
  * and is read over the last 10 us of the run
  if good eq 0
    let count = $ramp_starts + 1
    set ramp_starts = "$&count"
    alterparam restart = 1
    reset
    save v(vref) v(xh.xdut.vbg)
    option temp = $celsius
    tran 100n 70u 0 100n
    let last = length(v(vref)) - 1
    let vnow = v(vref)[last]
    let vbg_now = v(xh.xdut.vbg)[last]
    let vref_60u = vnow + 1
    meas tran vref_60u find v(vref) at=60u
    let moved = abs(vnow - vref_60u) * 1000
    let good = (moved lt 0.76) & (vbg_now gt 1.17) & (vbg_now lt 1.31)
    alterparam restart = 0
    reset
    optran 1 0 1 500n 60u 0
    save v(vref) v(xh.xdut.vbg)
  end

  if good eq 0
    set refused = 1
  end
  if vnow lt $vmin
    set vmin = "$&vnow"
  end
  if vnow gt $vmax
    set vmax = "$&vnow"
  end
  if moved gt $worst_drift
    set worst_drift = "$&moved"
  end
end

let low = $vmin
let high = $vmax
let tc = (high - low) / ((high + low) / 2 * 85) * 1e6
let worst_drift = $worst_drift
echo "ramp_starts = $ramp_starts"
echo "vref_min_v = $&low"
echo "vref_max_v = $&high"
echo "op_drift_mv = $&worst_drift"
if (abs(high / 1.5 - 1) lt 0.03) & (abs(low / 1.5 - 1) lt 0.03) & ($refused eq 0)
  echo "tc_ppm = $&tc"
else
  echo "tc_ppm = nan"
end
.endc
.end
