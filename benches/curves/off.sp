zarin_vref current with EN low
.include $ROOT/spice/zarin_vref.spice
.include $ROOT/spice/vref_analog.spice
.include $ROOT/spice/vref_rldo.spice
.include $ROOT/benches/harness_logic.spice

vsrc src 0 {vdd}
vdig vdig 0 {vdig}
vdrv vdig_drv 0 {vdig}
ven en_in 0 0
vsck sck_in 0 0
vsdi sdi_in 0 0
xh src vrect vdig vdig_drv en_in sck_in sdi_in tpad vref zarin_harness_logic

.control
save i(vsrc) i(vdig) v(vref)
tran 100n 100u
meas tran rail_current avg i(vsrc) from=80u to=100u
meas tran logic_current avg i(vdig) from=80u to=100u
meas tran vref_end avg v(vref) from=80u to=100u
let off_ua = -(rail_current + logic_current) * 1e6
echo "vref_off_v = $&vref_end"
echo "off_ua = $&off_ua"
.endc
.end
