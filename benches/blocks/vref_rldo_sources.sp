vref_rldo sources: the bias cell's ota line and the level shifter's enable outputs as the RLDO sees them

vsrc vrect 0 dc {vdd} ac 1
vdig vdig 0 {vdig}
ven en 0 {vdig}
xshift vrect vdig 0 en enr enrb porb vref_lshift

* xa sets the operating point of the ota line through a copy of the RLDO's
* diode MO0, xb has its ota line held at that voltage for the norton figures
xa vrect 0 enr enrb iba_bg iba_ota vref_bias
vref vref 0 1.5
xbga iba_bg iba_bg vref vref sky130_fd_pr__pfet_01v8 l=1 w=28 nf=4
+ ad=4.06 as=5.075 pd=31.16 ps=38.95 nrd=0.0104 nrs=0.0104
vdiode vrect diode 0
xmo0 iba_ota iba_ota diode diode sky130_fd_pr__pfet_g5v0d10v5 l=4 w=4 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725

xb vrect 0 enr enrb ibb_bg ibb_ota vref_bias
xbgb ibb_bg ibb_bg vref vref sky130_fd_pr__pfet_01v8 l=1 w=28 nf=4
+ ad=4.06 as=5.075 pd=31.16 ps=38.95 nrd=0.0104 nrs=0.0104
vhold hold 0 dc 1 ac 0
vsense hold ibb_ota 0

.control
save all @m.xshift.xmpo.msky130_fd_pr__pfet_g5v0d10v5[gds] @m.xshift.xmnob.msky130_fd_pr__nfet_g5v0d10v5[gds]
op
let ota_v = v(iba_ota)
let line_v = v(vrect) - ota_v
set line = $&line_v
alter vhold dc = ota_v
op
let ib_ota = i(vdiode) * 1e6
let ib_held = i(vsense) * 1e6
let enr_ohm = 1 / @m.xshift.xmpo.msky130_fd_pr__pfet_g5v0d10v5[gds]
let enrb_ohm = 1 / @m.xshift.xmnob.msky130_fd_pr__nfet_g5v0d10v5[gds]
echo "ib_ota_ua = $&ib_ota"
echo "ib_held_ua = $&ib_held"
echo "ota_line_drop_v = $line"
echo "enr_ohm = $&enr_ohm"
echo "enrb_ohm = $&enrb_ohm"

* short-circuit current of the held line per volt of rail
ac lin 1 13.56meg 13.56meg
let ripple = mag(i(vsense)) * 1e6
let ripple_phase = cph(i(vsense)) * 180 / pi
echo "ripple_ua_per_v = $&ripple"
echo "ripple_deg = $&ripple_phase"

* output conductance with the rail still
alter @vsrc[acmag] = 0
alter @vhold[acmag] = 1
ac lin 1 1k 1k
let rout = 1 / real(i(vsense))
let rout_meg = rout / 1e6
echo "rout_mohm = $&rout_meg"
.endc
.end
