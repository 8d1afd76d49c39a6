zarin_vref rail rejection against frequency
.include $ROOT/spice/vref_analog.spice
.include $ROOT/spice/vref_rldo.spice
.include $ROOT/benches/harness.spice
.include $ROOT/benches/started.spice
.include $ROOT/benches/enabled.spice

vsrc src 0 dc {vdd} ac 1
ineighbour vrect 0 20m
badc vref 0 i = {iload} * max(min(v(vref) / 1.4, 1), 0)

.control
optran 1 0 1 100n 150u 0
save v(vref) v(vrect)
op
let vref_op = v(vref)
echo "vref_op_v = $&vref_op"
ac dec 20 1k 100meg
let rejection = vdb(vrect) - vdb(vref)
wrdata rejection.txt rejection
meas ac rej_13m56 find rejection at=13.56meg
echo "rej_13m56_db = $&rej_13m56"
.endc
.end
