vref_rldo neighbour load step
.include $ROOT/spice/vref_rldo.spice
.param iload=0

vsrc src 0 {vdd}
rsrc src mid 1
lsrc mid vrect 1n
idig vrect 0 pwl(0 0.4m 10u 0.4m 10.001u 20m 30u 20m 30.001u 0.4m)

vfilt vfilt 0 1.238
ibota ib_ota 0 1u
venrb enrb 0 0
xdut vrect 0 vrect enrb vfilt ib_ota vref vref_rldo
xcap vref 0 vref_decap
iadc vref 0 {iload}

.options method=gear
.control
save v(vref) v(vrect) v(xdut.g) v(xdut.vset)
tran 2n 50u 0 20n
meas tran vmax max v(vref) from=8u to=50u
meas tran vmin min v(vref) from=8u to=50u
meas tran vavg avg v(vref) from=5u to=10u
meas tran vdip min v(vref) from=10u to=30u
let pp = (vmax - vmin) * 1e3
let dip = (vavg - vdip) * 1e3
echo "vref_pp_mv = $&pp"
echo "dip_mv = $&dip"
echo "vref_mean_v = $&vavg"
wrdata step.txt v(vref) v(vrect)
.endc
.end
