zarin_vref digital load step waveform
.include $ROOT/spice/vref_analog.spice
.include $ROOT/spice/vref_rldo.spice
.include $ROOT/benches/harness.spice
.include $ROOT/benches/started.spice
.include $ROOT/benches/enabled.spice

vsrc src 0 {vdd}
badc vref 0 i = {iload} * max(min(v(vref) / 1.4, 1), 0)
ineighbour vrect 0 pwl(0 0.4m 5u 0.4m 5.001u 20m 35u 20m 35.001u 0.4m)

* gear, because the trapezoidal rule rings on the rail's 1 nH after an edge
.options method=gear

.control
optran 1 1 1 100n 150u 0
save v(vref) v(vrect)
tran 1n 65u 0 20n
linearize v(vref) v(vrect)
wrdata loadstep.txt v(vref) v(vrect)
meas tran vref_high max v(vref) from=1u to=65u
meas tran vref_low min v(vref) from=1u to=65u
let pp = (vref_high - vref_low) * 1000
echo "vref_pp_mv = $&pp"
.endc
.end
