vref_filter time constant and resistor noise

vin vbg 0 dc 0 ac 1 pwl(0 0 1u 0 1.001u 1.2)
xdut vbg vfilt 0 vref_filter
xgate 0 vfilt 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
tran 5n 20u
meas tran t63 when v(vfilt)=0.75857 rise=1
meas tran t99 when v(vfilt)=1.188 rise=1
let tau = t63 - 1.001u
let tau_us = tau*1e6
let settle_1pct_us = (t99 - 1.001u)*1e6
set tau_us = "$&tau_us"
set settle_us = "$&settle_1pct_us"

noise v(vfilt) vin dec 10 10 10meg
setplot noise1
let vn = onoise_spectrum
let vn_1k = vn[20]*1e9
set vn_1k = "$&vn_1k"

setplot noise2
let vn_total = onoise_total*1e6
set vn_total = "$&vn_total"

echo "tau_us = $tau_us"
echo "settle_1pct_us = $settle_us"
echo "noise_1k_nv_rthz = $vn_1k"
echo "noise_total_uv = $vn_total"
.endc
.end
