zarin_vref bandgap at the test pad
.include $ROOT/spice/zarin_vref.spice
.include $ROOT/spice/vref_rldo.spice
.include $ROOT/benches/harness.spice
.include $ROOT/benches/started.spice

vsrc src 0 {vdd}
vdig vdig 0 {vdig}
vdrv vdig_drv 0 {vdig}
ven en_in 0 {vdig}
vselbg selbg_in 0 pwl(0 0 3u 0 3.001u {vdig})
vselref selref_in 0 0
xh src vrect vdig vdig_drv en_in selbg_in selref_in tpad vref zarin_harness

* tester precharges the pad, then lets go before VBG mode is entered
vpre pre 0 {vpad0}
vhold hold 0 pwl(0 1 2u 1 2.001u 0)
shold pre tpad hold 0 tester_switch
.model tester_switch sw vt=0.5 vh=0.1 ron=1k roff=1e15

.control
* when plain iteration fails, let the fallback run the chain long enough to start
optran 1 1 1 100n 150u 0
save v(tpad) v(xh.xdut.vbg) v(vref)
tran 10n 160u 0 100n
meas tran pad_end avg v(tpad) from=155u to=160u
meas tran vbg_end avg v(xh.xdut.vbg) from=155u to=160u
meas tran vbg_low min v(xh.xdut.vbg) from=3u to=160u
let err = abs(pad_end - vbg_end) * 1000
let dip = (vbg_end - vbg_low) * 1000
echo "vbg_dip_mv = $&dip"
echo "err_mv = $&err"
.endc
.end
