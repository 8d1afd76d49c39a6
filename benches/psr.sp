zarin_vref rail rejection
.include $ROOT/spice/zarin_vref.spice
.include $ROOT/benches/harness.spice
.include $ROOT/benches/started.spice
.include $ROOT/benches/enabled.spice

vsrc src 0 dc {vdd} ac 1

* digital neighbour at its full load, ADC reference load
ineighbour vrect 0 20m
badc vref 0 i = {iload} * max(min(v(vref) / 1.4, 1), 0)

.control
* when plain iteration fails, let the fallback run the chain long enough to start
optran 1 1 1 100n 150u 0
save v(vref) v(vrect) v(xh.xdut.vbg) v(xh.xdut.xrldo.g) v(xh.xdut.xrldo.fc) @m.xh.xdut.xrldo.xmc.msky130_fd_pr__pfet_g5v0d10v5[vdsat] @m.xh.xdut.xrldo.xmp.msky130_fd_pr__pfet_g5v0d10v5[gds]
op
let vref_op = v(vref)
let vbg_op = v(xh.xdut.vbg)
let gate_op = v(xh.xdut.xrldo.g)
let gate_headroom = v(vrect) - gate_op
let mc_margin = vref_op - v(xh.xdut.xrldo.fc) - abs(@m.xh.xdut.xrldo.xmc.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let mp_gds_ms = @m.xh.xdut.xrldo.xmp.msky130_fd_pr__pfet_g5v0d10v5[gds] * 1000
echo "vref_op_v = $&vref_op"
echo "vbg_op_v = $&vbg_op"
echo "gate_v = $&gate_op"
echo "gate_headroom_v = $&gate_headroom"
echo "mc_sat_margin_v = $&mc_margin"
echo "mp_gds_ms = $&mp_gds_ms"

* the operating point is gone once ac runs, so keep the verdict as a variable
set regulating = 0
if abs(vref_op / 1.5 - 1) lt 0.03
  set regulating = 1
end

ac dec 20 1k 100meg
meas ac rail_13m56 find vdb(vrect) at=13.56meg
meas ac out_13m56 find vdb(vref) at=13.56meg
meas ac rail_10k find vdb(vrect) at=10k
meas ac out_10k find vdb(vref) at=10k
let rej_hf = rail_13m56 - out_13m56
let rej_lf = rail_10k - out_10k
if $regulating
  echo "rej_13m56_db = $&rej_hf"
  echo "rej_10k_db = $&rej_lf"
else
  echo "rej_13m56_db = nan"
  echo "rej_10k_db = nan"
end
.endc
.end
