zarin_vref bandgap at the test pad
.include $ROOT/spice/zarin_vref.spice
.include $ROOT/spice/vref_analog.spice
.include $ROOT/spice/vref_rldo.spice
.include $ROOT/benches/harness_logic.spice
.include $ROOT/benches/started_logic.spice

vsrc src 0 {vdd}
vdig vdig 0 {vdig}
vdrv vdig_drv 0 {vdig}
ven en_in 0 {vdig}

* the controller's registers start from their reset state, which the ramps
* bench shows the power-on reset reaching, and the tester clocks a VBG frame
* (A5 1 E) at 10 MHz, most significant bit first, SDI moving on falling
* edges, then four more edges
.nodeset v(xh.xdut.xctl.mode_0_)=0 v(xh.xdut.xctl.mode_1_)=0 v(xh.xdut.xctl.active_0_)=0
+ v(xh.xdut.xctl.active_1_)=0 v(xh.xdut.xctl.gap_0_)=0 v(xh.xdut.xctl.gap_1_)=0
vsck sck_in 0 pulse(0 {vdig} 500n 2n 2n 48n 100n 20)
vsdi sdi_in 0 pwl(0n 0 450n 0 452n {vdig} 550n {vdig} 552n 0 650n 0 652n {vdig} 750n {vdig}
+ 752n 0 950n 0 952n {vdig} 1050n {vdig} 1052n 0 1150n 0 1152n {vdig} 1250n {vdig}
+ 1252n 0 1550n 0 1552n {vdig} 1950n {vdig} 1952n 0)

* steps of a fraction of a ns for a few ns after every SCK edge, because the
* gate-level flip-flops lose their data with longer ones
vtick0 tick0 0 pulse(0 1 500n 0.25n 0.25n 0.25n 50n 40)
vtick1 tick1 0 pulse(0 1 501n 0.25n 0.25n 0.25n 50n 40)
vtick2 tick2 0 pulse(0 1 502n 0.25n 0.25n 0.25n 50n 40)
vtick3 tick3 0 pulse(0 1 503n 0.25n 0.25n 0.25n 50n 40)
rtick0 tick0 0 1k
rtick1 tick1 0 1k
rtick2 tick2 0 1k
rtick3 tick3 0 1k

xh src vrect vdig vdig_drv en_in sck_in sdi_in tpad vref zarin_harness_logic

* tester precharges the pad, then lets go before VBG mode is entered
vpre pre 0 {vpad0}
vhold hold 0 pwl(0 1 2u 1 2.001u 0)
shold pre tpad hold 0 tester_switch
.model tester_switch sw vt=0.5 vh=0.1 ron=1k roff=1e15

* the controller's gates make the matrix large, where KLU is faster
.options klu

.control
* when plain iteration fails, let the fallback run the chain long enough to start
optran 1 1 1 100n 150u 0
save v(tpad) v(xh.xdut.xanalog.vbg) v(vref) v(xh.xdut.sel_vbg)
tran 10n 160u 0 100n
meas tran sel_at when v(xh.xdut.sel_vbg)=0.8 rise=1
let sel_us = sel_at * 1e6
echo "vbg_mode_us = $&sel_us"
meas tran pad_end avg v(tpad) from=155u to=160u
meas tran vbg_end avg v(xh.xdut.xanalog.vbg) from=155u to=160u
meas tran vbg_low min v(xh.xdut.xanalog.vbg) from=2u to=160u
let err = abs(pad_end - vbg_end) * 1000
let dip = (vbg_end - vbg_low) * 1000
echo "vbg_dip_mv = $&dip"
echo "err_mv = $&err"
.endc
.end
