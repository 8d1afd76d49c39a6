zarin_vref bandgap at the test pad
.include $ROOT/spice/zarin_vref.spice
.include $ROOT/spice/vref_analog.spice
.include $ROOT/spice/vref_rldo.spice
.include $ROOT/benches/harness_logic.spice

* the rail ramps in 10 us and the power-on reset clears the controller, as
* the ramps bench shows. Starting from the ramp avoids an operating point of
* the whole chain with its gates, which took the transient fallback and at
* one point never finished it
vsrc src 0 pwl(0 0 10u {vdd})
vdig vdig 0 {vdig}
vdrv vdig_drv 0 {vdig}
ven en_in 0 {vdig}

* VBG frame (A5 1 E) at 10 MHz from 60 us, most significant bit first, SDI
* moving on falling edges, then four more edges
vsck sck_in 0 pulse(0 {vdig} 60.5u 2n 2n 48n 100n 20)
vsdi sdi_in 0 pwl(0 0 60.45u 0 60.452u {vdig} 60.55u {vdig} 60.552u 0 60.65u 0 60.652u {vdig}
+ 60.75u {vdig} 60.752u 0 60.95u 0 60.952u {vdig} 61.05u {vdig} 61.052u 0 61.15u 0 61.152u {vdig}
+ 61.25u {vdig} 61.252u 0 61.55u 0 61.552u {vdig} 61.95u {vdig} 61.952u 0)

* steps of a fraction of a ns for a few ns after every SCK edge, because the
* gate-level flip-flops lose their data with longer ones
vtick0 tick0 0 pulse(0 1 60.5u 0.25n 0.25n 0.25n 50n 40)
vtick1 tick1 0 pulse(0 1 60.501u 0.25n 0.25n 0.25n 50n 40)
vtick2 tick2 0 pulse(0 1 60.502u 0.25n 0.25n 0.25n 50n 40)
vtick3 tick3 0 pulse(0 1 60.503u 0.25n 0.25n 0.25n 50n 40)
rtick0 tick0 0 1k
rtick1 tick1 0 1k
rtick2 tick2 0 1k
rtick3 tick3 0 1k

xh src vrect vdig vdig_drv en_in sck_in sdi_in tpad vref zarin_harness_logic

* tester precharges the pad once the rail is up, then lets go before VBG
* mode is entered
vpre pre 0 {vpad0}
vhold hold 0 pwl(0 0 20u 0 20.001u 1 61.5u 1 61.501u 0)
shold pre tpad hold 0 tester_switch
.model tester_switch sw vt=0.5 vh=0.1 ron=1k roff=1e15

* the controller's gates make the matrix large, where KLU is faster. Gear
* because the trapezoidal rule rings on the rail's 1 nH at long steps
.options klu method=gear

.control
save v(tpad) v(xh.xdut.xanalog.vbg) v(vref) v(xh.xdut.sel_vbg)
tran 10n 220u 0 500n
meas tran sel_at when v(xh.xdut.sel_vbg)=0.8 rise=1
let sel_us = sel_at * 1e6
echo "vbg_mode_us = $&sel_us"
meas tran pad_end avg v(tpad) from=215u to=220u
meas tran vbg_end avg v(xh.xdut.xanalog.vbg) from=215u to=220u
meas tran vbg_low min v(xh.xdut.xanalog.vbg) from=61.5u to=220u
let err = abs(pad_end - vbg_end) * 1000
let dip = (vbg_end - vbg_low) * 1000
echo "vbg_dip_mv = $&dip"
echo "err_mv = $&err"
.endc
.end
