zarin_vref quiescent current
.include $ROOT/spice/zarin_vref.spice
.include $ROOT/spice/vref_analog.spice
.include $ROOT/spice/vref_rldo.spice
.include $ROOT/benches/harness_logic.spice

* the rail ramps in 10 us and the power-on reset leaves the controller idle,
* so the chain starts as it does in use and needs no operating point of its
* gates
vsrc src 0 pwl(0 0 10u {vdd})
vdig vdig 0 {vdig}
vdrv vdig_drv 0 {vdig}
ven en_in 0 {vdig}
vsck sck_in 0 0
vsdi sdi_in 0 0
xh src vrect vdig vdig_drv en_in sck_in sdi_in tpad vref zarin_harness_logic

* the controller's gates make the matrix large, where KLU is faster. Gear
* because the trapezoidal rule rings on the rail's 1 nH at long steps
.options klu method=gear

.control
save v(vref) i(vsrc) i(vdig) v(xh.xdut.sel_vbg) v(xh.xdut.sel_vref)
tran 10n 90u 0 100n
meas tran sel_vbg_max max v(xh.xdut.sel_vbg) from=20u to=90u
meas tran sel_vref_max max v(xh.xdut.sel_vref) from=20u to=90u
meas tran rail_current avg i(vsrc) from=80u to=90u
meas tran logic_current avg i(vdig) from=80u to=90u
meas tran vref_mean avg v(vref) from=80u to=90u
let iq = -(rail_current + logic_current) * 1e6
let rail_ua = -rail_current * 1e6
let idle = (sel_vbg_max lt 0.2) & (sel_vref_max lt 0.2)
let good = (abs(vref_mean / 1.5 - 1) lt 0.03) & idle
echo "rail_ua = $&rail_ua"
if good
  echo "iq_ua = $&iq"
else
  echo "iq_ua = nan"
end
.endc
.end
