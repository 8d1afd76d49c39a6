zarin_vref untrimmed reference voltage
.include $ROOT/spice/zarin_vref.spice
.include $ROOT/benches/harness.spice
.include $ROOT/benches/started.spice

vsrc src 0 {vdd}
vdig vdig 0 {vdig}
vdrv vdig_drv 0 {vdig}
ven en_in 0 {vdig}
vselbg selbg_in 0 0
vselref selref_in 0 0
xh src vrect vdig vdig_drv en_in selbg_in selref_in tpad vref zarin_harness

.control
save v(vref) v(xh.xdut.vbg) v(xh.xdut.xbandgap.inp) v(xh.xdut.xbandgap.inn)
op
let vref_op = v(vref)
let vbg_op = v(xh.xdut.vbg)
let offset = (v(xh.xdut.xbandgap.inp) - v(xh.xdut.xbandgap.inn)) * 1000
echo "vref_v = $&vref_op"
echo "vbg_v = $&vbg_op"
echo "bg_offset_mv = $&offset"
.endc
.end
