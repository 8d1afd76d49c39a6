zarin_vref step on the idle test pad
.include $ROOT/spice/vref_analog.spice
.include $ROOT/spice/vref_rldo.spice
.include $ROOT/benches/harness.spice
.include $ROOT/benches/started.spice
.include $ROOT/benches/enabled.spice

vsrc src 0 {vdd}

* tester drives 1 V with a 10 ns edge through 50 ohm
vtester drive 0 pwl(0 0 2u 0 2.01u 1)
rtester drive tpad 50

* gear, because the trapezoidal rule rings on the rail's 1 nH after an edge
.options method=gear

.control
* when plain iteration fails, let the fallback run the chain long enough to start
optran 1 1 1 100n 150u 0
save v(vref) v(tpad)
tran 1n 12u 0 10n
meas tran vref_high max v(vref) from=1u to=12u
meas tran vref_low min v(vref) from=1u to=12u
let pp = (vref_high - vref_low) * 1000
echo "vref_pp_mv = $&pp"
.endc
.end
