vref_bias start-up, output currents and supply current

* rails through the shared source impedance, 0.1 v step at 60 us for the rail sensitivity
vrail src 0 pwl(0 0 10u {vdd} 60u {vdd} 60.01u {vdd+0.1} 80u {vdd+0.1} 80.01u {vdd} 100u {vdd})
rsrc src s1 1
lsrc s1 vrect 1n
vrail2 src2 0 pwl(0 0 10u {vdd})
rsrc2 src2 s2 1
lsrc2 s2 vrect2 1n

* xa enabled as the rail passes 0.9 v, as with an early VDIG; xb enabled at 20 us
bena enr_a 0 v = time > 4u ? v(vrect) : 0
benab enrb_a 0 v = time > 4u ? 0 : v(vrect)
venb en_b 0 pwl(0 0 20u 0 20.001u 1)
benr enr_b 0 v = v(en_b) > 0.5 ? v(vrect2) : 0
benrb enrb_b 0 v = v(en_b) > 0.5 ? 0 : v(vrect2)

* consumer diodes
vma vrect vra 0
xa vra 0 enr_a enrb_a iba_bg iba_ota vref_bias
vbga bga_s 0 1.5
xdbga iba_bg iba_bg bga_s bga_s sky130_fd_pr__pfet_01v8 W=4 L=1
vota vrect ota_s 0
xdota iba_ota iba_ota ota_s ota_s sky130_fd_pr__pfet_g5v0d10v5 W=4 L=2

vmb vrect2 vrb 0
xb vrb 0 enr_b enrb_b ibb_bg ibb_ota vref_bias
vbgb bgb_s 0 1.5
xdbgb ibb_bg ibb_bg bgb_s bgb_s sky130_fd_pr__pfet_01v8 W=4 L=1
votb vrect2 otb_s 0
xdotb ibb_ota ibb_ota otb_s otb_s sky130_fd_pr__pfet_g5v0d10v5 W=4 L=2

* xc as xa, its ib_ota pin held by a source at 0.6 v and then at vdd - 0.3 v
vmc vrect vrc 0
xc vrc 0 enr_a enrb_a ibc_bg ibc_ota vref_bias
xdbgc ibc_bg ibc_bg vref_c vref_c sky130_fd_pr__pfet_01v8 W=4 L=1
vrefc vref_c 0 1.5
vpin ibc_ota 0 pwl(0 0.6 40u 0.6 45u {vdd-0.3})

.tran 5n 100u
.control
run
meas tran ib_final avg i(vota) from=50u to=58u
let ninety = 0.9*ib_final
meas tran t_on when i(vota)=ninety cross=last from=0 to=58u
meas tran v_on find v(vrect) when i(vota)=ninety cross=last from=0 to=58u
meas tran ib_bg avg i(vbga) from=50u to=58u
meas tran i_core avg i(vma) from=50u to=58u
meas tran ota_hi avg i(vota) from=70u to=78u
meas tran bg_hi avg i(vbga) from=70u to=78u
let bg_ua = -ib_bg*1e6
let ota_ua = ib_final*1e6
let core_ua = i_core*1e6
let tot_ua = core_ua + bg_ua + ota_ua
let dota = (ota_hi - ib_final)/0.1*1e6
let dbg = -(bg_hi - ib_bg)/0.1*1e6
echo "start_time_us = $&t_on"
echo "start_rail_v = $&v_on"
echo "ib_bg_ua = $&bg_ua"
echo "ib_ota_ua = $&ota_ua"
echo "core_ua = $&core_ua"
echo "total_ua = $&tot_ua"
echo "didv_bg_ua_per_v = $&dbg"
echo "didv_ota_ua_per_v = $&dota"
meas tran off_core avg i(vmb) from=14u to=19u
meas tran off_ota avg i(votb) from=14u to=19u
meas tran off_bg avg i(vbgb) from=14u to=19u
let off_na = (off_core + off_ota - off_bg)*1e9
echo "disabled_na = $&off_na"
meas tran ibb_final avg i(votb) from=50u to=58u
let nb = 0.9*ibb_final
meas tran t_b when i(votb)=nb cross=last from=20u to=58u
let tb = (t_b - 20u)*1e6
echo "enable_to_on_us = $&tb"
meas tran ipin_lo avg i(vpin) from=34u to=39u
meas tran ipin_hi avg i(vpin) from=50u to=58u
let pin_pct = (ipin_lo - ipin_hi)/ipin_lo*100
echo "pin_0p6_to_top_change_pct = $&pin_pct"
.endc
.end
