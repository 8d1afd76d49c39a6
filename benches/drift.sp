zarin_vref temperature drift
.include $ROOT/spice/vref_analog.spice
.include $ROOT/spice/vref_rldo.spice
.include $ROOT/benches/harness.spice
.include $ROOT/benches/started.spice
.include $ROOT/benches/enabled.spice

vsrc src 0 {vdd}
badc vref 0 i = {iload} * max(min(v(vref) / 1.4, 1), 0)

* the operating point comes from source stepping (gmin stepping fails on the
* bandgap's 8x emitter and only costs time); where that fails too, the
* fallback runs the chain long enough to start
.control
optran 1 0 1 100n 60u 0
save v(vref)

* a fresh operating point at each temperature, because a dc sweep carried
* the previous point's solution along and landed VREF a few mV off; each
* point is run on for 10 us and read where the run ends, and the run is
* refused if VREF still moves by a tenth of the 7.6 mV that the drift limit
* allows over 0 to 85 C
set vmin = 10
set vmax = 0
set worst_drift = 0
foreach celsius 0 5 10 15 20 25 30 35 40 45 50 55 60 65 70 75 80 85
  option temp = $celsius
  tran 100n 10u
  let vnow = v(vref)[length(v(vref)) - 1]
  if vnow lt $vmin
    set vmin = "$&vnow"
  end
  if vnow gt $vmax
    set vmax = "$&vnow"
  end
  let moved = abs(vnow - v(vref)[0]) * 1000
  if moved gt $worst_drift
    set worst_drift = "$&moved"
  end
end

let low = $vmin
let high = $vmax
let tc = (high - low) / ((high + low) / 2 * 85) * 1e6
let worst_drift = $worst_drift
echo "vref_min_v = $&low"
echo "vref_max_v = $&high"
echo "op_drift_mv = $&worst_drift"
if (abs(high / 1.5 - 1) lt 0.03) & (abs(low / 1.5 - 1) lt 0.03) & (worst_drift lt 0.76)
  echo "tc_ppm = $&tc"
else
  echo "tc_ppm = nan"
end
.endc
.end
