zarin_vref supply current of each block
.include $ROOT/spice/zarin_vref.spice
.include $ROOT/spice/vref_rldo.spice
.include $ROOT/benches/harness_logic.spice

* the analog level of spice/vref_analog.spice with an ammeter in each
* block's supply; the bandgap and the decoupling are supplied from VREF,
* so their current is also part of the RLDO's rail current
.subckt vref_analog VRECT VSS VDIG EN SEL_VBG SEL_VREF TPAD VREF PORB
vshift_en VRECT rail_shift_en 0
vshift_vbg VRECT rail_shift_vbg 0
vshift_vref VRECT rail_shift_vref 0
vbias VRECT rail_bias 0
vrldo VRECT rail_rldo 0
vmux VRECT rail_mux 0
vbandgap VREF ref_bandgap 0
vdecap VREF ref_decap 0
xshift_en rail_shift_en VDIG VSS EN ENR ENRB PORB vref_lshift
xshift_vbg rail_shift_vbg VDIG VSS SEL_VBG SELR_VBG SELR_VBG_B PORB_VBG vref_lshift
xshift_vref rail_shift_vref VDIG VSS SEL_VREF SELR_VREF SELR_VREF_B PORB_VREF vref_lshift
xbias rail_bias VSS ENR ENRB IB_BG IB_OTA vref_bias
xbandgap ref_bandgap VSS IB_BG VBG vref_bandgap
xfilter VBG VFILT VSS vref_filter
xrldo rail_rldo VSS ENR ENRB VFILT IB_OTA VREF vref_rldo
xdecap ref_decap VSS vref_decap
xmux rail_mux VSS SELR_VBG SELR_VREF VBG VREF TPAD vref_testmux
.ends vref_analog

* started from a 10 us rail ramp with the controller idle, as in the
* quiescent bench
vsrc src 0 pwl(0 0 10u {vdd})
vdig vdig 0 {vdig}
vdrv vdig_drv 0 {vdig}
ven en_in 0 {vdig}
vsck sck_in 0 0
vsdi sdi_in 0 0
xh src vrect vdig vdig_drv en_in sck_in sdi_in tpad vref zarin_harness_logic

* the SAR's reference load, through an ammeter so that the totals leave it out
vload vref adc 0
badc adc 0 i = {iload} * max(min(v(adc) / 1.4, 1), 0)

* the controller's gates make the matrix large, where KLU is faster. Gear
* because the trapezoidal rule rings on the rail's 1 nH at long steps
.options klu method=gear

.control
save v(vref) i(vsrc) i(vdig) i(v.xh.xdut.xanalog.vshift_en) i(v.xh.xdut.xanalog.vshift_vbg)
+ i(v.xh.xdut.xanalog.vshift_vref) i(v.xh.xdut.xanalog.vbias) i(v.xh.xdut.xanalog.vrldo)
+ i(v.xh.xdut.xanalog.vmux) i(v.xh.xdut.xanalog.vbandgap) i(v.xh.xdut.xanalog.vdecap) i(vload)
tran 10n 90u 0 100n
meas tran vref_mean avg v(vref) from=80u to=90u
meas tran rail avg i(vsrc) from=80u to=90u
meas tran logic avg i(vdig) from=80u to=90u
meas tran shift_en avg i(v.xh.xdut.xanalog.vshift_en) from=80u to=90u
meas tran shift_vbg avg i(v.xh.xdut.xanalog.vshift_vbg) from=80u to=90u
meas tran shift_vref avg i(v.xh.xdut.xanalog.vshift_vref) from=80u to=90u
meas tran bias avg i(v.xh.xdut.xanalog.vbias) from=80u to=90u
meas tran rldo avg i(v.xh.xdut.xanalog.vrldo) from=80u to=90u
meas tran mux avg i(v.xh.xdut.xanalog.vmux) from=80u to=90u
meas tran bandgap avg i(v.xh.xdut.xanalog.vbandgap) from=80u to=90u
meas tran decap avg i(v.xh.xdut.xanalog.vdecap) from=80u to=90u
meas tran load avg i(vload) from=80u to=90u

* the RLDO's own share is its rail current less what it passes on to VREF's
* loads
let total_ua = -(rail + logic + load) * 1e6
let load_ua = load * 1e6
let logic_ua = -logic * 1e6
let shifters_ua = (shift_en + shift_vbg + shift_vref) * 1e6
let bias_ua = bias * 1e6
let bandgap_ua = bandgap * 1e6
let decap_ua = decap * 1e6
let rldo_ua = (rldo - bandgap - decap - load) * 1e6
let mux_ua = mux * 1e6
if abs(vref_mean / 1.5 - 1) lt 0.03
  echo "total_ua = $&total_ua"
  echo "load_ua = $&load_ua"
  echo "bias_ua = $&bias_ua"
  echo "shifters_ua = $&shifters_ua"
  echo "bandgap_ua = $&bandgap_ua"
  echo "rldo_ua = $&rldo_ua"
  echo "decap_ua = $&decap_ua"
  echo "mux_ua = $&mux_ua"
  echo "logic_ua = $&logic_ua"
else
  echo "total_ua = nan"
end
.endc
.end
