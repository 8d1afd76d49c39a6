zarin_vref start-up from rail ramps, enable pulse and late logic supply
.include $ROOT/spice/zarin_vref.spice
.include $ROOT/spice/vref_analog.spice
.include $ROOT/spice/vref_rldo.spice
.include $ROOT/benches/harness_logic.spice

.param trail={ramp} tdig={vdig_delay} tpulse={en_pulse}
.param ten={max(trail, tdig) + 60u}
.param tend={tpulse > 0 ? ten + tpulse + 70u : ten}
.param tmax={trail > 100u ? 1u : 200n}

vsrc src 0 pwl(0 0 {trail} {vdd})
vdig vdig 0 pwl(0 0 {tdig + 1n} 0 {tdig + 1u} {vdig})

* EN tied to VDIG except for the pulse, SCK and SDI idle, and nothing resets
* the controller but its own power-on reset
ben en_in 0 v = v(vdig) * (1 - max(min((time - ten) / 1n, 1), 0) + max(min((time - ten - tpulse) / 1n, 1), 0))
vsck sck_in 0 0
vsdi sdi_in 0 0
xh src vrect vdig vdig en_in sck_in sdi_in tpad vref zarin_harness_logic

.tran 10n {tend} 0 {tmax}

* the controller's gates make the matrix large, where KLU is faster. The
* steps stay trapezoidal, because no edge here excites the rail's 1 nH. The
* truncation-error tolerance is tightened from 7 to 1, because on the 1 ms
* ramp a 1 us step across the start-up threw the filter's res_xhigh_po into
* its false solution of hundreds of volts, and VREF ended above the rail
.options klu trtol=1

.control
save v(vref) v(vrect) v(vdig) v(xh.xdut.sel_vbg) v(xh.xdut.sel_vref)
run
let tstop = time[length(time) - 1]
let tfrom = tstop - 5u
meas tran vref_end avg v(vref) from=$&tfrom to=$&tstop
meas tran vref_peak max v(vref)
echo "vref_v = $&vref_end"
echo "vmax_1v8_v = $&vref_peak"

* the selects once the controller's supply is up
meas tran vdig_up when v(vdig)=1.5 rise=1
let tlogic = vdig_up + 1u
meas tran sel_vbg_max max v(xh.xdut.sel_vbg) from=$&tlogic to=$&tstop
meas tran sel_vref_max max v(xh.xdut.sel_vref) from=$&tlogic to=$&tstop
let sel_max = sel_vbg_max
if sel_vref_max gt sel_max
  let sel_max = sel_vref_max
end
echo "select_max_v = $&sel_max"
.endc
.end
