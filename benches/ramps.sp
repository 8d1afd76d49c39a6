zarin_vref start-up from rail ramps, enable pulse and late logic supply
.include $ROOT/spice/zarin_vref.spice
.include $ROOT/spice/vref_rldo.spice
.include $ROOT/benches/harness.spice

.param trail={ramp} tdig={vdig_delay} tpulse={en_pulse}
.param ten={max(trail, tdig) + 60u}
.param tend={ten + tpulse + 70u}
.param tmax={trail > 100u ? 200n : 50n}

vsrc src 0 pwl(0 0 {trail} {vdd})
bvdig vdig 0 v = {vdig} * max(min((time - tdig) / 1u, 1), 0)

* EN tied to VDIG except for the pulse, both selects high until VDIG has been
* up for 3 us, as from a controller that powers up unreset
ben en_in 0 v = v(vdig) * (1 - max(min((time - ten) / 1n, 1), 0) + max(min((time - ten - tpulse) / 1n, 1), 0))
bsel sel_in 0 v = v(vdig) * (1 - max(min((time - tdig - 3u) / 1n, 1), 0))
xh src vrect vdig vdig en_in sel_in sel_in tpad vref zarin_harness

.tran 10n {tend} 0 {tmax}

.control
save v(vref) v(vrect)
run
let tstop = time[length(time) - 1]
let tfrom = tstop - 5u
meas tran vref_end avg v(vref) from=$&tfrom to=$&tstop
meas tran vref_peak max v(vref)
echo "vref_v = $&vref_end"
echo "vmax_1v8_v = $&vref_peak"
.endc
.end
