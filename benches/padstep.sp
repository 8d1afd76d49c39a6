zarin_vref step on the idle test pad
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

* tester drives 1 V with a 10 ns edge through 50 ohm
vtester drive 0 pwl(0 0 2u 0 2.01u 1)
rtester drive tpad 50

.control
save v(vref) v(tpad)
tran 1n 12u 0 10n
meas tran vref_high max v(vref) from=1u to=12u
meas tran vref_low min v(vref) from=1u to=12u
let pp = (vref_high - vref_low) * 1000
echo "vref_pp_mv = $&pp"
.endc
.end
