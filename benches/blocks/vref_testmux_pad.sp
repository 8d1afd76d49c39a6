vref_testmux pad error, settling, interlock and idle-pad step

* rail through the shared source impedance
vrail src 0 pwl(0 0 10u {vdd})
rsrc src s1 1
lsrc s1 vrect 1n

* bandgap stand-in 1.238 v behind 10 k, reference stand-in 1.5 v with 2 nf, both rising after the rail
vbgs bgs 0 pwl(0 0 11u 0 13u 1.238)
rbg bgs vbg 10k
cbg vbg 0 2p
vrefs refs 0 pwl(0 0 11u 0 13u 1.5)
rref refs vref 10
cref vref 0 2n

* selects with 1 ns edges: vbg mode 20 to 170 us, vref mode 172 to 200 us, both from 200 us
vsg selg 0 pwl(0 0 20u 0 20.001u {vdd} 170u {vdd} 170.001u 0 200u 0 200.001u {vdd})
vsr selr 0 pwl(0 0 172u 0 172.001u {vdd})
vm vrect rm 0
x1 rm 0 selg selr vbg vref tpad vref_testmux
rpad tpad 0 1g
cpad tpad 0 50p

* second copy left idle, pad stepped by 1 v at 20 us
vbgs2 bgs2 0 pwl(0 0 11u 0 13u 1.238)
rbg2 bgs2 vbg2 10k
cbg2 vbg2 0 2p
vrefs2 refs2 0 pwl(0 0 11u 0 13u 1.5)
rref2 refs2 vref2 10
cref2 vref2 0 2n
x2 vrect 0 0 0 vbg2 vref2 tpad2 vref_testmux
vstep step 0 pwl(0 0 20u 0 20.001u 1)
rstep step tpad2 1k

.tran 10n 230u
.control
run
meas tran pad_vbg find v(tpad) at=168u
meas tran vbg_mode find v(vbg) at=168u
let err_vbg_mv = (pad_vbg - 1.238)*1e3
let err_vbg_node_mv = (pad_vbg - vbg_mode)*1e3
echo "err_vbg_mv = $&err_vbg_mv"
echo "err_vbg_to_node_mv = $&err_vbg_node_mv"
meas tran t_set when v(tpad)=1.237 rise=1 from=20u
let settle_vbg_us = (t_set - 20u)*1e6
echo "settle_vbg_1mv_us = $&settle_vbg_us"
meas tran vbg_min min v(vbg) from=20u to=30u
let vbg_dip_mv = (1.238 - vbg_min)*1e3
echo "vbg_dip_on_entry_mv = $&vbg_dip_mv"
meas tran pad_vref find v(tpad) at=198u
meas tran vref_mode find v(vref) at=198u
let err_vref_mv = (pad_vref - vref_mode)*1e3
echo "err_vref_mv = $&err_vref_mv"
meas tran t_setr when v(tpad)=1.499 rise=1 from=172u
let settle_vref_us = (t_setr - 172u)*1e6
echo "settle_vref_1mv_us = $&settle_vref_us"
meas tran vbg_both find v(vbg) at=228u
let vbg_both_mv = (vbg_both - 1.238)*1e3
echo "vbg_shift_both_selects_mv = $&vbg_both_mv"
meas tran ong_both find v(x1.ong) at=228u
meas tran onr_both find v(x1.onr) at=228u
echo "on_vbg_both_selects_v = $&ong_both"
echo "on_vref_both_selects_v = $&onr_both"
meas tran i_idle avg i(vm) from=14u to=19u
meas tran i_vbg avg i(vm) from=150u to=168u
meas tran i_vref avg i(vm) from=190u to=198u
let idle_na = i_idle*1e9
let vbgm_na = i_vbg*1e9
let vrefm_na = i_vref*1e9
echo "static_idle_na = $&idle_na"
echo "static_vbg_mode_na = $&vbgm_na"
echo "static_vref_mode_na = $&vrefm_na"
meas tran vbg2_0 find v(vbg2) at=19.9u
meas tran vbg2_max max v(vbg2) from=19.9u to=60u
meas tran vbg2_min min v(vbg2) from=19.9u to=60u
meas tran vref2_0 find v(vref2) at=19.9u
meas tran vref2_max max v(vref2) from=19.9u to=60u
meas tran vref2_min min v(vref2) from=19.9u to=60u
let step_vbg_uv = max(vbg2_max - vbg2_0, vbg2_0 - vbg2_min)*1e6
let step_vref_uv = max(vref2_max - vref2_0, vref2_0 - vref2_min)*1e6
echo "padstep_vbg_uv = $&step_vbg_uv"
echo "padstep_vref_uv = $&step_vref_uv"
.endc
.end
