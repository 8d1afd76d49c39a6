zarin_vref quiescent current
.include $ROOT/spice/zarin_vref.spice
.include $ROOT/spice/vref_analog.spice
.include $ROOT/spice/vref_rldo.spice
.include $ROOT/benches/harness_logic.spice
.include $ROOT/benches/started_logic.spice

vsrc src 0 {vdd}
vdig vdig 0 {vdig}
vdrv vdig_drv 0 {vdig}
ven en_in 0 {vdig}

* a VBG frame (A5 1 E) and an IDLE frame (A5 0 F) back to back at 10 MHz
* leave the controller idle from any state that its registers took at the
* operating point
vsck sck_in 0 pulse(0 {vdig} 500n 2n 2n 48n 100n 36)
vsdi sdi_in 0 pwl(0n 0 450n 0 452n {vdig} 550n {vdig} 552n 0 650n 0 652n {vdig} 750n {vdig}
+ 752n 0 950n 0 952n {vdig} 1050n {vdig} 1052n 0 1150n 0 1152n {vdig} 1250n {vdig}
+ 1252n 0 1550n 0 1552n {vdig} 1950n {vdig} 1952n 0 2050n 0 2052n {vdig} 2150n {vdig}
+ 2152n 0 2250n 0 2252n {vdig} 2350n {vdig} 2352n 0 2550n 0 2552n {vdig} 2650n {vdig}
+ 2652n 0 2750n 0 2752n {vdig} 2850n {vdig} 2852n 0 3250n 0 3252n {vdig} 3650n {vdig}
+ 3652n 0)
xh src vrect vdig vdig_drv en_in sck_in sdi_in tpad vref zarin_harness_logic

* steps of a fraction of a ns for a few ns after every SCK edge, because the
* gate-level flip-flops lose their data with longer ones
vtick0 tick0 0 pulse(0 1 500n 0.25n 0.25n 0.25n 50n 72)
vtick1 tick1 0 pulse(0 1 501n 0.25n 0.25n 0.25n 50n 72)
vtick2 tick2 0 pulse(0 1 502n 0.25n 0.25n 0.25n 50n 72)
vtick3 tick3 0 pulse(0 1 503n 0.25n 0.25n 0.25n 50n 72)
rtick0 tick0 0 1k
rtick1 tick1 0 1k
rtick2 tick2 0 1k
rtick3 tick3 0 1k

* the controller's gates make the matrix large, where KLU is faster
.options klu

.control
* when plain iteration fails, let the fallback run the chain long enough to start
optran 1 1 1 100n 150u 0
save v(vref) i(vsrc) i(vdig) v(xh.xdut.sel_vbg) v(xh.xdut.sel_vref)
tran 10n 30u 0 100n
meas tran sel_vbg_max max v(xh.xdut.sel_vbg) from=20u to=30u
meas tran sel_vref_max max v(xh.xdut.sel_vref) from=20u to=30u
meas tran rail_current avg i(vsrc) from=20u to=30u
meas tran logic_current avg i(vdig) from=20u to=30u
meas tran vref_mean avg v(vref) from=20u to=30u
let iq = -(rail_current + logic_current) * 1e6
let rail_ua = -rail_current * 1e6
let idle = (sel_vbg_max lt 0.2) & (sel_vref_max lt 0.2)
let good = (abs(vref_mean / 1.5 - 1) lt 0.03) & idle
echo "rail_ua = $&rail_ua"
if good
  echo "iq_ua = $&iq"
else
  echo "iq_ua = nan"
end
.endc
.end
