zarin_vref start-up from the rail ramp
.include $ROOT/spice/vref_analog.spice
.include $ROOT/spice/vref_rldo.spice
.include $ROOT/benches/harness.spice

.param fripple=13.56meg tramp=10u
brect src 0 v = min(time/tramp, 1) * ({vdd} + 50m * sin(2*pi*fripple*time))
vdig vdig 0 {vdig}
vdrv vdig_drv 0 {vdig}
ven en_in 0 {vdig}
vselbg selbg_in 0 0
vselref selref_in 0 0
xh src vrect vdig vdig_drv en_in selbg_in selref_in tpad vref zarin_harness
bneighbour vrect 0 i = 20m * max(min(v(vrect) / 1.5, 1), 0)
badc vref 0 i = {iload} * max(min(v(vref) / 1.4, 1), 0)

.tran 1n 60u 0 3n

.control
save v(vref) v(vrect) v(xh.xdut.vbg) v(xh.xdut.vfilt)
run
let step = 20n
linearize v(vref) v(vrect) v(xh.xdut.vbg) v(xh.xdut.vfilt)
wrdata startup.txt v(vrect) v(vref) v(xh.xdut.vbg) v(xh.xdut.vfilt)
meas tran vref_40u avg v(vref) from=39.63u to=40.37u
echo "vref_40u_v = $&vref_40u"
.endc
.end
