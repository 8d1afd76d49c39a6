vref_rldo rail rejection
.include $ROOT/spice/vref_rldo.spice
.param iload=0

vsrc src 0 dc {vdd} ac 1
rsrc src mid 1
lsrc mid vrect 1n
idig vrect 0 20m

vfilt vfilt 0 1.238
ibota ib_ota 0 1u
venrb enrb 0 0
xdut vrect 0 vrect enrb vfilt ib_ota vref vref_rldo
xcap vref 0 vref_decap
vadc vref adc 0
iadc adc 0 {iload}

.control
save all @m.xdut.xcore.xmp.msky130_fd_pr__pfet_g5v0d10v5[gds] @m.xdut.xcore.xmc.msky130_fd_pr__pfet_g5v0d10v5[vdsat] @m.xdut.xcore.xmc.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xcore.xmd.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xcore.xmc.msky130_fd_pr__pfet_g5v0d10v5[gm] @m.xdut.xcore.xmp.msky130_fd_pr__pfet_g5v0d10v5[vdsat] @m.xdut.xcore.xmp.msky130_fd_pr__pfet_g5v0d10v5[id]
op
let vref_op = v(vref)
set vok = 0
if abs(vref_op / 1.5 - 1) lt 0.03
  set vok = 1
end
let vg = v(xdut.g)
let vset = v(xdut.vset)
let mc_margin = v(vref) - v(xdut.f) - abs(@m.xdut.xcore.xmc.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let mp_margin = v(vrect) - v(vref) - abs(@m.xdut.xcore.xmp.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let gds_mp_ms = @m.xdut.xcore.xmp.msky130_fd_pr__pfet_g5v0d10v5[gds] * 1e3
let imc_ua = abs(@m.xdut.xcore.xmc.msky130_fd_pr__pfet_g5v0d10v5[id]) * 1e6
let imd_ua = abs(@m.xdut.xcore.xmd.msky130_fd_pr__pfet_g5v0d10v5[id]) * 1e6
let gmc_ms = @m.xdut.xcore.xmc.msky130_fd_pr__pfet_g5v0d10v5[gm] * 1e3
let iq_ua = (-i(vsrc) - 20m - i(vadc)) * 1e6
echo "vref_v = $&vref_op"
echo "vg_v = $&vg"
echo "vset_v = $&vset"
echo "mc_vsd_margin_v = $&mc_margin"
echo "mp_vsd_margin_v = $&mp_margin"
echo "gds_mp_ms = $&gds_mp_ms"
echo "imc_ua = $&imc_ua"
echo "imd_ua = $&imd_ua"
echo "gm_mc_ms = $&gmc_ms"
echo "iq_ua = $&iq_ua"
let vfold = v(xdut.f)
echo "fold_v = $&vfold"

ac dec 20 1k 100meg
let rej = -db(v(vref) / v(src))
meas ac rej_hf find rej at=13.56meg
meas ac rej_lf find rej at=10k
let trk = db((v(vrect) - v(xdut.g)) / v(vrect))
meas ac g_track_13m56_db find trk at=13.56meg
meas ac g_track_10k_db find trk at=10k
if $vok eq 1
  echo "rej_13m56_db = $&rej_hf"
  echo "rej_10k_db = $&rej_lf"
else
  echo "rej_13m56_db = nan"
  echo "rej_10k_db = nan"
end
.endc
.end
