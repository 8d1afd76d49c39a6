vref_rldo start-up, floor and disable
.include $ROOT/spice/vref_rldo.spice
.param iload=0

vsrc src 0 pwl(0 0 10u {vdd})
rsrc src mid 1
lsrc mid vrect 1n
idig vrect 0 pwl(0 0 10u 20m)

ven en 0 pwl(0 1 100u 1 100.01u 0)
benr enr 0 v = v(vrect) * v(en)
benrb enrb 0 v = v(vrect) * (1 - v(en))
vfset vfs 0 pwl(0 0 50u 0 50.1u 1.238)
rfilt vfs vfilt 2.3k
cfilt vfilt 0 1n
ibota ib_ota 0 pwl(0 0 9u 0 9.5u 1u 100u 1u 100.01u 0)
xdut vrect 0 enr enrb vfilt ib_ota vref vref_rldo
xcap vref 0 vref_decap
radc vref 0 {iload > 0 ? 1.5 / iload : 1g}

.control
save v(vref) v(vrect) v(vfilt) v(xdut.vset) v(xdut.g)
tran 10n 150u 0 50n uic
meas tran vfloor avg v(vref) from=45u to=49u
meas tran vfinal avg v(vref) from=95u to=99u
meas tran voff avg v(vref) from=145u to=150u
let over = v(vref) - v(vrect)
meas tran over_max max over from=0 to=150u
meas tran vref_peak max v(vref) from=0 to=150u
echo "floor_v = $&vfloor"
echo "vref_v = $&vfinal"
echo "vref_off_v = $&voff"
echo "vref_over_rail_v = $&over_max"
wrdata start.txt v(vref) v(vrect) v(xdut.vset) v(xdut.g)
.endc
.end
