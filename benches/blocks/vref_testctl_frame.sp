vref_testctl gates, VBG frame through SCK and SDI

vdig vdig 0 {vdig}

* tester: EN and POR_N rise at 100 ns, SCK rising edges at 200 ns and every 50 ns after,
* SDI changes on falling edges with 0xA5, nibble 1 and its complement, MSB first
ven en_src 0 pwl(0 0 100n 0 102n {vdig})
vsck sck_src 0 pulse(0 {vdig} 199n 2n 2n 23n 50n 19)
vsdi sdi_src 0 pwl(0 0 175n 0 177n {vdig} 225n {vdig} 227n 0 275n 0 277n {vdig} 325n {vdig} 327n 0
+ 425n 0 427n {vdig} 475n {vdig} 477n 0 525n 0 527n {vdig} 575n {vdig} 577n 0
+ 725n 0 727n {vdig} 925n {vdig} 927n 0)
ren en_src en 50
rpor en_src por_n 50
rsck sck_src sck 50
rsdi sdi_src sdi 50

xctl sck sdi en por_n sel_vbg sel_vref vdig 0 vref_testctl

* level shifter inputs
cvbg sel_vbg 0 5f
cvref sel_vref 0 5f

.control
save v(sel_vbg) v(sel_vref) v(sck) v(vdig)
tran 0.1n 1.3u
meas tran level find v(vdig) at=10n
let half = level / 2
* frame ends on edge 16 (950 ns), VBG rises on the third edge after it (1100 ns)
meas tran vbg_gap find v(sel_vbg) at=1090n
meas tran vbg_end find v(sel_vbg) at=1250n
meas tran vref_end find v(sel_vref) at=1250n
meas tran vbg_rise trig v(sck) val=$&half rise=19 targ v(sel_vbg) val=$&half rise=1
let delay_ns = vbg_rise * 1e9
echo "sel_vbg_gap_v = $&vbg_gap"
echo "sel_vbg_v = $&vbg_end"
echo "sel_vref_v = $&vref_end"
echo "sel_vbg_delay_ns = $&delay_ns"
.endc
.end
